* ============================================================================
* gs_cp.spice          Charge pump with current DAC and replica loop
* ============================================================================

* ----------------------------------------------------------------------------
* Rail-to-rail OTA, NMOS and PMOS pairs in parallel
* ----------------------------------------------------------------------------
* The pairs share one output, so either one serves when the other runs out of
* headroom across the 0.4 to 1.3 V control window. A regular pfet load sat
* 0.95 V below vdd at ss_hot, under the nmos pair's source at 1.3 V, and the
* replica lost vctrl by 90 mV.

.subckt gs_cp_ota inp inn out pb vbt vdd vss

* nmos pair
xmn1 o1  inp tn  vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58                      $ 2.5 uA each, low offset
xmn2 out inn tn  vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58                      $ 2.5 uA each, low offset
xmn3 tn  vbt vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58                        $ tail 5 uA, twice the vbt diode, for slew
xmp1 o1  o1  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                    $ lvt, leaves the pair room at 1.3 V and ss_hot
xmp2 out o1  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                    $ lvt, same as xmp1

* pmos pair
xmp3 o2  inp tp  vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58                      $ 2x nmos pair for equal gm
xmp4 out inn tp  vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58                      $ 2x nmos pair for equal gm
xmp5 tp  pb  vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 nf=24 ad=3.48 as=3.48 pd=24.58 ps=24.58                    $ 24 fingers, tail 5 uA for slew
xmn4 o2  o2  vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                        $ mirror load, long for gain
xmn5 out o2  vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                        $ mirror load, long for gain
.ends gs_cp_ota

* ----------------------------------------------------------------------------
* Charge pump
* ----------------------------------------------------------------------------

.subckt gs_cp vdd vss up upb dn dnb ib_cp code0 code1 code2 code3 code4 code5 en preset vctrl

* control logic
xgenb en      vss vss vdd vdd enb      sky130_fd_sc_hd__inv_1
xgon  enb     preset vss vss vdd vdd on sky130_fd_sc_hd__nor2_1
xgonb on      vss vss vdd vdd onb      sky130_fd_sc_hd__inv_1
xgpb  preset  vss vss vdd vdd presetb  sky130_fd_sc_hd__inv_1
xgpon enb     presetb vss vss vdd vdd pon sky130_fd_sc_hd__nor2_1
xgpnb pon     vss vss vdd vdd ponb     sky130_fd_sc_hd__inv_1
xgc0  code0   vss vss vdd vdd cb0      sky130_fd_sc_hd__inv_1
xgc1  code1   vss vss vdd vdd cb1      sky130_fd_sc_hd__inv_1
xgc2  code2   vss vss vdd vdd cb2      sky130_fd_sc_hd__inv_1
xgc3  code3   vss vss vdd vdd cb3      sky130_fd_sc_hd__inv_1
xgc4  code4   vss vss vdd vdd cb4      sky130_fd_sc_hd__inv_1
xgc5  code5   vss vss vdd vdd cb5      sky130_fd_sc_hd__inv_1

* ib_cp input diode, opened and pulled off while the pump is off
xmib ib_cp pb vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 nf=48 ad=6.96 as=6.96 pd=48.58 ps=48.58                   $ 48 fingers of 0.5/2, 10 uA at tt
xmtn ib_cp on  pb vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58                $ diode switch, gate current only
xmtp ib_cp onb pb vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58                $ diode switch, gate current only
xmpo pb    on  vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58               $ turns every pmos mirror off

* ota tail bias
xmbt vbt pb  vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2 nf=12 ad=1.74 as=1.74 pd=12.58 ps=12.58                     $ 12 fingers, 2.5 uA
xmnt vbt vbt vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58                        $ diode for the nmos tails
xmot vbt onb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58                 $ pulls the tails off

