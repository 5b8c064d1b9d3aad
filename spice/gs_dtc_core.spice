* ============================================================================
* gs_dtc_core.spice          DTC ramp, comparator and capacitor DAC
* ============================================================================

* ----------------------------------------------------------------------------
* Unit capacitor array
* ----------------------------------------------------------------------------
* Every weight is built from the same unit so that the edge term of the MIM
* model keeps the binary ratios exact at every corner.

.subckt gs_dtc_c1 top bot
xc top bot sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5    $ unit, 5.4 fF at tt
.ends gs_dtc_c1

.subckt gs_dtc_c2 top bot
x1 top bot gs_dtc_c1
x2 top bot gs_dtc_c1
.ends gs_dtc_c2

.subckt gs_dtc_c4 top bot
x1 top bot gs_dtc_c2
x2 top bot gs_dtc_c2
.ends gs_dtc_c4

.subckt gs_dtc_c8 top bot
x1 top bot gs_dtc_c4
x2 top bot gs_dtc_c4
.ends gs_dtc_c8

* ----------------------------------------------------------------------------
* DTC core
* ----------------------------------------------------------------------------

.subckt gs_dtc_core vdd vss ref ib_dtc ib_thr code0 code1 code2 code3 code4 code5 code6
+ code7 th1 th2 th3 th4 th5 th6 th7 enr enr_b ref_a dly

* phase generation
* rst drops straight from ref and the plates move two gates later, so the
* reset switches are off before any charge reaches the array. ref_c ends the
* pre-discharge of the ramp node about 1 ns into the low phase.
xrst  ref ref_c enr vss vss vdd vdd rst sky130_fd_sc_hd__o21ai_4
xlive ref enr vss vss vdd vdd live sky130_fd_sc_hd__and2_4
xbra  ref   vss vss vdd vdd ref_a sky130_fd_sc_hd__buf_2
xbd1  ref_a vss vss vdd vdd ref_b sky130_fd_sc_hd__buf_1
xbd2  ref_b vss vss vdd vdd ref_c sky130_fd_sc_hd__dlygate4sd3_1
xicn  ref_c vss vss vdd vdd ref_cn sky130_fd_sc_hd__inv_1
xpdg  ref_b ref_cn enr_b vss vss vdd vdd pd sky130_fd_sc_hd__nor3_1

* ----------------------------------------------------------------------------
* Bias inputs
* ----------------------------------------------------------------------------
* threshold device and every pfet matched to it: 3.5 um fingers at 0.45 um,
* the bin whose ute is near -0.3
xpt  ib_thr ib_thr vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.45 nf=1 ad=1.02 as=1.02 pd=7.58 ps=7.58       $ threshold Vgs at 10 uA
xpt2 ntp ib_thr vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.45 nf=2 ad=2.03 as=2.03 pd=14.58 ps=14.58          $ 2x copy, 20 uA
xpte nt enr_b ntp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58              $ branch off in bypass
xnt  nt nt vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58                   $ 20 uA diode, short so its gate line settles in 1 ns
xntd nt enr_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58            $ gate line to vss when off

* ramp current input
xpd  ib_dtc ib_dtc vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58         $ wide, keeps the bias sink saturated
xpd2 nrp ib_dtc vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=4 ad=23.2 as=23.2 pd=160.6 ps=160.6          $ 4x copy, 40 uA
xpde nr enr_b nrp vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58            $ ramp off in bypass
xnr  nr nr vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58                    $ ten 4 uA units, low Vdsat
xnrd nr enr_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58            $ gate line to vss when off

* ----------------------------------------------------------------------------
* Slope trim
* ----------------------------------------------------------------------------
* thermometer steps of 10, 12, 15, 18, 22, 27, 33, 40 units, about 1.22 apart
xs0 s  nr vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58                     $ base, 10 units
xs1 g1 nr vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58                      $ 2 units
xs2 g2 nr vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58                      $ 3 units
xs3 g3 nr vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58                      $ 3 units
xs4 g4 nr vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58                      $ 4 units
xs5 g5 nr vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.90 as=2.90 pd=20.58 ps=20.58                    $ 5 units
xs6 g6 nr vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58                    $ 6 units
xs7 g7 nr vss vss sky130_fd_pr__nfet_01v8 w=14 l=1 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58                    $ 7 units
xw1 s th1   g1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58                  $ switch scaled with its group
xw2 s th2   g2 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58                  $ switch scaled with its group
xw3 s th3   g3 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58                  $ switch scaled with its group
xw4 s th4   g4 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58                  $ switch scaled with its group
xw5 s th5   g5 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58                $ switch scaled with its group
xw6 s th6   g6 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58                $ switch scaled with its group
xw7 s th7   g7 vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58                $ switch scaled with its group

