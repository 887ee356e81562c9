# CLOCK
create_clock -name clk -period 500 [get_ports clk]
set period [get_property [get_clocks clk] period]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATES
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# DRIVERS AND LOADS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# PORT DELAYS
# Port delays count from the mean clock arrival at the registers once the tree is built.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# The comparator's latch changes after the rise of CLK, and the decision is sampled at the
# fall. It is allowed 40 % of the period, which leaves 50 ns of p1 to the logic.
set_input_delay {*}$outside -max [expr {0.4 * $period}] [get_ports bit_in]
set_input_delay {*}$outside -min 0 [get_ports bit_in]

# The hub launches start, offset and gain at the rise of CLK, and offset and gain stay put
# during a conversion.
set hub_inputs [get_ports {start offset[*] gain[*]}]
set_input_delay {*}$outside -max [expr {0.2 * $period}] $hub_inputs
set_input_delay {*}$outside -min 0 $hub_inputs

# The hub captures at the rise of CLK. The clock generator holds mod_rst in a latch that is
# transparent while CLK is low, so it must settle before the rise as well.
set hub_outputs [get_ports {result[*] done busy advance}]
set_output_delay {*}$outside -max [expr {0.2 * $period}] $hub_outputs
set_output_delay {*}$outside -min 0 $hub_outputs
set_output_delay {*}$outside -max [expr {0.2 * $period}] [get_ports mod_rst]
set_output_delay {*}$outside -min 0 [get_ports mod_rst]

# RESET
# rst_n may be released at any time. It reaches only the two release stages, whose second stage
# releases every other flip-flop just after a CLK fall, so those paths are timed as usual.
set_false_path -from [get_ports rst_n]
