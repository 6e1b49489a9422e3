current_design nevka_logic
source /opt/signoff/sdc.tcl

# 200 MS/s
create_clock -name clk -period 5.0 [get_ports clk]

set decisions [get_ports {decision[*]}]
set tester [get_ports {rst_n tm cal_start scan_en scan_in}]
set trim [get_ports {trim[*]}]

# drive and load
set_input_transition 0.1 [get_ports clk]
set_input_transition 0.2 [concat $decisions $tester]
# trim lines cross the comparator array to the banks
set_load 0.05 $trim
# scan_out and cal_done leave the macro for the pad ring
set_load 0.02 [get_ports {scan_out cal_done}]
# the reset and the shift enable reach every register, so their trees are split for the router
set_max_fanout 16 [current_design]

# 5% on every cell and net delay
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# the comparators' clock driver starts at the same CLK edge as this tree, so decisions are timed from the port.
# a decision settles 2.5 ns after the edge: the clock driver's 0.4 ns and the 2.0 ns decision limit, rounded up.
# it can change once evaluation starts, after the clock driver, and the edge itself is taken as the earliest change
set_input_delay -clock clk -max 2.5 $decisions
set_input_delay -clock clk -min 0.0 $decisions

# the tester's budgets count from the registers' mean clock arrival
set outside [at_mean_arrival clk]

# the tester moves its inputs 1.0 ns after the edge. RST_N has no synchroniser in the logic, so its release
# must come the same way, and recovery and removal are timed with that budget
set_input_delay {*}$outside 1.0 $tester

# the banks and the tester take the outputs 1.0 ns before the next edge and ask for no hold time
set_output_delay {*}$outside -max 1.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
