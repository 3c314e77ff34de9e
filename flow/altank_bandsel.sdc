current_design altank_bandsel

# clocks
create_clock -name clk_ref -period 31.25 [get_ports clk_ref]
create_clock -name fdiv -period 5.556 [get_ports fdiv]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# clock crossings
# fdiv and clk_ref are unrelated, so only the first flops of the two enable
# synchronizers (window into fdiv, the returned enable into clk_ref) are left
# untimed. The count stops on the fdiv edge where the window enable falls in
# that domain. counting falls one fdiv edge later, passes return_meta and
# returned, CLOSE sees it, and CAPTURE reads the count 3 clk_ref cycles after
# return_meta at the least. That budget is the count bus's maximum delay with
# the clock trees left out, and its hold check is dropped because the count
# stays put for cycles after it is read.
proc crossing_objects {kind pattern} {
  set found [get_$kind $pattern]
  if {[llength $found] == 0} {
    error "altank_bandsel.sdc: no $kind match $pattern"
  }
  return $found
}

set settle_cycles 3
set first_flops [concat [crossing_objects pins window_meta*/D] [crossing_objects pins return_meta*/D]]
set count_flops [crossing_objects cells {count[*]*}]
set_false_path -to $first_flops
set_max_delay -ignore_clock_latency -from $count_flops -to [get_clocks clk_ref] \
  [expr {$settle_cycles * 31.25}]
set_false_path -hold -from $count_flops -to [get_clocks clk_ref]

# ports
set inputs [get_ports {rst_n start target[*] vtune_ack}]
set outputs [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports {clk_ref fdiv}]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X $inputs
set_load 0.01 $outputs

# The radio's logic on clk_ref launches the inputs and captures the outputs.
# A quarter of the period is left to it on each side, both delays count from
# clk_ref at its port, and 1 ns covers its clock-to-output on the inputs and
# its hold with a skew between the two trees on the outputs.
set_input_delay -clock clk_ref -max 8.0 $inputs
set_input_delay -clock clk_ref -min 1.0 $inputs
set_output_delay -clock clk_ref -max 8.0 $outputs
set_output_delay -clock clk_ref -min -1.0 $outputs

# asynchronous inputs
# rst_n only clears the two reset synchronizers, and start and vtune_ack only
# feed the first flop of their own synchronizers.
set_false_path -from [get_ports {rst_n start vtune_ack}]

# derate of every delay, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05
