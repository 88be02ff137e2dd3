# SAR logic constraints

# clock
set clk_period 166.667
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# comparator decision
# The comparator fires on the falling edge and resolves within 30 ns, and its
# SR latch holds the decision until the next falling edge.
set_input_delay -clock clk -clock_fall -max 30.0 [get_ports cmp_out]
set_input_delay -clock clk -clock_fall -min 0.0 [get_ports cmp_out]

# pin receivers
set_input_delay -clock clk -max 20.0 [get_ports {start rst_n}]
set_input_delay -clock clk -min 1.0 [get_ports {start rst_n}]

# DAC controls and code
# The DAC must settle between the rising edge and the comparator's falling
# edge, so we give these outputs 10 ns after the rising edge.
set dac_outputs [get_ports {trk pa[*] pb[*] na[*] nb[*] pu9 nu9 code[*]}]
set_output_delay -clock clk -max [expr {$clk_period - 10.0}] $dac_outputs
set_output_delay -clock clk -min 0.0 $dac_outputs

# end of conversion
# eoc leaves a falling-edge flip-flop half a cycle after the code loads, so it
# gets the same 10 ns after the falling edge.
set_output_delay -clock clk -clock_fall -max [expr {$clk_period - 10.0}] [get_ports eoc]
set_output_delay -clock clk -clock_fall -min 0.0 [get_ports eoc]

# comparator and pump strobes
# cmp and dbl follow ~clk while enabled, so they switch at both edges. We time
# them against the falling edge, which gives a change at the rising edge 10 ns
# and one at the falling edge 93 ns.
set strobes [get_ports {cmp dbl}]
set_output_delay -clock clk -clock_fall -max [expr {$clk_period / 2 - 10.0}] $strobes
set_output_delay -clock clk -clock_fall -min 0.0 $strobes

# reset release
# rst_n is the pin reset ANDed with both rail-good flags, so it is released
# with no relation to clk. While run is low every flip-flop but start_q and
# pump_off has its reset value at D, and those two only sample start, so a
# release near an edge can't upset a frame. We keep recovery and drop removal.
set_false_path -hold -from [get_ports rst_n]
