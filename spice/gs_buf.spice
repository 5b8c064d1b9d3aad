* ============================================================================
* gs_buf.spice          Output buffer for one clock phase
* ============================================================================

.subckt gs_buf vdd vss in out

* input stage
xm1 mid in  vdd vdd sky130_fd_pr__pfet_01v8 w=3   l=0.15 nf=1 ad=0.87  as=0.87  pd=6.58  ps=6.58   $ about 8 fF on the phase
xm2 mid in  vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58  ps=3.58   $ about 8 fF on the phase

* output stage
xm3 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=16  l=0.15 nf=1 ad=4.64  as=4.64  pd=32.58 ps=32.58  $ fanout 4 into 100 fF
xm4 out mid vss vss sky130_fd_pr__nfet_01v8 w=7   l=0.15 nf=1 ad=2.03  as=2.03  pd=14.58 ps=14.58  $ fanout 4 into 100 fF

* wiring
cw_mid mid vss 2f   $ short hop between the stages
.ends gs_buf