* current dac, (16 + code) fingers of 0.22 uA into the ndac diode
* Every pmos mirror is built from the same 0.5/2 finger, since narrow devices
* carry up to 2.8 times their share of current in this PDK.
xmd  ndac pb  vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=16 ad=2.32 as=2.32 pd=16.58 ps=16.58                     $ 16 fingers, code 63 gives 4.9 times code 0
xmd0 d0   pb  vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58                   $ 1 finger
xmd1 d1   pb  vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=2 ad=0.29 as=0.29 pd=2.58 ps=2.58                       $ 2 fingers
xmd2 d2   pb  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=4 ad=0.58 as=0.58 pd=4.58 ps=4.58                       $ 4 fingers
xmd3 d3   pb  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=8 ad=1.16 as=1.16 pd=8.58 ps=8.58                       $ 8 fingers
xmd4 d4   pb  vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=16 ad=2.32 as=2.32 pd=16.58 ps=16.58                    $ 16 fingers
xmd5 d5   pb  vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=32 ad=4.64 as=4.64 pd=32.58 ps=32.58                   $ 32 fingers
xms0 ndac cb0 d0  vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58                $ switch, microamps only
xms1 ndac cb1 d1  vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58                $ switch, microamps only
xms2 ndac cb2 d2  vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58                $ switch, microamps only
xms3 ndac cb3 d3  vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58                $ switch, microamps only
xms4 ndac cb4 d4  vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                    $ switch, 3.3 uA
xms5 ndac cb5 d5  vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58                    $ switch, 6.7 uA
xmnd ndac ndac vss vss sky130_fd_pr__nfet_01v8 w=8.4 l=1 nf=1 ad=2.436 as=2.436 pd=17.38 ps=17.38                 $ 1/3.6 of the down source, 12.9 to 62 uA at tt
xmod ndac onb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58                $ pulls the down sources off

* down source, 4 x 7.2 uA at code 16
xmdn1 sn ndac vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=1 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58                 $ 3.6x ndac in all, vdsat near 0.12 V at code 63
xmdn2 sn ndac vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=1 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58                 $ 3.6x ndac in all, vdsat near 0.12 V at code 63
xmdn3 sn ndac vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=1 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58                 $ 3.6x ndac in all, vdsat near 0.12 V at code 63
xmdn4 sn ndac vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=1 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58                 $ 3.6x ndac in all, vdsat near 0.12 V at code 63
xmsd  vctrl dn  sn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58               $ same gate area as msu, so dn and upb see equal loads
xmsdd vdump dnb sn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58               $ same as msd
xmsdx vctrl dnb vctrl vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58            $ half of msd, cancels its gate feedthrough
xmsdl vss   dn  vss   vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58            $ gate load only, dn sees the same load as dnb

* up source, gate set by the replica loop
xmup1 sp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58                       $ 4 x replica, vdsat under 0.25 V at code 63
xmup2 sp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58                       $ 4 x replica, vdsat under 0.25 V at code 63
xmup3 sp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58                       $ 4 x replica, vdsat under 0.25 V at code 63
xmup4 sp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58                       $ 4 x replica, vdsat under 0.25 V at code 63
xmsu  vctrl upb sp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58               $ 0.13 V at 70 uA and vctrl 1.3 V
xmsud vdump up  sp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58               $ same as msu
xmsux vctrl up  vctrl vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58            $ half of msu, cancels its gate feedthrough
xmsul vdd   upb vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58            $ gate load only, upb sees the same load as up
xmpo2 vbp   on  vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                  $ turns the up source off

* replica, a quarter of one pump leg with its switches on
xmrp spr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58                       $ one finger of the up source
xmrs vrep vss spr vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                $ 1/4 of msu
xmrt vrep vdd snr vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                $ 1/4 of msd
xmrn snr ndac vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=1 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58                 $ one finger of the down source

* replica loop, drives vbp until vrep equals vctrl
xotr vrep vctrl vbp pb vbt vdd vss gs_cp_ota
xccm vbp vrep sky130_fd_pr__cap_mim_m3_1 w=20 l=20                                                               $ 0.8 pF Miller capacitor across the replica stage

* dump node follows vctrl so the sources see no step when they switch
xotd vctrl vdump vdump pb vbt vdd vss gs_cp_ota
xcdm vdump vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20                                                              $ 0.8 pF holds vdump while one leg dumps alone

* ----------------------------------------------------------------------------
* Preset servo
* ----------------------------------------------------------------------------
* C1 sits behind R1, so a source on vctrl alone charges it with R1 C1, near
* 0.6 us. The servo instead drives vctrl until a copy of the filter's R1-C1
* branch reaches mid-supply. The copy is a sixteenth of the branch, built of
* the same resistor and plate units as gs_lpf, and stays on vctrl at all
* times, so it tracks nzero in service as well and is part of the filter.

* mid-supply reference, on only while the servo runs
xmrpt rtop ponb vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58               $ 230 ohm, equal to mrpb so vmid sits at vdd/2
xrpt  rtop vmid vss sky130_fd_pr__res_high_po w=1 l=30                                                           $ 10 kohm
xrpb  vmid rbot vss sky130_fd_pr__res_high_po w=1 l=30                                                           $ 10 kohm
xmrpb rbot pon vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58                $ 230 ohm, equal to mrpt
cw_vmid vmid vss 5f

