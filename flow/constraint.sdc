# SAR logic constraints

source /opt/signoff/sdc.tcl

set period 625.0
set half_period [expr {$period / 2}]

# Create the conversion clock
create_clock -name clk -period $period [get_ports clk]

# comp_clk leaves comp_clock_gate, which runs on the inverted clock, so it rises on the falling edge
# of clk. The port carries only this clock and has no output delay, so check_setup lists it as an
# unconstrained endpoint.
create_generated_clock -name comp_clk -source [get_ports clk] -edges {2 3 4} [get_ports comp_clk]

# Propagate the clocks once the tree is built
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# Derate cells and nets by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive the inputs from a buffer and load the outputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# Count port delays from the mean clock arrival at the registers once the tree is built
set outside [at_mean_arrival clk]

# Take power-down from the bench, at latest half a clock after the rising edge
set_input_delay {*}$outside -max $half_period [get_ports pd]
set_input_delay {*}$outside -min 0 [get_ports pd]

# Take the comparator's decision at most 20 ns after comp_clk rises
set_input_delay -clock comp_clk -max 20 [get_ports comp_p]
set_input_delay -clock comp_clk -min 0 [get_ports comp_p]

# Leave the DAC and the sampler 250 ns to settle before the comparator evaluates on the falling edge
set dac_ports [get_ports {dac_p[*] dac_n[*] sample}]
set_output_delay {*}$outside -clock_fall -max 250 $dac_ports
set_output_delay {*}$outside -clock_fall -min 0 $dac_ports

# Give the result half a clock outside, read on the next rising edge
set result_ports [get_ports {data[*] valid}]
set_output_delay {*}$outside -max $half_period $result_ports
set_output_delay {*}$outside -min 0 $result_ports

# rst_n is asynchronous, so its release is bounded in delay and not timed for hold. Only parked
# changes on the first edge after reset, so a release that misses that edge costs one clock.
set_input_delay 0 -clock clk [get_ports rst_n]
set_max_delay -ignore_clock_latency -from [get_ports rst_n] 10
set_false_path -hold -from [get_ports rst_n]
