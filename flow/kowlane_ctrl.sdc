# Kowlane control logic constraints
current_design kowlane_ctrl

# Clocks
# fb is the ring divided by 16, about 52 MHz in the fastest band at the fast corner. We time
# it at 18 ns to keep a margin over that.
set ref_period 32.0
set fb_period 18.0
create_clock -name ref_clk -period $ref_period [get_ports ref_clk]
create_clock -name fb -period $fb_period [get_ports fb]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Port budgets against the mean clock arrival at the registers
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival ref_clk]
set apb_inputs [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set async_inputs [get_ports {rst_n phase_ok}]
set_input_delay {*}$outside -max 10.0 $apb_inputs
set_input_delay {*}$outside -min 0.5 $apb_inputs
set_input_delay {*}$outside 0.0 $async_inputs
set_output_delay {*}$outside -max 4.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# rst_n and phase_ok are asynchronous and each lands on a two-flop synchroniser. We bound
# the wire to the first flop instead of timing it against ref_clk, and drop hold.
set_max_delay 5.0 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# The Gray counts and ref_lost cross between ref_clk and fb through two-flop synchronisers.
# A 5 ns bound, well inside one fb period, keeps the Gray bits from arriving a cycle apart.
# The same bound covers ref_lost from the fb domain straight to cp_en and locked.
set_max_delay 5.0 -ignore_clock_latency -from [get_clocks fb] -to [get_clocks ref_clk]
set_max_delay 5.0 -ignore_clock_latency -from [get_clocks ref_clk] -to [get_clocks fb]
set_false_path -hold -from [get_clocks fb] -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks ref_clk] -to [get_clocks fb]
