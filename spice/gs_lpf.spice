* ============================================================================
* gs_lpf.spice          Second-order passive loop filter
* ============================================================================

* Sized for a 1.3 MHz crossover and 2.0 MHz closed-loop bandwidth at
* Icp x Kvco = 30 uA x GHz/V and N = 12.25 (34 uA at the ring's 890 MHz/V
* near 612 MHz), with the zero and the pole a factor of 4 either side of
* the crossover, 62 degrees of phase margin.

.subckt gs_lpf vctrl vss

* The preset servo in gs_cp holds a sixteenth of the R1-C1 branch, one plate
* behind fifteen resistor units, so this branch is the other fifteen
* sixteenths. Both branches have the same time constant and act as one
* branch of 3.62 kohm and 138 pF at tt.

* zero resistor, 3.86 kohm here and 3.62 kohm with the servo's copy
xr1  vctrl nzero vss sky130_fd_pr__res_high_po w=1.41 l=15.55  $ the unit of the servo's copy

* integrating capacitor, fifteen 8.6 pF plates here and one in the copy
xc1_0  nzero vss sky130_fd_pr__cap_mim_m3_1 w=65.6 l=65.6  $ 2 fF/um2, zero at Fc/4
xc1_1  nzero vss sky130_fd_pr__cap_mim_m3_1 w=65.6 l=65.6
xc1_2  nzero vss sky130_fd_pr__cap_mim_m3_1 w=65.6 l=65.6
xc1_3  nzero vss sky130_fd_pr__cap_mim_m3_1 w=65.6 l=65.6
xc1_4  nzero vss sky130_fd_pr__cap_mim_m3_1 w=65.6 l=65.6
xc1_5  nzero vss sky130_fd_pr__cap_mim_m3_1 w=65.6 l=65.6
xc1_6  nzero vss sky130_fd_pr__cap_mim_m3_1 w=65.6 l=65.6
xc1_7  nzero vss sky130_fd_pr__cap_mim_m3_1 w=65.6 l=65.6
xc1_8  nzero vss sky130_fd_pr__cap_mim_m3_1 w=65.6 l=65.6
xc1_9  nzero vss sky130_fd_pr__cap_mim_m3_1 w=65.6 l=65.6
xc1_10 nzero vss sky130_fd_pr__cap_mim_m3_1 w=65.6 l=65.6
xc1_11 nzero vss sky130_fd_pr__cap_mim_m3_1 w=65.6 l=65.6
xc1_12 nzero vss sky130_fd_pr__cap_mim_m3_1 w=65.6 l=65.6
xc1_13 nzero vss sky130_fd_pr__cap_mim_m3_1 w=65.6 l=65.6
xc1_14 nzero vss sky130_fd_pr__cap_mim_m3_1 w=65.6 l=65.6

* ripple capacitor C2 = 9.2 pF, pole at 4 Fc
xc2_0 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=48 l=48  $ C1/15
xc2_1 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=48 l=48

* the two plates run about 300 um to the pump and the ring
cw_nzero nzero vss 20f
.ends gs_lpf
