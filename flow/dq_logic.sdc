# dq_logic constraints, in ps and fF
current_design dq_logic

# clocks: clk_ser and clk_word come from one source, rx_clk from the WCK side
create_clock -name clk_ser  -period 500  [get_ports clk_ser]
create_clock -name clk_word -period 1000 [get_ports clk_word]
create_clock -name rx_clk   -period 500  [get_ports rx_clk]

# 5 % derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# rx_clk moves over the whole delay range against clk_ser, so it is unrelated to either word-side clock.
# The FIFO's storage and its start flag are held to one rx_clk period of data path instead of being
# false paths; -ignore_clock_latency is OpenSTA's form of -datapath_only.
set_clock_groups -asynchronous -group [get_clocks rx_clk] -group [get_clocks clk_word]
set_max_delay 500 -ignore_clock_latency -from [get_clocks rx_clk] -to [get_clocks clk_ser]
set_false_path -hold -from [get_clocks rx_clk] -to [get_clocks clk_ser]

# ports
set word_inputs [get_ports {tx_word* psel penable pwrite paddr* pwdata* dbi_data_in* dbi_dq_in* dbi_n_in}]
set_input_delay  200 -clock clk_word $word_inputs
set_input_delay  100 -clock rx_clk   [get_ports {rx_data* rx_lower*}]
set_output_delay 100 -clock clk_ser  [get_ports tx_data*]
set_output_delay 200 -clock clk_word [get_ports {rx_word* thr_code* dly_code* dfe_mode* zpd* zpu* ztt* slew* \
  zq_rpu* zq_rpu_half zq_rtt* zq_rpd* zq_rpd_half zq_zpu* zq_rsl* zq_sel* zq_swap zq_clk tx_en rx_en term_en wck_en ready failed prdata* pready pslverr dbi_dq_out* dbi_n_out dbi_data_out*}]

# zq_cmp comes from the ZQ cell's latch, which the logic clocks through zq_clk, and enters two
# synchroniser flops; it is timed as a word-clock input like the others
set_input_delay 200 -clock clk_word [get_ports zq_cmp]

# rst_n is released through a synchroniser in each domain
set_false_path -from [get_ports rst_n]

set_load 2 [all_outputs]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y $word_inputs
