* ============================================================================
* gs_pfd.spice          TSPC phase-frequency detector with delayed reset
* ============================================================================

* ----------------------------------------------------------------------------
* Inverters
* ----------------------------------------------------------------------------

.subckt gs_pfd_inv a y vdd vss
xmn y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58                      $ light internal load
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                          $ 2x nfet for equal edges
.ends gs_pfd_inv

.subckt gs_pfd_drv a y vdd vss
xmn y a vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58                          $ drives two pump switches and wire, about 30 fF
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58                        $ 2x nfet for equal edges
.ends gs_pfd_drv

.subckt gs_pfd_link a y vdd vss
xmn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                          $ a third of drv, pulls q and qb to one crossing
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58                          $ 2x nfet for equal edges
.ends gs_pfd_link

* ----------------------------------------------------------------------------
* Edge-triggered half with complementary outputs
* ----------------------------------------------------------------------------
* Weak keepers hold a while set and b while idle, so a state can last a whole
* cycle or more (refd far ahead of fb) without leaking away at 125 C.

.subckt gs_pfd_edge ck rst u q qb vdd vss

* precharge stage
xmp1 x   ck  vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                     $ precharge of a within a half cycle
xmp2 a   rst x   vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                     $ series with mp1, same size
xmn1 a   rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                     $ overrides the a keeper at reset
xmk1 a   b   vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                 $ weak keeper, a high while set

* evaluate stage
xmp3 b   a   vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                     $ restores b within the reset pulse
xmn3 b   ck  y   vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                     $ 2-high stack, 2x width against the stack
xmn4 y   a   vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                     $ 2-high stack, 2x width against the stack
xmk2 b   u   vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                 $ weak keeper, b high while idle
xinu b   u   vdd vss gs_pfd_inv

* complementary outputs
xinb u   ub  vdd vss gs_pfd_inv
xinq ub  q   vdd vss gs_pfd_drv
xmtn u   vdd ud  vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58                  $ pass gate, l sets the delay of inb
xmtp u   vss ud  vdd sky130_fd_pr__pfet_01v8 w=1 l=0.2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                      $ pass gate, l sets the delay of inb
xinqb ud qb  vdd vss gs_pfd_drv
xlkq  q  qb  vdd vss gs_pfd_link
xlkqb qb q   vdd vss gs_pfd_link
.ends gs_pfd_edge

* ----------------------------------------------------------------------------
* Detector
* ----------------------------------------------------------------------------

.subckt gs_pfd vdd vss refd fb up upb dn dnb

xup refd rst uup up upb vdd vss gs_pfd_edge
xdn fb   rst udn dn dnb vdd vss gs_pfd_edge

* reset, AND of both halves behind three inverters
xmna1 rn  uup vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                    $ nand pull-up, same as inverter
xmna2 rn  udn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                    $ nand pull-up, same as inverter
xmna3 rn  uup nm  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                    $ 2-high stack, 2x width
xmna4 nm  udn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                    $ 2-high stack, 2x width
xid1 rn  r1  vdd vss gs_pfd_inv
xid2 r1  r2  vdd vss gs_pfd_inv
xid3 r2  rst vdd vss gs_pfd_inv

* wiring
cw_rst rst vss 3f                                                                                                $ reset line across both halves
.ends gs_pfd
