current_design cal_sequencer

# The ring's shortest period is 45 ns (fast silicon, bcs passives, 1.32 V, -20 C). A 16 ns clock, high for
# 10 ns and low for 6 ns, keeps both phases shorter than the ring's for any high share of even a 24 ns
# period from 42 % to 75 %, which takes in the ring's duty cycle with room for its mismatch and its buffer.
create_clock -name clk -period 16 -waveform {0 10} [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]

# on-chip variation at both corners
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# input buffers of the co-simulation wrapper; outputs drive a buf_2 each
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.005 [all_outputs]

# Outputs are captured at the port by the next rising edge, because charge_en must settle while clk is
# still low and the others within a period.
set_output_delay 0 -clock clk [all_outputs]

# The release of cal_rst_n or tx_en meets the state, count and charge_en registers while the synchroniser
# still holds zero, so their inputs equal their reset values and only the synchroniser's first stage can go
# metastable. tx_en also gates ring_en and vi_en, whose consumers are asynchronous to clk.
set_false_path -from [get_ports {cal_rst_n tx_en}]