* ----------------------------------------------------------------------------
* Ramp
* ----------------------------------------------------------------------------
* The current is steered, never switched off, so the mirror stays settled.
* The ramp side is a cascode with its gate held at vcas, which keeps it in
* saturation down to the trip level and the ramp current flat over the whole
* code range. Raising the dump gate to vdd lifts s and cuts the cascode off.
xpcs vcp  ib_dtc vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=2 ad=11.6 as=11.6 pd=80.58 ps=80.58        $ 20 uA copy, stiffens vcas
xpce vcas enr_b vcp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58           $ off in bypass
xvc1 vcas vcas vcm vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=2 ad=11.6 as=11.6 pd=80.58 ps=80.58    $ low Vt puts vcas near 1.1 V
xvc2 vcm  vcm  vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=2 ad=11.6 as=11.6 pd=80.58 ps=80.58    $ same as xvc1
xccs vcas vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14    $ holds vcas against the ramp edge on the cascode drain

xon  ramp_on vss vss vdd vdd ramp_onb sky130_fd_sc_hd__inv_1
xstr r   vcas     s vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=4.64 as=4.64 pd=32.58 ps=32.58        $ small overlap to vcas, 160 uA at trim 7
xstd vdd ramp_onb s vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=4.64 as=4.64 pd=32.58 ps=32.58        $ same as xstr

* ramp and coupling capacitors
xcr r vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12       $ ramp capacitor, sets the slope with xcs
xcs x r   sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7     $ couples the array step into the ramp, sets 3.9 ns full scale

* start level, a 9x wider replica of the threshold device
xpb  vb vb vdd vdd sky130_fd_pr__pfet_01v8 w=140 l=0.45 nf=40 ad=40.6 as=40.6 pd=280.6 ps=280.6        $ 3.5 um fingers, carries the ramp current during reset
xrr  r  rst  vb vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58               $ small drop at 160 uA
xrp  r  pd  vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58               $ clears r to vss so every reset starts alike
xrx  x  rst  vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58             $ resets the array top plate

* ----------------------------------------------------------------------------
* Capacitor DAC
* ----------------------------------------------------------------------------
* Bottom plates rise from vss to vdd at the ramp start for every set bit, so a
* larger code starts the ramp higher and gives a longer delay. Every 8-unit
* slice has its own driver so that all plates settle alike and early.
xd0  live code0 vss vss vdd vdd p0  sky130_fd_sc_hd__and2_1
xd1  live code1 vss vss vdd vdd p1  sky130_fd_sc_hd__and2_1
xd2  live code2 vss vss vdd vdd p2  sky130_fd_sc_hd__and2_2
xd3   live code3 vss vss vdd vdd p3   sky130_fd_sc_hd__and2_4
xd4a  live code4 vss vss vdd vdd p4a  sky130_fd_sc_hd__and2_4
xd4b  live code4 vss vss vdd vdd p4b  sky130_fd_sc_hd__and2_4
xd5a  live code5 vss vss vdd vdd p5a  sky130_fd_sc_hd__and2_4
xd5b  live code5 vss vss vdd vdd p5b  sky130_fd_sc_hd__and2_4
xd5c  live code5 vss vss vdd vdd p5c  sky130_fd_sc_hd__and2_4
xd5d  live code5 vss vss vdd vdd p5d  sky130_fd_sc_hd__and2_4
xd6a  live code6 vss vss vdd vdd p6a  sky130_fd_sc_hd__and2_4
xd6b  live code6 vss vss vdd vdd p6b  sky130_fd_sc_hd__and2_4
xd6c  live code6 vss vss vdd vdd p6c  sky130_fd_sc_hd__and2_4
xd6d  live code6 vss vss vdd vdd p6d  sky130_fd_sc_hd__and2_4
xd6e  live code6 vss vss vdd vdd p6e  sky130_fd_sc_hd__and2_4
xd6f  live code6 vss vss vdd vdd p6f  sky130_fd_sc_hd__and2_4
xd6g  live code6 vss vss vdd vdd p6g  sky130_fd_sc_hd__and2_4
xd6h  live code6 vss vss vdd vdd p6h  sky130_fd_sc_hd__and2_4
xd7a  live code7 vss vss vdd vdd p7a  sky130_fd_sc_hd__and2_4
xd7b  live code7 vss vss vdd vdd p7b  sky130_fd_sc_hd__and2_4
xd7c  live code7 vss vss vdd vdd p7c  sky130_fd_sc_hd__and2_4
xd7d  live code7 vss vss vdd vdd p7d  sky130_fd_sc_hd__and2_4
xd7e  live code7 vss vss vdd vdd p7e  sky130_fd_sc_hd__and2_4
xd7f  live code7 vss vss vdd vdd p7f  sky130_fd_sc_hd__and2_4
xd7g  live code7 vss vss vdd vdd p7g  sky130_fd_sc_hd__and2_4
xd7h  live code7 vss vss vdd vdd p7h  sky130_fd_sc_hd__and2_4
xd7i  live code7 vss vss vdd vdd p7i  sky130_fd_sc_hd__and2_4
xd7j  live code7 vss vss vdd vdd p7j  sky130_fd_sc_hd__and2_4
xd7k  live code7 vss vss vdd vdd p7k  sky130_fd_sc_hd__and2_4
xd7l  live code7 vss vss vdd vdd p7l  sky130_fd_sc_hd__and2_4
xd7m  live code7 vss vss vdd vdd p7m  sky130_fd_sc_hd__and2_4
xd7n  live code7 vss vss vdd vdd p7n  sky130_fd_sc_hd__and2_4
xd7o  live code7 vss vss vdd vdd p7o  sky130_fd_sc_hd__and2_4
xd7p  live code7 vss vss vdd vdd p7p  sky130_fd_sc_hd__and2_4

