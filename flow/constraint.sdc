# ==========================================================================
# constraint.sdc   tcam_cal at 200 MHz, read by the flow and by flow/sta.tcl
# ==========================================================================
# Port budgets count from the mean clock arrival at the registers (signoff help timing):
# before the tree that is '-clock clk', after it (::clock_tree_built set) a -reference_pin.

set clk_period 5.0

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5% derate, early and late, on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# cmp_n: the sense latches decide in the high phase (TB: 1.25 ns after the edge), so 2.0 ns late
# covers them; 0.1 ns early keeps the hold check honest.
set data_inputs [get_ports {cmp_n[*]}]
set_input_delay {*}$outside -max 2.0 $data_inputs
set_input_delay {*}$outside -min 0.1 $data_inputs

# trim, cal and cal_done feed the analog trim sources and the array control
set_output_delay {*}$outside -max 2.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# rst_n is asynchronous: its assertion clears the two-stage synchroniser at any time and its
# release is resynchronised there, so it keeps only a bound on its delay to those registers
# and no removal (hold) check.
set_input_delay {*}$outside 0.0 [get_ports rst_n]
set_max_delay $clk_period -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
