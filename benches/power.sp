gazestrobe core power at 800 MHz, fractional mode
* ============================================================================
* power.sp          Supply power of the whole core at 800 MHz
* ============================================================================

.include ../spice/gs_core.spice
.include ../spice/gs_dtc.spice

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* The core's own supply is measured. The reference buffer stands for the
* chip's clock tree and has a supply of its own.

vdd  vdd  0 {vdd}
vddx vddx 0 {vdd}
vss  vss  0 0

* ----------------------------------------------------------------------------
* Reference and programmed word
* ----------------------------------------------------------------------------
* N = 15, F = 65535/65536: the divider runs at 16 in all but one cycle of
* 65536, and the residue falls by 1/65536 a cycle, so over this run the
* ratio is 16 and the DTC code holds at g x (1 - r) for r near 0.36, code 128
* at trim 5, which puts one 1.25 ns period at about 200 codes.

vref refsrc 0 pulse({vdd} 0 1n 100p 100p 9.9n 20n)
rref refsrc refpad 50
xrefbuf refpad vss vss vddx vddx ref sky130_fd_sc_hd__buf_4

.param hi = {vdd}
vhi hi_src 0 {hi}
vlo lo_src 0 0
rhi hi_src hi 1k
rlo lo_src lo 1k

* en preset bypass, code 128, trim 5, bbtrim 6, cpcode 22, band 13, ratio 16
xcore vdd vss ref hi lo lo
+ lo lo lo lo lo lo lo hi
+ hi lo hi
+ lo hi hi lo
+ lo hi hi lo hi lo
+ hi lo hi hi
+ lo lo lo lo hi
+ clk0 clk1 clk2 clk3 clk4 clk5 clk6 clk7 fb refd sign vctrl gs_core

* clk_out loads
cout0 clk0 0 100f
cout1 clk1 0 100f
cout2 clk2 0 100f
cout3 clk3 0 100f
cout4 clk4 0 100f
cout5 clk5 0 100f
cout6 clk6 0 100f
cout7 clk7 0 100f

* Filter preset for 800 MHz on band 13, and the ring's start-up kick. The
* loop pulls vctrl during the run, so the preset is set by the measured
* frequency: 0.84 V read 780 MHz after the pump and bias repairs, and
* 0.867 V 802 MHz. With the DTC core extracted refd comes later and the
* pump pulls lower: 0.867 V read 795.4 MHz, 0.872 V 799.2 and 0.875 V 801.4,
* but 0.873 V 823.2, since the 140 ns run is not settled and the window
* holds whatever pump pulses the start gives.
.ic v(vctrl)=0.872 v(xcore.xlpf.nzero)=0.872
.ic v(xcore.xring.a1p)={vdd} v(xcore.xring.a1n)=0

.option method=trap klu chgtol=1e-13

.control
set num_threads=1
tran 25p 140n 0 25p
meas tran idd avg i(vdd) from=60n to=140n
meas tran vsupply avg v(vdd) from=60n to=140n
meas tran tclk trig v(clk0) val=0.9 rise=50 targ v(clk0) val=0.9 rise=80
let total_mw = -idd * vsupply * 1e3
let clk_mhz = 30 / tclk / 1e6
echo "clk_mhz = $&clk_mhz"

* The row holds power at 800 MHz, so a run further than 0.5 % from it
* prints no power and fails the row.
if abs(clk_mhz - 800) le 4
  echo "total_mw = $&total_mw"
else
  echo "power: the ring ran at $&clk_mhz MHz, more than 0.5 % from 800 MHz"
end
.endc
.end
