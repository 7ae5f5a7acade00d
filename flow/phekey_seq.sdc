# ------------------------------------------------------------------ #
# phekey_seq.sdc  Clocks and ports of the read sequencer              #
# ------------------------------------------------------------------ #

current_design phekey_seq

# ---------------------------------------------------------------- clocks
set settle_period 10000.0
set read_period   20.0
set start_period  20.0

create_clock -name clk_settle -period $settle_period [get_ports CLK_SETTLE]
create_clock -name clk_read   -period $read_period   [get_ports CLK_READ]
create_clock -name clk_start  -period $start_period  [get_ports START]

# The three domains meet only through the two-flop synchronizers and
# through the window count, which is static once START has been taken.
set_clock_groups -asynchronous -group clk_settle -group clk_read -group clk_start
set_clock_uncertainty -setup 0.25 [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

# ---------------------------------------------------------------- derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---------------------------------------------------------------- inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]

# Q resolves within 8 ns of the rising edge and holds until the next
# row is sensed, at least 4 ns after a later rising edge
set_input_delay -clock clk_read  -max 8.0 [get_ports {Q[*]}]
set_input_delay -clock clk_read  -min 4.0 [get_ports {Q[*]}]
set_input_delay -clock clk_start -max 4.0 [get_ports {SETTLE_COUNT[*] SETTLE_SCALE[*]}]
set_input_delay -clock clk_start -min 0.0 [get_ports {SETTLE_COUNT[*] SETTLE_SCALE[*]}]

# RST_N is asynchronous and released through a synchronizer in each domain
set_false_path -from [get_ports RST_N]

# ---------------------------------------------------------------- outputs
set_load 0.02 [all_outputs]

set read_outputs [get_ports {SDO SDO_VALID DONE EN_READ ROW[*] ROWPWR[*] ROWREF ROWPWRREF READ}]
set_output_delay -clock clk_read -max 4.0 $read_outputs
set_output_delay -clock clk_read -min 0.0 $read_outputs

set settle_outputs [get_ports {READY EN_ARRAY}]
set_output_delay -clock clk_settle -max 2000.0 $settle_outputs
set_output_delay -clock clk_settle -min 0.0    $settle_outputs
