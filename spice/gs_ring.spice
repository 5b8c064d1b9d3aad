* ============================================================================
* gs_ring.spice          Four-stage differential ring with 16 bands
* ============================================================================

* ----------------------------------------------------------------------------
* Delay cell
* ----------------------------------------------------------------------------
* Only the pull-down is starved. The floor device xm10 is always on and sets
* the low end of each band, so the tuning range follows from the ratio of
* xm9 to xm10.

.subckt gs_ring_cell vdd vss vctrl inp inn outp outn
* input inverters
xm1    outn  inp   vdd   vdd  sky130_fd_pr__pfet_01v8     w=30    l=0.15 nf=1 ad=8.7     as=8.7     pd=60.58  ps=60.58  $ Lmin, speed at band 15
xm2    outn  inp   tail  vss  sky130_fd_pr__nfet_01v8_lvt w=15    l=0.3  nf=1 ad=4.35    as=4.35    pd=30.58  ps=30.58  $ 2x Lmin against flicker
xm3    outp  inn   vdd   vdd  sky130_fd_pr__pfet_01v8     w=30    l=0.15 nf=1 ad=8.7     as=8.7     pd=60.58  ps=60.58  $ Lmin, speed at band 15
xm4    outp  inn   tail  vss  sky130_fd_pr__nfet_01v8_lvt w=15    l=0.3  nf=1 ad=4.35    as=4.35    pd=30.58  ps=30.58  $ 2x Lmin against flicker

* cross-coupled pair
xm5    outn  outp  vdd   vdd  sky130_fd_pr__pfet_01v8     w=12    l=0.15 nf=1 ad=3.48    as=3.48    pd=24.58  ps=24.58  $ 0.4 of input, locks the two sides
xm6    outn  outp  tail  vss  sky130_fd_pr__nfet_01v8_lvt w=6     l=0.3  nf=1 ad=1.74    as=1.74    pd=12.58  ps=12.58  $ 0.4 of input, locks the two sides
xm7    outp  outn  vdd   vdd  sky130_fd_pr__pfet_01v8     w=12    l=0.15 nf=1 ad=3.48    as=3.48    pd=24.58  ps=24.58  $ 0.4 of input, locks the two sides
xm8    outp  outn  tail  vss  sky130_fd_pr__nfet_01v8_lvt w=6     l=0.3  nf=1 ad=1.74    as=1.74    pd=12.58  ps=12.58  $ 0.4 of input, locks the two sides

* starving
xm9    tail  vctrl vss   vss  sky130_fd_pr__nfet_01v8_lvt w=10.5  l=0.3  nf=1 ad=3.045   as=3.045   pd=21.58  ps=21.58  $ band 15 above 1.2 GHz at vctrl 1.3 V
xm10   tail  vdd   vss   vss  sky130_fd_pr__nfet_01v8_lvt w=1.95  l=0.3  nf=1 ad=0.5655  as=0.5655  pd=4.48   ps=4.48   $ floor, about 2.3x tuning per band
.ends gs_ring_cell

* ----------------------------------------------------------------------------
* Capacitor bank of one node
* ----------------------------------------------------------------------------
* Step k is switched in while band < k. Its size is
* 193 fF x 1.068^(15 - k) x 0.068, so the band steps are close to
* one ratio of 1.068. Switches scale with their capacitor, so every step has
* the same RC.
*
* An open step's plate is tied to its node by a pfet on the same enable.
* A floating plate was pumped by the swing through the off switch's junction
* and settled over microseconds, and a plate held at a fixed level would
* swing 0.85 V either side of it, past a rail. Tied to its node the plate
* follows the node, so no junction conducts. Since the pfet shorts the
* capacitor rather than holding it to a level, its strength loads nothing.

