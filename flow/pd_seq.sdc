# ----------------------------------------------------------------------------
# pd_seq.sdc   Clock, ports and derate of pd_seq
# ----------------------------------------------------------------------------
current_design pd_seq

# ---- clock -----------------------------------------------------------------------------------
set period 40.0
create_clock -name clk -period $period [get_ports CLK]
set_clock_uncertainty 0.25 [get_clocks clk]

# ---- inputs ----------------------------------------------------------------------------------
# PD and RST_N leave registers of the chip's logic on the same 25 MHz clock. Half the cycle is
# given to that logic and its wiring to the macro (20 ns late), and the early edge is a bare
# register's clock-to-output with no logic after it (0.3 ns).
set_input_delay -max 20.0 -clock clk [get_ports {PD RST_N}]
set_input_delay -min  0.3 -clock clk [get_ports {PD RST_N}]
set_driving_cell -lib_cell sky130_fd_sc_hd__dfrtp_1 -pin Q [get_ports {PD RST_N}]

# ---- outputs ---------------------------------------------------------------------------------
# RDY_I qualifies CE at the next edge, and HDR_B and ISO must settle within the cycle, so each
# output is given half the cycle after the edge.
set_output_delay -max 20.0 -clock clk [all_outputs]
set_output_delay -min  0.0 -clock clk [all_outputs]
# Each output drives one buffer of the macro (buf_4 or buf_8) and its wire, well under 20 fF.
set_load 0.02 [all_outputs]

# ---- derate ----------------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05
