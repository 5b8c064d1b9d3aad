* ============================================================================
* gs_mmdload.spice          Clock-input replica of the divider
* ============================================================================

* ----------------------------------------------------------------------------
* Replica
* ----------------------------------------------------------------------------
* Only the devices whose gates sit on ck in gs_mmd are copied: the four
* clocked devices of each of cell 0's two flops, and the clock inverter of
* the retiming flop. Their other terminals sit where the running divider
* spends most of each period, so the load matches without the switching of
* a whole cell, which slowed the core deck by a sixth. Sizes must follow
* gs_mmd_dff and sky130_fd_sc_hd__dfxtp_4 exactly.
* The held channels make the replica 1.3 fF heavier than gs_mmd's 13.4 fF
* at every corner; the phases bench measures what that costs in spacing.

.subckt gs_mmdload vdd vss ck

* flop 1 of cell 0
xm1a vdd ck vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ clocked pfet of the input stack
xm6a vdd ck vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ precharge pfet
xm8a vss ck vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ evaluate foot
xm11a vss ck vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ output foot

* flop 2 of cell 0
xm1b vdd ck vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ clocked pfet of the input stack
xm6b vdd ck vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ precharge pfet
xm8b vss ck vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ evaluate foot
xm11b vss ck vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ output foot

* clock inverter of the retiming flop, with its internal clock net
xm22 clkn ck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ as X22 of dfxtp_4
xm23 clkn ck vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86  $ as X23 of dfxtp_4
cw_clkn clkn vss 1f   $ the cell's own clock net, estimate

* wiring
cw_ck ck vss 2f   $ as in gs_mmd
.ends gs_mmdload
