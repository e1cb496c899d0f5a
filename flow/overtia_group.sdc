set word_period 1000
set fast_period 500
set lanes 16

# clocks
create_clock -name clk_word -period $word_period [get_ports clk_i]

# clk_word and clk_2g divide the bench 8 GHz by 8 and by 4, so their rising edges coincide and the gearbox's
# paths between them are timed as synchronous
create_clock -name clk_2g -period $fast_period [get_ports clk_2g_i]

for {set lane 0} {$lane < $lanes} {incr lane} {
  create_clock -name rx_word_clk_$lane -period $word_period [get_ports "rx_word_clk_i\[$lane\]"]
}

set_clock_uncertainty -setup 20 [all_clocks]
set_clock_uncertainty -hold 10 [all_clocks]

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
set word_inputs [get_ports {rst_ni reg_we_i reg_re_i reg_addr_i* reg_wdata_i* tx_data_i* clock_static_i}]
set word_outputs [get_ports {reg_rdata_o* tx_ready_o rx_data_o* rx_valid_o stby_o hold_o rx_reset_no code_even_o*
                             code_odd_o* code_clock_o* deskew_o* deskew_lines_o*}]
set fast_outputs [get_ports {tx_bits_o* clock_run_o tx_mid_o tx_oe_o clock_mid_o clock_oe_o}]

set_load 2 [all_outputs]
set_driving_cell -lib_cell [get_name [lindex [get_lib_cells */BUFx2_ASAP7_75t_*] 0]] -pin Y [all_inputs]

# The logic around the group runs on the same clk_word and clk_2g trees, so its port budgets count from the mean
# clock arrival at the registers once the tree is built. Each lane's receive word is launched beside its
# rx_word_clk_i pin, so it counts from that pin.
source $::env(OVERTIA_SIGNOFF_SDC)
set word_clock [at_mean_arrival clk_word]
set fast_clock [at_mean_arrival clk_2g]

set_input_delay -max 200 {*}$word_clock $word_inputs
set_input_delay -min 50 {*}$word_clock $word_inputs
set_output_delay -max 200 {*}$word_clock $word_outputs
set_output_delay -min 0 {*}$word_clock $word_outputs
set_output_delay -max 100 {*}$fast_clock $fast_outputs
set_output_delay -min 0 {*}$fast_clock $fast_outputs

for {set lane 0} {$lane < $lanes} {incr lane} {
  set words {}
  for {set bit 0} {$bit < 16} {incr bit} {
    lappend words [get_ports [format "rx_word_i\[%d\]" [expr {16 * $lane + $bit}]]]
  }
  set_input_delay -max 200 -clock rx_word_clk_$lane $words
  set_input_delay -min 50 -clock rx_word_clk_$lane $words
}

# crossings
# Each lane's word register and FIFO run on rx_word_clk, mesochronous to clk_word. Into clk_word only the Gray
# write pointer crosses, into its synchroniser, and the FIFO entries, which are read one to two word clocks after
# they are written. Out of clk_word only rst_ni crosses, into the lane's reset synchroniser. These paths are bounded
# at 800 ps without clock latency and carry no hold check.
for {set lane 0} {$lane < $lanes} {incr lane} {
  set_max_delay 800 -ignore_clock_latency -from [get_clocks rx_word_clk_$lane] -to [get_clocks clk_word]
  set_false_path -hold -from [get_clocks rx_word_clk_$lane] -to [get_clocks clk_word]
  set_max_delay 800 -ignore_clock_latency -from [get_clocks clk_word] -to [get_clocks rx_word_clk_$lane]
  set_false_path -hold -from [get_clocks clk_word] -to [get_clocks rx_word_clk_$lane]
}
