# sar_cal at the 1 MHz bench clock
current_design sar_cal

set clk_period 1000.0

# bench clock with 1 ns edges through 50 ohm
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# drivers and loads
set_input_transition 1.0 [get_ports {clk en}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [get_ports q]
set_load 0.02 [all_outputs]

# The comparator is clocked from the CLK pin itself, so its budgets count from the pin's edge and not
# from the tree. It decides after CLK falls and Q comes through one buf_1, so Q never moves before
# half a period, and we allow 100 ns for a slow decision near zero overdrive.
set_input_delay -clock clk -max [expr {$clk_period / 2 + 100.0}] [get_ports q]
set_input_delay -clock clk -min [expr {$clk_period / 2}] [get_ports q]

# The outputs get 20 ns after the rising edge. The real limit is about 300 ns, what the amplifier's
# 200 ns of settling leaves before the comparator decides at the falling edge, and the tighter budget
# keeps the DAC's switching well clear of the decision at no cost. The minimum of 0 keeps CMP_EN from
# moving before CLK has risen at the comparator's clock gate.
set_output_delay -clock clk -max [expr {$clk_period - 20.0}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# EN is asynchronous and resets every flop. Its release is retimed by the two-flop synchroniser, so
# recovery and removal against CLK are not timed, but the reset tree is still bounded to 10 ns. The
# input delay only marks the port as constrained, and the max delay replaces its recovery check.
set_input_delay -clock clk 0.0 [get_ports en]
set_max_delay 10.0 -from [get_ports en] -ignore_clock_latency
set_false_path -hold -from [get_ports en]

# on-chip variation
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05
