* ============================================================================
* gs_bias.spice          Square-law PTAT current reference
* ============================================================================

.subckt gs_bias vdd vss en ib_dtc ib_thr ib_cp

* enable
xinv en vss vss vdd vdd enb sky130_fd_sc_hd__inv_1

* ----------------------------------------------------------------------------
* PTAT core
* ----------------------------------------------------------------------------
* pfet mirror
xp1 ng pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58          $ 2 um long for matching
xp2 pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58          $ same as xp1

* weak-inversion pair, 1 to 8
xm1 ng ng vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58         $ weak inversion at 1 uA
xm2 pg ng nr vss sky130_fd_pr__nfet_01v8 w=160 l=1 nf=8 ad=46.4 as=46.4 pd=324.6 ps=324.6     $ 8x xm1 for n VT ln 8
xr1 nr vss vss sky130_fd_pr__res_high_po w=0.5 l=100                                            $ sets 1 uA at tt

* ----------------------------------------------------------------------------
* Squaring stage
* ----------------------------------------------------------------------------
* The PTAT copy lifts the gate above a threshold replica by Vptat = I R2, so
* the outputs carry k/2 Vptat^2 and R1 and R2 enter only as a ratio.
xp3 b pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58          $ 1:1 copy of the core current
xr2 b a vss sky130_fd_pr__res_high_po w=0.5 l=880                                               $ R2/R1 = 8.8, overdrive near 0.45 V where mobility loss flattens I(T)
cw_b b vss 5f                                                                                   $ resistor end to the buffer input

* The replica is 4 um long rather than the outputs' 20 um, which cuts its
* gate time constant from 2.4 us to 0.13 us. Its width matches node a to a
* 20 um replica at 27 C. From -40 to 125 C the two part by 8 mV, which moves
* the outputs by under 2 %.
xmt a a vss vss sky130_fd_pr__nfet_01v8 w=208 l=4 nf=8 ad=60.32 as=60.32 pd=420.6 ps=420.6    $ threshold replica near weak inversion

* ----------------------------------------------------------------------------
* Gate line buffer and filter
* ----------------------------------------------------------------------------
* Unity-gain amplifier from b, so R2 no longer charges the 2.5 pF of the
* three output gates. Its output reaches the gate line through a 30 kHz
* filter that xswp and xswn bypass while starting. The filter holds the gate
* line to 0.24 mV rms from 10 kHz to 25 MHz (.noise at tt), where the fast
* nodes alone would pass 1.07 mV.
xbt  t     ng    vss vss sky130_fd_pr__nfet_01v8 w=160 l=1 nf=8 ad=46.4 as=46.4 pd=324.6 ps=324.6     $ 8x xm1, 8 uA tail slews the gate line at 2 V/us
xbi  x     b     t   vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58         $ 20 um2 against offset
xbf  drive drive t   vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58         $ same as xbi
xbl1 x     x     vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=2 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ low Vt keeps x near the gate line, long for output resistance
xbl2 drive x     vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=2 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ same as xbl1
xcd  drive vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30                                                  $ 1.8 pF, keeps the buffer stable once the filter opens
xrf  drive gate vss sky130_fd_pr__res_high_po w=0.5 l=1500                                          $ 2 Mohm, 30 kHz with the output gates
xswp gate  wo    drive vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bypass of xrf, low Vt since the gate line sits mid-rail
xswn gate  wb    drive vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same, the pair passes the gate line at ss and -40 C
cw_gate gate vss 20f                                                                                 $ gate line to the three outputs

* ----------------------------------------------------------------------------
* Outputs
* ----------------------------------------------------------------------------
* square-law sinks, gate at Vth + Vptat
xmcp  ib_cp  gate vss vss sky130_fd_pr__nfet_01v8 w=7.2 l=20 nf=1 ad=2.09 as=2.09 pd=14.98 ps=14.98  $ 10 uA at tt, long L for output resistance
xmdtc ib_dtc gate vss vss sky130_fd_pr__nfet_01v8 w=7.2 l=20 nf=1 ad=2.09 as=2.09 pd=14.98 ps=14.98  $ same as xmcp
xmthr ib_thr gate vss vss sky130_fd_pr__nfet_01v8 w=7.2 l=20 nf=1 ad=2.09 as=2.09 pd=14.98 ps=14.98  $ same as xmcp
cw_ib_cp  ib_cp  vss 20f                                                                        $ route to gs_cp
cw_ib_dtc ib_dtc vss 10f                                                                        $ route to gs_dtc
cw_ib_thr ib_thr vss 10f                                                                        $ route to gs_dtc

* ----------------------------------------------------------------------------
* Start-up and power-down
* ----------------------------------------------------------------------------
xpsu s enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42      $ weak pull-up, well under 1 uA
xnsn s ng vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58       $ 2 uA copy overrides xpsu once running
xnsu pg s vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58        $ kicks the mirror on from the zero state
xnsd s enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58   $ holds start-up off when disabled

* While the kick holds pg low, a boosted copy of the core current charges
* node a. It stops with the kick, once xnsn finds the core running.
xsinv s vss vss vdd vdd sb sky130_fd_sc_hd__inv_1
xpbc  ab pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58      $ 2x xp3, strong while pg is kicked low
xpbs  a  sb ab  vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ closed only during the kick

* The bypass window opens when the kick ends and closes when 1 uA of core
* current has charged xcw past the inverter threshold, about 2 us later at tt.
xpw  wp    pg    vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58      $ 1:1 copy of the core current
xpws w     s     wp  vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ off during the kick, when the copy is far too strong
xcw  w     vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40                                                  $ 3.2 pF timing capacitor
xnw  w     enb   vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58   $ clears the window when disabled
xwi  w     vss vss vdd vdd wb sky130_fd_sc_hd__inv_1
xwo  wb    vss vss vdd vdd wo sky130_fd_sc_hd__inv_1

xpof pg en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ pfet gates to vdd when disabled
xnof1 ng enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ nfet gates to vss when disabled
xnof2 b enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58  $ buffer input to vss when disabled
xnof3 gate enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ output gates to vss when disabled

.ends gs_bias
