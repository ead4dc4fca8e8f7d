# Sequencer constraints

current_design sequencer

# Clock at 100 kHz, in ns
set clk_period 10000
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Drive and load at the ports
set inputs [get_ports {rst_n en ready_p ready_n asleep}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_load 0.010 [all_outputs]

# Derate every cell and net by 5 %, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Budget 30 % of the period outside the block on every port. EN, RST_N and the
# floor loops' flags are asynchronous and pass through synchronisers, and the
# outputs feed level shifters into the analog core, so the budgets only bound
# the wiring on either side.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set io_budget [expr {0.3 * $clk_period}]
set_input_delay {*}$outside -max $io_budget $inputs
set_input_delay {*}$outside -min 0 $inputs
set_output_delay {*}$outside -max $io_budget [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]
