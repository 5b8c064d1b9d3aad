* ============================================================================
* gs_core.spice          Synthesizer core, every analog block and its drivers
* ============================================================================

* Included by the decks and never listed as a cell, so the leaf blocks keep
* their own views.

.subckt gs_core vdd vss ref en preset bypass code0 code1 code2 code3 code4
+ code5 code6 code7 trim0 trim1 trim2 bbtrim0 bbtrim1 bbtrim2 bbtrim3 cpcode0
+ cpcode1 cpcode2 cpcode3 cpcode4 cpcode5 band0 band1 band2 band3 ratio0
+ ratio1 ratio2 ratio3 ratio4 clk0 clk1 clk2 clk3 clk4 clk5 clk6 clk7 fb refd
+ sign vctrl

* ----------------------------------------------------------------------------
* Logic-side drivers, kit cells at 1.8 V
* ----------------------------------------------------------------------------
* buf_1 on the register bits, which settle once; buf_2 on code and ratio,
* which move every reference cycle and must settle within 1 ns

xdrv_en en vss vss vdd vdd en_b sky130_fd_sc_hd__buf_1
xdrv_preset preset vss vss vdd vdd preset_b sky130_fd_sc_hd__buf_1
xdrv_bypass bypass vss vss vdd vdd bypass_b sky130_fd_sc_hd__buf_1
xdrv_code0 code0 vss vss vdd vdd code0_b sky130_fd_sc_hd__buf_2
xdrv_code1 code1 vss vss vdd vdd code1_b sky130_fd_sc_hd__buf_2
xdrv_code2 code2 vss vss vdd vdd code2_b sky130_fd_sc_hd__buf_2
xdrv_code3 code3 vss vss vdd vdd code3_b sky130_fd_sc_hd__buf_2
xdrv_code4 code4 vss vss vdd vdd code4_b sky130_fd_sc_hd__buf_2
xdrv_code5 code5 vss vss vdd vdd code5_b sky130_fd_sc_hd__buf_2
xdrv_code6 code6 vss vss vdd vdd code6_b sky130_fd_sc_hd__buf_2
xdrv_code7 code7 vss vss vdd vdd code7_b sky130_fd_sc_hd__buf_2
xdrv_trim0 trim0 vss vss vdd vdd trim0_b sky130_fd_sc_hd__buf_1
xdrv_trim1 trim1 vss vss vdd vdd trim1_b sky130_fd_sc_hd__buf_1
xdrv_trim2 trim2 vss vss vdd vdd trim2_b sky130_fd_sc_hd__buf_1
xdrv_bbtrim0 bbtrim0 vss vss vdd vdd bbtrim0_b sky130_fd_sc_hd__buf_1
xdrv_bbtrim1 bbtrim1 vss vss vdd vdd bbtrim1_b sky130_fd_sc_hd__buf_1
xdrv_bbtrim2 bbtrim2 vss vss vdd vdd bbtrim2_b sky130_fd_sc_hd__buf_1
xdrv_bbtrim3 bbtrim3 vss vss vdd vdd bbtrim3_b sky130_fd_sc_hd__buf_1
xdrv_cpcode0 cpcode0 vss vss vdd vdd cpcode0_b sky130_fd_sc_hd__buf_1
xdrv_cpcode1 cpcode1 vss vss vdd vdd cpcode1_b sky130_fd_sc_hd__buf_1
xdrv_cpcode2 cpcode2 vss vss vdd vdd cpcode2_b sky130_fd_sc_hd__buf_1
xdrv_cpcode3 cpcode3 vss vss vdd vdd cpcode3_b sky130_fd_sc_hd__buf_1
xdrv_cpcode4 cpcode4 vss vss vdd vdd cpcode4_b sky130_fd_sc_hd__buf_1
xdrv_cpcode5 cpcode5 vss vss vdd vdd cpcode5_b sky130_fd_sc_hd__buf_1
xdrv_band0 band0 vss vss vdd vdd band0_b sky130_fd_sc_hd__buf_1
xdrv_band1 band1 vss vss vdd vdd band1_b sky130_fd_sc_hd__buf_1
xdrv_band2 band2 vss vss vdd vdd band2_b sky130_fd_sc_hd__buf_1
xdrv_band3 band3 vss vss vdd vdd band3_b sky130_fd_sc_hd__buf_1
xdrv_ratio0 ratio0 vss vss vdd vdd ratio0_b sky130_fd_sc_hd__buf_2
xdrv_ratio1 ratio1 vss vss vdd vdd ratio1_b sky130_fd_sc_hd__buf_2
xdrv_ratio2 ratio2 vss vss vdd vdd ratio2_b sky130_fd_sc_hd__buf_2
xdrv_ratio3 ratio3 vss vss vdd vdd ratio3_b sky130_fd_sc_hd__buf_2
xdrv_ratio4 ratio4 vss vss vdd vdd ratio4_b sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Bias and reference path
* ----------------------------------------------------------------------------

