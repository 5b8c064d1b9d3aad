* ============================================================================
* gs_mmd.spice          Multi-modulus divider, 8 to 17
* ============================================================================

* ----------------------------------------------------------------------------
* TSPC flip-flop with a NOR input stage, q = NOR(a, b) at the rising edge
* ----------------------------------------------------------------------------
* Every q in the divider is high for one clock period at most, because a TSPC
* output that stays high across an edge dips while y discharges.
*
* The clock device of the input stack sits next to x. At the supply end it
* let an input that fell while ck was high share the stack's charge onto x,
* which clocked a false edge.

.subckt gs_mmd_dff ck a b q vdd vss
* clocked NOR
xm1  x  ck n2  vdd sky130_fd_pr__pfet_01v8 w=2.0  l=0.15 nf=1 ad=0.58  as=0.58  pd=4.58 ps=4.58   $ three-high stack must rise in half a period
xm2  n1 a  vdd vdd sky130_fd_pr__pfet_01v8 w=2.0  l=0.15 nf=1 ad=0.58  as=0.58  pd=4.58 ps=4.58   $ as xm1
xm3  n2 b  n1  vdd sky130_fd_pr__pfet_01v8 w=2.0  l=0.15 nf=1 ad=0.58  as=0.58  pd=4.58 ps=4.58   $ as xm1
xm4  x  a  vss vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ near minimum, low input load
xm5  x  b  vss vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ as xm4

* precharged stage
xm6  y  ck vdd vdd sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58   $ precharges y within half a period
xm7  y  x  n3  vss sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58   $ y must fall before q feeds back to x
xm8  n3 ck vss vss sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58   $ as xm7

* output stage
xm9  q  y  vdd vdd sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ matches the two-high pull-down
xm10 q  y  n4  vss sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58   $ two-high, drives two gates and an inverter
xm11 n4 ck vss vss sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58   $ as xm10
.ends gs_mmd_dff

* ----------------------------------------------------------------------------
* Inverters
* ----------------------------------------------------------------------------

.subckt gs_mmd_inv a o vdd vss
xm1 o a vdd vdd sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18   $ 2x the n width for equal edges
xm2 o a vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88   $ drives one flop input and one inverter
.ends gs_mmd_inv

.subckt gs_mmd_drv a o vdd vss
xm1 o a vdd vdd sky130_fd_pr__pfet_01v8 w=3.0  l=0.15 nf=1 ad=0.87  as=0.87  pd=6.58 ps=6.58   $ 2x the n width for equal edges
xm2 o a vss vss sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ clocks the three flops of cell 1
.ends gs_mmd_drv

* ----------------------------------------------------------------------------
* Divider
* ----------------------------------------------------------------------------
* Cells 0 and 1 are 2/3 cells and the end counter divides c2 by K = 2, 3 or
* 4, so the ratio is 4K + 2 p1 + p0 with K = 2 + ratio2 + 2 ratio4. ratio3
* is not used, because it is set for every legal ratio below 16 and clear
* for 16 and 17. Any other code gives a length from 8 to 19.
*
* The ratio register is loaded on the rising edge of mod2, three ck periods
* before the rising edge of fb. That edge starts the cycle whose length the
* loaded ratio sets. Every later decision of the cycle (the swallows of
* cells 1 and 0 and the reload of the end counter) comes after the load.

.subckt gs_mmd vdd vss ck ratio0 ratio1 ratio2 ratio3 ratio4 fb

* cell 0, clocked by ck
xf10 ck   q10  q20   q10  vdd vss gs_mmd_dff
xf20 ck   q1b0 swb0  q20  vdd vss gs_mmd_dff
xi10 q10  q1b0 vdd vss gs_mmd_inv
xi11 q1b0 c1   vdd vss gs_mmd_drv
xg0  mod1 p0 vss vss vdd vdd swb0 sky130_fd_sc_hd__nand2_1           $ one flop input, a ck period to settle

* cell 1, clocked by c1
xf11 c1   q11  q21   q11  vdd vss gs_mmd_dff
xf21 c1   q1b1 swb1  q21  vdd vss gs_mmd_dff
xf31 c1   q1b1 mod2n mod1 vdd vss gs_mmd_dff
xi12 q11  q1b1 vdd vss gs_mmd_inv
xi13 q1b1 c2   vdd vss gs_mmd_inv
xg1  mod2 p1 vss vss vdd vdd swb1 sky130_fd_sc_hd__nand2_1           $ one flop input, two ck periods to settle

* end counter, clocked by c2
* Kit cells are used from here on, because c2 is at most a quarter of ck.
xs0  c2 s0d  vss vss vdd vdd s0   s0n   sky130_fd_sc_hd__dfxbp_1     $ drive 1, local loads only
xs1  c2 s1d  vss vss vdd vdd s1   s1n   sky130_fd_sc_hd__dfxbp_1     $ drive 1, local loads only
xs2  c2 last vss vss vdd vdd mod2 mod2n sky130_fd_sc_hd__dfxbp_1     $ drive 1, cell 1 and four register clocks
xg2  s1      s0    vss vss vdd vdd zero    sky130_fd_sc_hd__nor2_1   $ drive 1, two select inputs
xg3  s1      s0    vss vss vdd vdd s1count sky130_fd_sc_hd__and2_1   $ drive 1, one mux input
xg4  s1n     s0    vss vss vdd vdd last    sky130_fd_sc_hd__and2_1   $ drive 1, one flop input
xg5  s0n     load0 zero vss vss vdd vdd s0d sky130_fd_sc_hd__mux2_1  $ drive 1, one flop input
xg6  s1count load1 zero vss vss vdd vdd s1d sky130_fd_sc_hd__mux2_1  $ drive 1, one flop input

* ratio register and end count
xr0  mod2 ratio0 vss vss vdd vdd p0     sky130_fd_sc_hd__dfxtp_1      $ drive 1, one gate input
xr1  mod2 ratio1 vss vss vdd vdd p1     sky130_fd_sc_hd__dfxtp_1      $ drive 1, one gate input
xr2  mod2 ratio2 vss vss vdd vdd p2     sky130_fd_sc_hd__dfxtp_1      $ drive 1, two gate inputs
xr4  mod2 ratio4 vss vss vdd vdd p4 p4n sky130_fd_sc_hd__dfxbp_1      $ drive 1, two gate inputs
xg7  p2 p4  vss vss vdd vdd load1 sky130_fd_sc_hd__or2_1              $ static between loads
xg8  p2 p4n vss vss vdd vdd load0 sky130_fd_sc_hd__nand2_1            $ static between loads

* output retiming on ck
* fb is retimed by a kit flop, because it stays high for two ck periods and
* a TSPC output would dip at the edge between them.
xrt  ck mod1 vss vss vdd vdd fb sky130_fd_sc_hd__dfxtp_4              $ drive 4 for the route to the detectors

* wiring
cw_ck   ck   vss 2f   $ ck spur across cell 0 and the retiming flop
cw_c1   c1   vss 3f   $ cell 1 clock
cw_c2   c2   vss 2f   $ end counter clock
cw_mod1 mod1 vss 2f   $ cell 1 to cell 0 and the retiming flop
cw_mod2 mod2 vss 3f   $ end counter to cell 1 and the register
cw_fb   fb   vss 2f   $ output pin
.ends gs_mmd
