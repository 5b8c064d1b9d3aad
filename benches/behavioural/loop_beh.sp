* gazestrobe behavioural loop, N = 12, F = 0.25

* ============================================================================
* Stimulus
* ============================================================================

.param icp = 33.3u
.param fvco = 612.5meg
.param kvco = 890meg
.param vlock = 0.868

* 50 MHz reference through a 50 ohm source and a kit buffer. It starts high,
* so the accumulator launches its first ratio and code at the first falling
* edge. The 0.3 ps offset keeps the source's breakpoints off the digital
* events, which line up with them exactly in lock and stall the time step.
* This delay puts the first refd edge 1 ns after its fb edge, which the
* bench measures and checks.
.param ref_delay = 6.6513n
vref refsrc 0 pulse({vdd} 0 {ref_delay} 100p 100p 9.9n 20n)
rref refsrc refpad 50
xrefbuf refpad vss vss vdd vdd refbuf sky130_fd_sc_hd__buf_2
vrst rstsrc 0 pwl(0 0 5n 0 5.1n {vdd})
vdd vdd 0 {vdd}
vss vss 0 0

* ============================================================================
* Behavioural stand-ins
* ============================================================================

aadc [rstsrc refbuf] [rst_d ref_d] bridge_in
.model bridge_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12

* tuning curve of band 8 at tt from the ring bench, with the slope measured
* at the lock point (kvco) over +-0.2 V
avco vctrl vco_d vco
.model vco d_osc cntl_array=[0.4 {vlock - 0.2} {vlock} {vlock + 0.2} 1.3]
+ freq_array=[423meg {fvco - 0.2*kvco} {fvco} {fvco + 0.2*kvco} 969meg]
+ duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12

aloop [rst_d vco_d ref_d] [up_d dn_d refd_d fb_d] loop_logic
.model loop_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/vvp/gs_beh_loop.vvp"] delay=1e-12

aout [up_d dn_d refd_d fb_d] [up dn refd fb] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vdd} t_rise=30p t_fall=30p

* charge pump: ideal only in this behavioural bench
bcp vss vctrl i = {icp} * (v(up) - v(dn)) / {vdd}
xlpf vctrl vss gs_lpf
.ic v(vctrl)={vlock} v(xlpf.nzero)={vlock}

.control
set num_threads=1
tran 5p 6u 0 20p uic
wrdata loop_beh.txt v(refbuf) v(refd) v(fb) v(vctrl)
.endc
.end
