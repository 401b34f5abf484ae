current_design ilcm_logic

# clocks
create_clock -name ref_clk -period 10 [get_ports ref_clk]
create_clock -name div_out -period 7 [get_ports div_out]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set bus_inputs [get_ports {addr[*] wdata[*] we}]
set control_outputs [get_ports {en band[*] strength[*] inj_en ratio[*] ipd_code[*] pd_en preset clk_en lock}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.02 [all_outputs]

# register port and controls on ref_clk
set_input_delay -clock ref_clk -max 2.0 $bus_inputs
set_input_delay -clock ref_clk -min 0.0 $bus_inputs
set_output_delay -clock ref_clk -max 2.0 [get_ports {rdata[*]}]
set_output_delay -clock ref_clk -min 0.0 [get_ports {rdata[*]}]
set_output_delay -clock ref_clk -max 2.0 $control_outputs
set_output_delay -clock ref_clk -min 0.0 $control_outputs

# div_sync leaves on the falling ref_clk edge and must be settled at the divider before the next
# rising-edge pulse, so it gets 4 ns from the falling edge and the wire and the divider's restart keep 1 ns
set_output_delay -clock ref_clk -max 1.0 [get_ports div_sync]
set_output_delay -clock ref_clk -min 0.0 [get_ports div_sync]

# Gray count from div_out into the two-flop synchroniser. The bits must land within one div_out
# period of each other, so the crossing is bounded rather than cut.
set gray_first [get_pins -of_objects [get_cells {frequency_counter.synchroniser.first*}] -filter "direction == input && name == D"]
set_max_delay 7.0 -ignore_clock_latency -from [get_clocks div_out] -to $gray_first
set_false_path -hold -from [get_clocks div_out] -to $gray_first

# the watchdog's reference flag into its synchroniser, a single bit, bounded like the Gray count
set reference_first [get_pins -of_objects [get_cells {watchdog.synchroniser.first*}] -filter "direction == input && name == D"]
set_max_delay 7.0 -ignore_clock_latency -from [get_clocks ref_clk] -to $reference_first
set_false_path -hold -from [get_clocks ref_clk] -to $reference_first

# the div_out domain sets the reference flag without ref_clk; the flag is only read back through
# the synchroniser, so the set is bounded rather than timed against ref_clk
set idle_flag [get_cells {watchdog.reference_idle*}]
set_max_delay 7.0 -ignore_clock_latency -from [get_cells {watchdog.idle_set_n*}] -to $idle_flag
set_false_path -hold -from [get_cells {watchdog.idle_set_n*}] -to $idle_flag

# the watchdog sets hold_pipe without ref_clk; its release is resynchronised by the pipe itself
set hold_pipe [get_cells {watchdog.hold_pipe*}]
set_max_delay 7.0 -ignore_clock_latency -from [get_cells {watchdog.reference_lost*}] -to $hold_pipe
set_false_path -hold -from [get_cells {watchdog.reference_lost*}] -to $hold_pipe

# div_out and slip are sampled on ref_clk for lock detection. div_out's edge sits a quarter
# reference period from the sampling edge in lock, so its wire to the sampler is kept short.
set sample_first [get_pins -of_objects [get_cells {sample_synchroniser.first*}] -filter "direction == input && name == D"]
set_max_delay 1.0 -ignore_clock_latency -from [get_ports {div_out slip}] -to $sample_first
set_false_path -hold -from [get_ports {div_out slip}] -to $sample_first

# rst_n is asynchronous and reaches only the two reset synchronisers
set reset_synchronisers [get_cells {ref_reset.* div_reset.*}]
set_max_delay 5.0 -from [get_ports rst_n] -to $reset_synchronisers
set_false_path -hold -from [get_ports rst_n] -to $reset_synchronisers
