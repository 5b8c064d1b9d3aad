* ============================================================================
* gs_lpf.spice          Second-order passive loop filter
* ============================================================================

* Sized for 2.0 MHz closed-loop bandwidth near Icp x Kvco / N = 2.4 uA x
* MHz/V (30 uA at the ring's 890 MHz/V and N = 12.25). The zero sits at
* 265 kHz and the pole of C2 near 6.8 MHz, so that peaking stays under
* 2 dB down to 1.5 MHz of bandwidth at ff_cold, where R1 is 16 % low. The
* preset's settling grows with R1 C1, which holds the zero this high.

.subckt gs_lpf vctrl vss

* The preset servo in gs_cp holds a sixteenth of the R1-C1 branch, one plate
* behind fifteen resistor units, so this branch is the other fifteen
* sixteenths. Both branches have the same time constant and act as one
* branch of 3.62 kohm and 165 pF at tt.

* zero resistor, 3.86 kohm here and 3.62 kohm with the servo's copy
xr1  vctrl nzero vss sky130_fd_pr__res_high_po w=1.41 l=15.55  $ the unit of the servo's copy

* integrating capacitor, fifteen 10.3 pF plates here and one in the copy
xc1_0  nzero vss sky130_fd_pr__cap_mim_m3_1 w=71.9 l=71.9  $ 2 fF/um2, zero near an eighth of the bandwidth
xc1_1  nzero vss sky130_fd_pr__cap_mim_m3_1 w=71.9 l=71.9
xc1_2  nzero vss sky130_fd_pr__cap_mim_m3_1 w=71.9 l=71.9
xc1_3  nzero vss sky130_fd_pr__cap_mim_m3_1 w=71.9 l=71.9
xc1_4  nzero vss sky130_fd_pr__cap_mim_m3_1 w=71.9 l=71.9
xc1_5  nzero vss sky130_fd_pr__cap_mim_m3_1 w=71.9 l=71.9
xc1_6  nzero vss sky130_fd_pr__cap_mim_m3_1 w=71.9 l=71.9
xc1_7  nzero vss sky130_fd_pr__cap_mim_m3_1 w=71.9 l=71.9
xc1_8  nzero vss sky130_fd_pr__cap_mim_m3_1 w=71.9 l=71.9
xc1_9  nzero vss sky130_fd_pr__cap_mim_m3_1 w=71.9 l=71.9
xc1_10 nzero vss sky130_fd_pr__cap_mim_m3_1 w=71.9 l=71.9
xc1_11 nzero vss sky130_fd_pr__cap_mim_m3_1 w=71.9 l=71.9
xc1_12 nzero vss sky130_fd_pr__cap_mim_m3_1 w=71.9 l=71.9
xc1_13 nzero vss sky130_fd_pr__cap_mim_m3_1 w=71.9 l=71.9
xc1_14 nzero vss sky130_fd_pr__cap_mim_m3_1 w=71.9 l=71.9

* ripple capacitor C2 = 6.5 pF, pole near 6.8 MHz
xc2_0 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=40.2 l=40.2  $ C1/25, for a pole above the servo's tap zero
xc2_1 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=40.2 l=40.2

* the two plates run about 300 um to the pump and the ring
cw_nzero nzero vss 20f
.ends gs_lpf