* sense branch, one C1 plate behind fifteen R1 units
* The tap one unit above nsense adds a zero at 15 / (R1 C1), under the
* filter's ripple pole at R1 C2, so the servo loop stays an integrator with
* some lead.
xcs    nsense vss sky130_fd_pr__cap_mim_m3_1 w=71.9 l=71.9                                                      $ one C1 plate, 10.3 pF
xrs1   nsense ntap  vss sky130_fd_pr__res_high_po w=1.41 l=15.55                                                $ R1 unit, 3.86 kohm
xrs2   ntap   ns2   vss sky130_fd_pr__res_high_po w=1.41 l=15.55
xrs3   ns2    ns3   vss sky130_fd_pr__res_high_po w=1.41 l=15.55
xrs4   ns3    ns4   vss sky130_fd_pr__res_high_po w=1.41 l=15.55
xrs5   ns4    ns5   vss sky130_fd_pr__res_high_po w=1.41 l=15.55
xrs6   ns5    ns6   vss sky130_fd_pr__res_high_po w=1.41 l=15.55
xrs7   ns6    ns7   vss sky130_fd_pr__res_high_po w=1.41 l=15.55
xrs8   ns7    ns8   vss sky130_fd_pr__res_high_po w=1.41 l=15.55
xrs9   ns8    ns9   vss sky130_fd_pr__res_high_po w=1.41 l=15.55
xrs10  ns9    ns10  vss sky130_fd_pr__res_high_po w=1.41 l=15.55
xrs11  ns10   ns11  vss sky130_fd_pr__res_high_po w=1.41 l=15.55
xrs12  ns11   ns12  vss sky130_fd_pr__res_high_po w=1.41 l=15.55
xrs13  ns12   ns13  vss sky130_fd_pr__res_high_po w=1.41 l=15.55
xrs14  ns13   ns14  vss sky130_fd_pr__res_high_po w=1.41 l=15.55
xrs15  ns14   vctrl vss sky130_fd_pr__res_high_po w=1.41 l=15.55
cw_nsense nsense vss 5f

* servo bias, takes ib_cp while the pump is off
xmsb  ib_cp  psb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=10 ad=2.9 as=2.9 pd=20.58 ps=20.58                $ 10 uA diode
xmsbn ib_cp  pon  psb vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58            $ diode switch, gate current only
xmsbp ib_cp  ponb psb vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58            $ diode switch, gate current only
xmsbo psb    pon  vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58            $ turns the servo mirrors off
xmsm  ntd    psb  vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=40 ad=11.6 as=11.6 pd=80.58 ps=80.58          $ 40 uA to the tail diode
xmstd ntd    ntd  vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58                  $ tail diode
xmsto ntd    ponb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58            $ pulls the tail off
xmstl nts    ntd  vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58                  $ tail 40 uA, sets the servo's slew

* input pair, lvt for headroom under mid-supply at ss and 1.71 V
xmsi1 nsa ntap nts vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58              $ long against offset
xmsi2 nsp vmid nts vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58              $ long against offset
xmsda nsa nsa  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=4 ad=1.16 as=1.16 pd=8.58 ps=8.58                   $ 4 fingers
xmsdp nsp nsp  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=4 ad=1.16 as=1.16 pd=8.58 ps=8.58                   $ 4 fingers
xmsca nsn nsa  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=4 ad=1.16 as=1.16 pd=8.58 ps=8.58                   $ 1:1 copy to the sink side
xmscn nsn nsn  vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=4 ad=1.16 as=1.16 pd=8.58 ps=8.58                   $ 4 fingers

* output, 20 times each side, 800 uA at full swing
xmsop vctrl nsp vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=80 ad=23.2 as=23.2 pd=160.6 ps=160.6             $ 80 fingers, 0.2 V drop at 800 uA
xmson vctrl nsn vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=80 ad=23.2 as=23.2 pd=160.6 ps=160.6             $ 80 fingers, same as msop

* servo off, both output gates pulled at once so the release leaves no net charge
xmsfa nsa pon  vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsfp nsp pon  vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsfn nsn ponb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wiring
cw_vctrl vctrl vss 20f                                                                                           $ route to the filter and the ring
cw_up    up    vss 5f                                                                                            $ route from gs_pfd
cw_upb   upb   vss 5f                                                                                            $ route from gs_pfd
cw_dn    dn    vss 5f                                                                                            $ route from gs_pfd
cw_dnb   dnb   vss 5f                                                                                            $ route from gs_pfd
.ends gs_cp
