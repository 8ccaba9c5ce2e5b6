* cal_sequencer: the RTL co-simulated in Icarus through d_cosim, behind kit standard cells
.subckt cal_sequencer clk cal_rst_n tx_en ring_en vi_en int_rst charge_en hold cal_done vdd vss

* input cells load the ring, the reset pin and the enable as the gates would
xinclk clk_buf clk vdd vss sg13g2_buf_1
xinrst rst_buf cal_rst_n vdd vss sg13g2_buf_1
xinen en_buf tx_en vdd vss sg13g2_buf_1

.model seq_in adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1p fall_delay=1p)
.model seq_out dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=30p t_fall=30p)
.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cal_sequencer.vvp"]

aseqin [clk_buf rst_buf en_buf] [clk_d rst_d en_d] seq_in
aseq [clk_d rst_d en_d] [ring_en_d vi_en_d int_rst_d charge_en_d hold_d cal_done_d] seq_rtl
aseqout [ring_en_d vi_en_d int_rst_d charge_en_d hold_d cal_done_d] [ring_en_a vi_en_a int_rst_a charge_en_a hold_a cal_done_a] seq_out

* output drivers give the blocks real edges and source impedance
xoutring ring_en ring_en_a vdd vss sg13g2_buf_2
xoutvi vi_en vi_en_a vdd vss sg13g2_buf_2
xoutrst int_rst int_rst_a vdd vss sg13g2_buf_2
xoutcharge charge_en charge_en_a vdd vss sg13g2_buf_2
xouthold hold hold_a vdd vss sg13g2_buf_2
xoutdone cal_done cal_done_a vdd vss sg13g2_buf_2
.ends cal_sequencer
