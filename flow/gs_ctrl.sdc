# ============================================================================
# gs_ctrl.sdc          Constraints of the control logic at 50 MHz
# ============================================================================

current_design gs_ctrl

# ----------------------------------------------------------------------------
# Clocks
# ----------------------------------------------------------------------------
# fb is timed at 250 MHz, above the ring's fastest band at ff_cold
# (1949 MHz) divided by the least ratio of 8.

create_clock -name ref_clk -period 20.0 [get_ports ref_clk]
create_clock -name fb      -period 4.0  [get_ports fb]

set_clock_uncertainty -setup 0.20 [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

# derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Drive and load
# ----------------------------------------------------------------------------

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------
# The bus comes from the host's registers on ref_clk through its decoding,
# and the reset's release straight from the host's synchroniser. The sign
# leaves the sampling flop at refd, which trails the rising edge by the DTC's
# delay: about 2.9 ns at least (code 0, ff_cold) and 8.0 ns at most (code
# 255, trim 0, ss_hot), each with the flop's own 0.5 ns or so, rounded
# outward.

set bus_inputs [get_ports {psel penable pwrite paddr[*] pwdata[*]}]

set_input_delay -clock ref_clk -max 6.0 $bus_inputs
set_input_delay -clock ref_clk -min 0.5 $bus_inputs

set_input_delay -clock ref_clk -max 2.0 [get_ports rst_n]
set_input_delay -clock ref_clk -min 0.5 [get_ports rst_n]

set_input_delay -clock ref_clk -max 9.0 [get_ports sign]
set_input_delay -clock ref_clk -min 1.0 [get_ports sign]

# ----------------------------------------------------------------------------
# Outputs to the analog blocks
# ----------------------------------------------------------------------------
# code and ratio leave falling-edge flops and must settle 5 ns before the
# rising edge, the DTC's preset time. They must also hold until the DTC's
# longest ramp (9 ns, as for sign) has ended after the rising edge before, so
# their hold requirement is a negative minimum delay of 9 ns.

set edge_outputs [get_ports {code[*] ratio[*]}]

set_output_delay -clock ref_clk -max 5.0  $edge_outputs
set_output_delay -clock ref_clk -min -9.0 $edge_outputs

set analog_outputs [get_ports {band[*] cpcode[*] trim[*] bbtrim[*] en preset bypass}]

set_output_delay -clock ref_clk -max 5.0 $analog_outputs
set_output_delay -clock ref_clk -min 0.0 $analog_outputs

# ----------------------------------------------------------------------------
# Outputs to the host
# ----------------------------------------------------------------------------

set host_outputs [get_ports {prdata[*] pready pslverr ready locked band_fail cal_fail}]

set_output_delay -clock ref_clk -max 6.0 $host_outputs
set_output_delay -clock ref_clk -min 0.0 $host_outputs

# ----------------------------------------------------------------------------
# Crossings into and out of the fb domain
# ----------------------------------------------------------------------------
# The Gray count is sampled by a two-flop synchroniser on the falling edge of
# ref_clk. Its bits must arrive within one fb period of each other, so the
# path is bounded by that period and has no hold check.
set_max_delay 4.0 -ignore_clock_latency -from [get_clocks fb] -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks fb] -to [get_clocks ref_clk]

# The reset's release reaches the fb counter at no set fb edge. A count lost
# there is harmless, since the lock detector's first window takes a count and
# judges nothing, so the release is bounded by one fb period and has no
# removal check.
set_max_delay 4.0 -from [get_ports rst_n] -to [get_clocks fb]
set_false_path -hold -from [get_ports rst_n] -to [get_clocks fb]
