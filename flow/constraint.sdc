current_design sequencer

set period 62.5
create_clock -name pclk -period $period [get_ports pclk]

# jitter of the display controller's pclk
set_clock_uncertainty -setup 0.25 [get_clocks pclk]
set_clock_uncertainty -hold 0.05 [get_clocks pclk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]

# each output drives one shifter input (a 4/0.5 thick-oxide gate and a source) and its wire
set_load 0.02 [all_outputs]

# code and vbp are launched by the controller's pclk and held past the hsync rise, which is
# taken two or three counts later; half a period covers its clock-to-output and the wire
set_input_delay -max [expr {0.5 * $period}] -clock pclk [get_ports {code[*] vbp[*]}]
set_input_delay -min 0 -clock pclk [get_ports {code[*] vbp[*]}]

# mode and colour come from the same controller on its pclk and hold for a whole sub-frame. colour
# is taken with the vsync rise and mode at the deferred transfer start, so they get the code's budget.
set_input_delay -max [expr {0.5 * $period}] -clock pclk [get_ports {mode colour[*]}]
set_input_delay -min 0 -clock pclk [get_ports {mode colour[*]}]

# light_delay is a static setting, and the light waits whole lines for its count, so it gets no
# pclk budget
set_false_path -from [get_ports {light_delay[*]}]

# hsync and vsync enter synchronisers and rst_n clears or sets every register, all three
# asynchronously, so they get a bound in place of a pclk budget. A late release of rst_n
# costs at most one count, because only fb_rep and the first synchroniser stages leave
# their reset value at the first edge.
set_max_delay 10 -ignore_clock_latency -from [get_ports {hsync vsync rst_n}]
set_false_path -hold -from [get_ports {hsync vsync rst_n}]

# the channel benches take every phase 12 ns after its pclk edge (the d_cosim delay), so
# the outputs must settle by then; no register downstream samples them
set_output_delay -max [expr {$period - 12}] -clock pclk [all_outputs]
set_output_delay -min 0 -clock pclk [all_outputs]