.subckt gs_ring_bank node vdd vss en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15
xc1    node  cap1   sky130_fd_pr__cap_mim_m3_1 w=3.91 l=3.91 $ 33.0 fF
xm1    cap1  en1   vss   vss  sky130_fd_pr__nfet_01v8     w=3.3   l=0.15 nf=1 ad=0.957   as=0.957   pd=7.18   ps=7.18   $ 1 um per 10 fF
xh1    cap1  en1   node  vdd  sky130_fd_pr__pfet_01v8     w=0.42  l=0.15 nf=1 ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ minimum, for the least load on the node
xc2    node  cap2   sky130_fd_pr__cap_mim_m3_1 w=3.78 l=3.78 $ 30.9 fF
xm2    cap2  en2   vss   vss  sky130_fd_pr__nfet_01v8     w=3.09  l=0.15 nf=1 ad=0.8961  as=0.8961  pd=6.76   ps=6.76   $ 1 um per 10 fF
xh2    cap2  en2   node  vdd  sky130_fd_pr__pfet_01v8     w=0.42  l=0.15 nf=1 ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ minimum, for the least load on the node
xc3    node  cap3   sky130_fd_pr__cap_mim_m3_1 w=3.65 l=3.65 $ 28.9 fF
xm3    cap3  en3   vss   vss  sky130_fd_pr__nfet_01v8     w=2.89  l=0.15 nf=1 ad=0.8381  as=0.8381  pd=6.36   ps=6.36   $ 1 um per 10 fF
xh3    cap3  en3   node  vdd  sky130_fd_pr__pfet_01v8     w=0.42  l=0.15 nf=1 ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ minimum, for the least load on the node
xc4    node  cap4   sky130_fd_pr__cap_mim_m3_1 w=3.53 l=3.53 $ 27.1 fF
xm4    cap4  en4   vss   vss  sky130_fd_pr__nfet_01v8     w=2.71  l=0.15 nf=1 ad=0.7859  as=0.7859  pd=6      ps=6      $ 1 um per 10 fF
xh4    cap4  en4   node  vdd  sky130_fd_pr__pfet_01v8     w=0.42  l=0.15 nf=1 ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ minimum, for the least load on the node
xc5    node  cap5   sky130_fd_pr__cap_mim_m3_1 w=3.41 l=3.41 $ 25.3 fF
xm5    cap5  en5   vss   vss  sky130_fd_pr__nfet_01v8     w=2.53  l=0.15 nf=1 ad=0.7337  as=0.7337  pd=5.64   ps=5.64   $ 1 um per 10 fF
xh5    cap5  en5   node  vdd  sky130_fd_pr__pfet_01v8     w=0.42  l=0.15 nf=1 ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ minimum, for the least load on the node
xc6    node  cap6   sky130_fd_pr__cap_mim_m3_1 w=3.29 l=3.29 $ 23.7 fF
xm6    cap6  en6   vss   vss  sky130_fd_pr__nfet_01v8     w=2.37  l=0.15 nf=1 ad=0.6873  as=0.6873  pd=5.32   ps=5.32   $ 1 um per 10 fF
xh6    cap6  en6   node  vdd  sky130_fd_pr__pfet_01v8     w=0.42  l=0.15 nf=1 ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ minimum, for the least load on the node
xc7    node  cap7   sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18 $ 22.2 fF
xm7    cap7  en7   vss   vss  sky130_fd_pr__nfet_01v8     w=2.22  l=0.15 nf=1 ad=0.6438  as=0.6438  pd=5.02   ps=5.02   $ 1 um per 10 fF
xh7    cap7  en7   node  vdd  sky130_fd_pr__pfet_01v8     w=0.42  l=0.15 nf=1 ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ minimum, for the least load on the node
xc8    node  cap8   sky130_fd_pr__cap_mim_m3_1 w=3.07 l=3.07 $ 20.8 fF
xm8    cap8  en8   vss   vss  sky130_fd_pr__nfet_01v8     w=2.08  l=0.15 nf=1 ad=0.6032  as=0.6032  pd=4.74   ps=4.74   $ 1 um per 10 fF
xh8    cap8  en8   node  vdd  sky130_fd_pr__pfet_01v8     w=0.42  l=0.15 nf=1 ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ minimum, for the least load on the node
xc9    node  cap9   sky130_fd_pr__cap_mim_m3_1 w=2.97 l=2.97 $ 19.5 fF
xm9    cap9  en9   vss   vss  sky130_fd_pr__nfet_01v8     w=1.95  l=0.15 nf=1 ad=0.5655  as=0.5655  pd=4.48   ps=4.48   $ 1 um per 10 fF
xh9    cap9  en9   node  vdd  sky130_fd_pr__pfet_01v8     w=0.42  l=0.15 nf=1 ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ minimum, for the least load on the node
xc10   node  cap10  sky130_fd_pr__cap_mim_m3_1 w=2.87 l=2.87 $ 18.2 fF
xm10   cap10 en10  vss   vss  sky130_fd_pr__nfet_01v8     w=1.82  l=0.15 nf=1 ad=0.5278  as=0.5278  pd=4.22   ps=4.22   $ 1 um per 10 fF
xh10   cap10 en10  node  vdd  sky130_fd_pr__pfet_01v8     w=0.42  l=0.15 nf=1 ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ minimum, for the least load on the node
xc11   node  cap11  sky130_fd_pr__cap_mim_m3_1 w=2.77 l=2.77 $ 17.1 fF
xm11   cap11 en11  vss   vss  sky130_fd_pr__nfet_01v8     w=1.71  l=0.15 nf=1 ad=0.4959  as=0.4959  pd=4      ps=4      $ 1 um per 10 fF
xh11   cap11 en11  node  vdd  sky130_fd_pr__pfet_01v8     w=0.42  l=0.15 nf=1 ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ minimum, for the least load on the node
xc12   node  cap12  sky130_fd_pr__cap_mim_m3_1 w=2.68 l=2.68 $ 16.0 fF
xm12   cap12 en12  vss   vss  sky130_fd_pr__nfet_01v8     w=1.6   l=0.15 nf=1 ad=0.464   as=0.464   pd=3.78   ps=3.78   $ 1 um per 10 fF
xh12   cap12 en12  node  vdd  sky130_fd_pr__pfet_01v8     w=0.42  l=0.15 nf=1 ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ minimum, for the least load on the node
xc13   node  cap13  sky130_fd_pr__cap_mim_m3_1 w=2.59 l=2.59 $ 15.0 fF
xm13   cap13 en13  vss   vss  sky130_fd_pr__nfet_01v8     w=1.5   l=0.15 nf=1 ad=0.435   as=0.435   pd=3.58   ps=3.58   $ 1 um per 10 fF
xh13   cap13 en13  node  vdd  sky130_fd_pr__pfet_01v8     w=0.42  l=0.15 nf=1 ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ minimum, for the least load on the node
xc14   node  cap14  sky130_fd_pr__cap_mim_m3_1 w=2.5  l=2.5  $ 14.0 fF
xm14   cap14 en14  vss   vss  sky130_fd_pr__nfet_01v8     w=1.4   l=0.15 nf=1 ad=0.406   as=0.406   pd=3.38   ps=3.38   $ 1 um per 10 fF
xh14   cap14 en14  node  vdd  sky130_fd_pr__pfet_01v8     w=0.42  l=0.15 nf=1 ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ minimum, for the least load on the node
xc15   node  cap15  sky130_fd_pr__cap_mim_m3_1 w=2.41 l=2.41 $ 13.1 fF
xm15   cap15 en15  vss   vss  sky130_fd_pr__nfet_01v8     w=1.31  l=0.15 nf=1 ad=0.3799  as=0.3799  pd=3.2    ps=3.2    $ 1 um per 10 fF
xh15   cap15 en15  node  vdd  sky130_fd_pr__pfet_01v8     w=0.42  l=0.15 nf=1 ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ minimum, for the least load on the node
.ends gs_ring_bank

