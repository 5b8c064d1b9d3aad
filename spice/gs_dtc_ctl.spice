* ============================================================================
* gs_dtc_ctl.spice          DTC mode and trim decode, output mux
* ============================================================================

.subckt gs_dtc_ctl vdd vss en bypass trim0 trim1 trim2 dly ref_a enr enr_b
+ th1 th2 th3 th5 th6 th7 refd

* ----------------------------------------------------------------------------
* Mode decode
* ----------------------------------------------------------------------------
xien  en vss vss vdd vdd en_b sky130_fd_sc_hd__inv_1
xoenr en_b bypass vss vss vdd vdd enr_b sky130_fd_sc_hd__or2_1
xienr enr_b vss vss vdd vdd enr sky130_fd_sc_hd__inv_1

* ----------------------------------------------------------------------------
* Slope trim decode
* ----------------------------------------------------------------------------
* thermometer steps of 10, 12, 15, 18, 22, 27, 33, 40 units, about 1.22 apart;
* the fourth step is trim2 itself
xt1 trim0 trim1 trim2 vss vss vdd vdd th1 sky130_fd_sc_hd__or3_1
xt2 trim1 trim2 vss vss vdd vdd th2 sky130_fd_sc_hd__or2_1
xt3 trim0 trim1 trim2 vss vss vdd vdd th3 sky130_fd_sc_hd__a21o_1
xt5 trim0 trim1 trim2 vss vss vdd vdd th5 sky130_fd_sc_hd__o21a_1
xt6 trim1 trim2 vss vss vdd vdd th6 sky130_fd_sc_hd__and2_1
xt7 trim0 trim1 trim2 vss vss vdd vdd th7 sky130_fd_sc_hd__and3_1

* ----------------------------------------------------------------------------
* Output
* ----------------------------------------------------------------------------
xmux  dly ref_a bypass vss vss vdd vdd sel sky130_fd_sc_hd__mux2_1
xout  sel en vss vss vdd vdd refd sky130_fd_sc_hd__and2_2
cw_refd refd vss 5f                                  $ route to gs_pfd and gs_bbpd

.ends gs_dtc_ctl
