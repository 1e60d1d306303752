# 500 MHz, with D at mid-cycle as in paper_stream.v
create_clock -name clk -period 2.0 [get_ports clk]
set_propagated_clock [all_clocks]
set_input_delay 1.0 -clock clk [get_ports d]
set_input_transition 0.0186 [get_ports {clk d}]
set_load 0.003 [get_nets clk_buffered]
set_load 0.020 [get_ports {q_tg q_rp}]