* ----------------------------------------------------------------------------
* Band decoder
* ----------------------------------------------------------------------------
* Thermometer outputs, en<k> high while band < k. Band 15 leaves every step
* open and is the fastest. Smallest kit cells, since the enables are static.

.subckt gs_ring_decode vdd vss band0 band1 band2 band3 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15
* shared terms
xand10   band1  band0               vss vss vdd vdd and10 sky130_fd_sc_hd__and2_1
xor10    band1  band0               vss vss vdd vdd or10  sky130_fd_sc_hd__or2_1

* enables
xen1     band3  band2  band1  band0 vss vss vdd vdd en1   sky130_fd_sc_hd__nor4_1
xen2     band3  band2  band1        vss vss vdd vdd en2   sky130_fd_sc_hd__nor3_1
xen3     band1  band0  band2  band3 vss vss vdd vdd en3   sky130_fd_sc_hd__a211oi_1
xen4     band3  band2               vss vss vdd vdd en4   sky130_fd_sc_hd__nor2_1
xen5     band2  or10   band3        vss vss vdd vdd en5   sky130_fd_sc_hd__a21oi_1
xen6     band2  band1  band3        vss vss vdd vdd en6   sky130_fd_sc_hd__a21oi_1
xen7     band2  band1  band0  band3 vss vss vdd vdd en7   sky130_fd_sc_hd__a31oi_1
xen8     band3                      vss vss vdd vdd en8   sky130_fd_sc_hd__inv_1
xen9     band2  band1  band0  band3 vss vss vdd vdd en9   sky130_fd_sc_hd__o31ai_1
xen10    band2  band1  band3        vss vss vdd vdd en10  sky130_fd_sc_hd__o21ai_1
xen11    band2  and10  band3        vss vss vdd vdd en11  sky130_fd_sc_hd__o21ai_1
xen12    band3  band2               vss vss vdd vdd en12  sky130_fd_sc_hd__nand2_1
xen13    band1  band0  band2  band3 vss vss vdd vdd en13  sky130_fd_sc_hd__o211ai_1
xen14    band3  band2  band1        vss vss vdd vdd en14  sky130_fd_sc_hd__nand3_1
xen15    band3  band2  band1  band0 vss vss vdd vdd en15  sky130_fd_sc_hd__nand4_1
.ends gs_ring_decode

