* ============================================================================
* gs_bbpd.spice          Bang-bang sampling flop with trimmed clock delay
* ============================================================================

* ----------------------------------------------------------------------------
* Delay stage and trim unit
* ----------------------------------------------------------------------------

.subckt gs_bbpd_inv a y vdd vss
xmn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                          $ sharp edges into the trimmed node and the flop
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58                          $ 2x nfet for equal edges
.ends gs_bbpd_inv

.subckt gs_bbpd_drv a y vdd vss
xmn y a vss vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18                      $ half the pmos width
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78                      $ rising edge sets 5 ps per trim unit at tt
.ends gs_bbpd_drv

.subckt gs_bbpd_unit n on vss
xcu n  c   sky130_fd_pr__cap_mim_m3_1 w=1 l=1.3                                                                  $ 3.3 fF, one 5 ps step at tt
xms c  on  vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                       $ bottom-plate switch, full gate drive at any swing of n
.ends gs_bbpd_unit

* ----------------------------------------------------------------------------
* Sampling flop
* ----------------------------------------------------------------------------

.subckt gs_bbpd vdd vss refd fb trim0 trim1 trim2 trim3 sign

* clock path, binary-weighted load on the rising node
* One unit is always on, so the pump's zero (25 to 48 ps after refd with
* the core's own edges) falls near mid-trim and the offset servo keeps range
* both ways.
xic1 refd n1  vdd vss gs_bbpd_inv
xic2 n1   nck vdd vss gs_bbpd_drv
xu0   nck trim0 vss gs_bbpd_unit
xu1a  nck trim1 vss gs_bbpd_unit
xu1b  nck trim1 vss gs_bbpd_unit
xu2a  nck trim2 vss gs_bbpd_unit
xu2b  nck trim2 vss gs_bbpd_unit
xu2c  nck trim2 vss gs_bbpd_unit
xu2d  nck trim2 vss gs_bbpd_unit
xu3a  nck trim3 vss gs_bbpd_unit
xu3b  nck trim3 vss gs_bbpd_unit
xu3c  nck trim3 vss gs_bbpd_unit
xu3d  nck trim3 vss gs_bbpd_unit
xu3e  nck trim3 vss gs_bbpd_unit
xu3f  nck trim3 vss gs_bbpd_unit
xu3g  nck trim3 vss gs_bbpd_unit
xu3h  nck trim3 vss gs_bbpd_unit
xuf1  nck vdd   vss gs_bbpd_unit
xic3 nck  n3  vdd vss gs_bbpd_inv
xic4 n3   ck  vdd vss gs_bbpd_inv

* data path, same stages with every unit off
xid1 fb   m1  vdd vss gs_bbpd_inv
xid2 m1   nd  vdd vss gs_bbpd_drv
xv0   nd  vss   vss gs_bbpd_unit
xv1a  nd  vss   vss gs_bbpd_unit
xv1b  nd  vss   vss gs_bbpd_unit
xv2a  nd  vss   vss gs_bbpd_unit
xv2b  nd  vss   vss gs_bbpd_unit
xv2c  nd  vss   vss gs_bbpd_unit
xv2d  nd  vss   vss gs_bbpd_unit
xv3a  nd  vss   vss gs_bbpd_unit
xv3b  nd  vss   vss gs_bbpd_unit
xv3c  nd  vss   vss gs_bbpd_unit
xv3d  nd  vss   vss gs_bbpd_unit
xv3e  nd  vss   vss gs_bbpd_unit
xv3f  nd  vss   vss gs_bbpd_unit
xv3g  nd  vss   vss gs_bbpd_unit
xv3h  nd  vss   vss gs_bbpd_unit
xvf1  nd  vss   vss gs_bbpd_unit
xid3 nd   m3  vdd vss gs_bbpd_inv
xid4 m3   d   vdd vss gs_bbpd_inv

* flop, sign holds until the next refd edge
xff ck d vss vss vdd vdd sign sky130_fd_sc_hd__dfxtp_1

* wiring
cw_sign sign vss 5f                                                                                              $ route to the logic
.ends gs_bbpd
