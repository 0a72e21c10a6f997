current_design hs_sequencer

# CLOCK
# 2 MS/s, the fastest rate run: 300 ns in phase 1 (clk high) and 200 ns in phase 2, the
# half period that the falling-edge stage hands to the rising one.
set period 500
create_clock -name clk -period $period -waveform {0 300} [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# PORTS
# pd is asynchronous but is timed here against clk as well, so that the reset's recovery and
# removal and the clock gates' enable checks have a bound.
set inputs [get_ports {pd count[*]}]
set outputs [get_ports {phase_req ready}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {clk pd count[*]}]
set_input_delay -clock clk -max [expr {0.1 * $period}] $inputs
set_input_delay -clock clk -min 0 $inputs
# count is static while pd is low, so it has no hold check to meet.
set_false_path -hold -from [get_ports {count[*]}]
set_output_delay -clock clk -max [expr {0.1 * $period}] $outputs
set_output_delay -clock clk -min 0 $outputs
set_load 0.01 $outputs

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