* ----------------------------------------------------------------------------
* Phase tap
* ----------------------------------------------------------------------------
* Two inverters restore a full swing for the TSPC divider and hide the
* divider and buffer load from the ring node.

.subckt gs_ring_tap vdd vss in out
xm1    mid   in    vdd   vdd  sky130_fd_pr__pfet_01v8     w=2     l=0.15 nf=1 ad=0.58    as=0.58    pd=4.58   ps=4.58   $ small load on the ring node
xm2    mid   in    vss   vss  sky130_fd_pr__nfet_01v8     w=1     l=0.15 nf=1 ad=0.29    as=0.29    pd=2.58   ps=2.58   $ small load on the ring node
xm3    out   mid   vdd   vdd  sky130_fd_pr__pfet_01v8     w=6     l=0.15 nf=1 ad=1.74    as=1.74    pd=12.58  ps=12.58  $ drives about 45 fF of divider and buffer
xm4    out   mid   vss   vss  sky130_fd_pr__nfet_01v8     w=3     l=0.15 nf=1 ad=0.87    as=0.87    pd=6.58   ps=6.58   $ drives about 45 fF of divider and buffer
.ends gs_ring_tap

* ----------------------------------------------------------------------------
* Ring
* ----------------------------------------------------------------------------

.subckt gs_ring vdd vss vctrl band0 band1 band2 band3 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7
xdec  vdd vss band0 band1 band2 band3 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 gs_ring_decode

* stages, crossed at the last one
xs1   vdd vss vctrl a1p a1n a2p a2n gs_ring_cell
xs2   vdd vss vctrl a2p a2n a3p a3n gs_ring_cell
xs3   vdd vss vctrl a3p a3n a4p a4n gs_ring_cell
xs4   vdd vss vctrl a4p a4n a1n a1p gs_ring_cell

* banks
xba1p  a1p vdd vss en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 gs_ring_bank
xba2p  a2p vdd vss en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 gs_ring_bank
xba3p  a3p vdd vss en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 gs_ring_bank
xba4p  a4p vdd vss en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 gs_ring_bank
xba1n  a1n vdd vss en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 gs_ring_bank
xba2n  a2n vdd vss en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 gs_ring_bank
xba3n  a3n vdd vss en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 gs_ring_bank
xba4n  a4n vdd vss en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 gs_ring_bank

* taps, 45 degrees apart
xt0    vdd vss a1p ph0 gs_ring_tap
xt1    vdd vss a2p ph1 gs_ring_tap
xt2    vdd vss a3p ph2 gs_ring_tap
xt3    vdd vss a4p ph3 gs_ring_tap
xt4    vdd vss a1n ph4 gs_ring_tap
xt5    vdd vss a2n ph5 gs_ring_tap
xt6    vdd vss a3n ph6 gs_ring_tap
xt7    vdd vss a4n ph7 gs_ring_tap

* ring nodes, about 25 um each to the bank and tap
cw_a1p a1p vss 5f
cw_a2p a2p vss 5f
cw_a3p a3p vss 5f
cw_a4p a4p vss 5f
cw_a1n a1n vss 5f
cw_a2n a2n vss 5f
cw_a3n a3n vss 5f
cw_a4n a4n vss 5f
* vctrl to the four tails, about 60 um
cw_vctrl vctrl vss 12f
* each enable runs past the eight banks, about 120 um
cw_en1   en1   vss 24f
cw_en2   en2   vss 24f
cw_en3   en3   vss 24f
cw_en4   en4   vss 24f
cw_en5   en5   vss 24f
cw_en6   en6   vss 24f
cw_en7   en7   vss 24f
cw_en8   en8   vss 24f
cw_en9   en9   vss 24f
cw_en10  en10  vss 24f
cw_en11  en11  vss 24f
cw_en12  en12  vss 24f
cw_en13  en13  vss 24f
cw_en14  en14  vss 24f
cw_en15  en15  vss 24f
.ends gs_ring