xc0   x p0  gs_dtc_c1
xc1   x p1  gs_dtc_c2
xc2   x p2  gs_dtc_c4
xc3    x p3   gs_dtc_c8
xc4a   x p4a  gs_dtc_c8
xc4b   x p4b  gs_dtc_c8
xc5a   x p5a  gs_dtc_c8
xc5b   x p5b  gs_dtc_c8
xc5c   x p5c  gs_dtc_c8
xc5d   x p5d  gs_dtc_c8
xc6a   x p6a  gs_dtc_c8
xc6b   x p6b  gs_dtc_c8
xc6c   x p6c  gs_dtc_c8
xc6d   x p6d  gs_dtc_c8
xc6e   x p6e  gs_dtc_c8
xc6f   x p6f  gs_dtc_c8
xc6g   x p6g  gs_dtc_c8
xc6h   x p6h  gs_dtc_c8
xc7a   x p7a  gs_dtc_c8
xc7b   x p7b  gs_dtc_c8
xc7c   x p7c  gs_dtc_c8
xc7d   x p7d  gs_dtc_c8
xc7e   x p7e  gs_dtc_c8
xc7f   x p7f  gs_dtc_c8
xc7g   x p7g  gs_dtc_c8
xc7h   x p7h  gs_dtc_c8
xc7i   x p7i  gs_dtc_c8
xc7j   x p7j  gs_dtc_c8
xc7k   x p7k  gs_dtc_c8
xc7l   x p7l  gs_dtc_c8
xc7m   x p7m  gs_dtc_c8
xc7n   x p7n  gs_dtc_c8
xc7o   x p7o  gs_dtc_c8
xc7p   x p7p  gs_dtc_c8

* ----------------------------------------------------------------------------
* Comparator
* ----------------------------------------------------------------------------
* Trips when the input device reaches the threshold current density, that is
* when r falls to vdd less the threshold Vgs. The sink follows the slope trim,
* so a steeper ramp trips at a lower level and keeps its time margin.
xpc  cmp r vdd vdd sky130_fd_pr__pfet_01v8 w=28 l=0.45 nf=8 ad=8.12 as=8.12 pd=56.58 ps=56.58            $ eight fingers of xpt, trips at 0.5 to 2 times its density
xnc  cmp nt vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.90 as=2.90 pd=20.58 ps=20.58                   $ base, 10 units of 4 uA
xnc1 c1 nt vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58                      $ 2 units
xnc2 c2 nt vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58                      $ 3 units
xnc3 c3 nt vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58                      $ 3 units
xnc4 c4 nt vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58                      $ 4 units
xnc5 c5 nt vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58                    $ 5 units
xnc6 c6 nt vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58                    $ 6 units
xnc7 c7 nt vss vss sky130_fd_pr__nfet_01v8 w=7 l=1 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58                    $ 7 units
xcw1 cmp th1   c1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58               $ static switch, minimum load on cmp
xcw2 cmp th2   c2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58               $ static switch, minimum load on cmp
xcw3 cmp th3   c3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58               $ static switch, minimum load on cmp
xcw4 cmp th4   c4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58               $ static switch, minimum load on cmp
xcw5 cmp th5   c5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58               $ static switch, minimum load on cmp
xcw6 cmp th6   c6 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58               $ static switch, minimum load on cmp
xcw7 cmp th7   c7 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58               $ static switch, minimum load on cmp
xncd cmp enr_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58            $ holds cmp low when off
xi1  cmp   vss vss vdd vdd cmp_b sky130_fd_sc_hd__inv_1
xi2  cmp_b vss vss vdd vdd fired sky130_fd_sc_hd__inv_1

* The ramp current already flows through the reset switch before ref rises, so
* nothing moves at node s when the ramp starts. It is dumped once the
* comparator fires and returns to the ramp side with the falling edge of ref.
xron fired ref_a vss vss vdd vdd ramp_on sky130_fd_sc_hd__nand2_1

* ----------------------------------------------------------------------------
* Output
* ----------------------------------------------------------------------------
xgate fired ref_a vss vss vdd vdd dly sky130_fd_sc_hd__and2_1

.ends gs_dtc_core
