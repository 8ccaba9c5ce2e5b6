current_design cal_sequencer

# The ring's fastest period is 24 ns (fast silicon at 1.32 V). Its high phase, two rises and one fall of a
# stage, is half to two thirds of the period because a stage rises through its resistor more slowly than
# it falls, so at 24 ns it is at least 12 ns high and 8 ns low. This clock is shorter in every phase (16 ns,
# 10 ns high, 6 ns low) to leave margin for the ring's mismatch and for its buffer.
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

# The release of cal_rst_n meets the state, count and charge_en registers while the synchroniser still
# holds zero, so their inputs equal their reset values and only the synchroniser's first stage can go
# metastable.
set_false_path -from [get_ports cal_rst_n]