xbias vdd vss en_b ib_dtc ib_thr ib_cp gs_bias
xdtc vdd vss ref ib_dtc ib_thr code0_b code1_b code2_b code3_b code4_b code5_b code6_b code7_b trim0_b trim1_b trim2_b bypass_b en_b refd gs_dtc

* ----------------------------------------------------------------------------
* Detectors, pump and filter
* ----------------------------------------------------------------------------

xpfd vdd vss refd fb up upb dn dnb gs_pfd
xbbpd vdd vss refd fb bbtrim0_b bbtrim1_b bbtrim2_b bbtrim3_b sign gs_bbpd
xcp vdd vss up upb dn dnb ib_cp cpcode0_b cpcode1_b cpcode2_b cpcode3_b cpcode4_b cpcode5_b en_b preset_b vctrl gs_cp
xlpf vctrl vss gs_lpf

* ----------------------------------------------------------------------------
* Oscillator, divider and phase outputs
* ----------------------------------------------------------------------------

xring vdd vss vctrl band0_b band1_b band2_b band3_b ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 gs_ring
xmmd vdd vss ph0 ratio0_b ratio1_b ratio2_b ratio3_b ratio4_b fb gs_mmd

* replicas of the divider input keep the eight phase loads equal
xload1 vdd vss ph1 gs_mmdload
xload2 vdd vss ph2 gs_mmdload
xload3 vdd vss ph3 gs_mmdload
xload4 vdd vss ph4 gs_mmdload
xload5 vdd vss ph5 gs_mmdload
xload6 vdd vss ph6 gs_mmdload
xload7 vdd vss ph7 gs_mmdload

xbuf0 vdd vss ph0 clk0 gs_buf
xbuf1 vdd vss ph1 clk1 gs_buf
xbuf2 vdd vss ph2 clk2 gs_buf
xbuf3 vdd vss ph3 clk3 gs_buf
xbuf4 vdd vss ph4 clk4 gs_buf
xbuf5 vdd vss ph5 clk5 gs_buf
xbuf6 vdd vss ph6 clk6 gs_buf
xbuf7 vdd vss ph7 clk7 gs_buf

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------

* refd and fb run about 150 um to the detectors, 0.2 fF/um
cw_refd refd vss 30f
cw_fb fb vss 30f
* vctrl crosses from the filter to the ring, about 200 um
cw_vctrl vctrl vss 40f
* each phase runs about 60 um to its buffer and divider input
cw_ph0 ph0 vss 12f
cw_ph1 ph1 vss 12f
cw_ph2 ph2 vss 12f
cw_ph3 ph3 vss 12f
cw_ph4 ph4 vss 12f
cw_ph5 ph5 vss 12f
cw_ph6 ph6 vss 12f
cw_ph7 ph7 vss 12f

.ends gs_core
