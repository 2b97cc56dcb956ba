# hilock logic constraints
current_design hilock_ctrl

# Clocks at the fastest word clock the lane can give (typical band at vmid, fast corner)
set byte_period 4.75
set word_period [expr {2 * $byte_period}]
set ref_period 6.4

create_clock -name byte_clk -period $byte_period [get_ports byte_clk]
create_clock -name ref_clk -period $ref_period [get_ports ref_clk]

# Generated clock on the divider that gearbox makes from byte_clk
create_generated_clock -name word_clk -source [get_ports byte_clk] -divide_by 2 [get_pins {gearbox.word_clk$_DFF_PN0_/Q}]

# Deserialiser output delays after the rising byte_clk edge at its pin
# Bench deser, ss_95C_1v71: tcq_ps = 191.4 (latest byte output). ff_n40C_1v89: tcq_min_ps = 67.8 (earliest).
set_input_delay -clock byte_clk -max 0.1914 [get_ports {byte_in[*]}]
set_input_delay -clock byte_clk -min 0.0678 [get_ports {byte_in[*]}]

# Bus from the training, which moves it on falling edges of word_clk
# The register block has half a word clock from that edge, and the master may take a fifth of it.
set bus_inputs [get_ports {bus_addr[*] bus_wdata[*] bus_write bus_read}]
set_input_delay -clock word_clk -clock_fall -max [expr {0.1 * $word_period}] $bus_inputs
set_input_delay -clock word_clk -clock_fall -min 0 $bus_inputs

# Outputs to the bus, the lane and the analog controls
# The word_clk port is the bus master's clock and has no data check of its own.
set word_outputs [get_ports {bus_rdata[*] word[*] band[*] rate th[*] preset ref_en data_en}]
set_output_delay -clock word_clk -max [expr {0.2 * $word_period}] $word_outputs
set_output_delay -clock word_clk -min 0 $word_outputs

# Reset is asserted at once and released through a synchroniser in each clock domain
set_false_path -from [get_ports rst_n]

# The signal detect is asynchronous and taken by a two-stage synchroniser on word_clk
set_false_path -from [get_ports sig_det]

# The word clock's reset synchroniser releases on byte_rst_n, a signal of the byte clock
# Its removal check against the divided clock is replaced by a bound of one byte clock, since a late release
# only delays the word domain by a word clock.
set word_reset_pins [get_pins {word_reset.*/RESET_B}]
set_max_delay -to $word_reset_pins -ignore_clock_latency $byte_period
set_false_path -hold -to $word_reset_pins

# The window flag is the only signal from ref_clk, taken by a three-stage synchroniser
# Its delay is still bounded to one word clock so that the flag's skew stays small.
set_max_delay -from [get_clocks ref_clk] -to [get_clocks word_clk] -ignore_clock_latency $word_period
set_false_path -hold -from [get_clocks ref_clk] -to [get_clocks word_clk]

# Ports and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.015 [all_outputs]

# 5 % on-chip variation on cells and nets
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05
