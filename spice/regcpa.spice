* regcpa: 403.5 MHz class-C PA with open-loop ring-oscillator bias calibration
.include ../build/xschem/pa_core.spice
.include ../build/xschem/pa_core_hi.spice
.include ../build/xschem/ring_osc.spice
.include ../build/xschem/noc_gen.spice
.include ../build/xschem/integrator.spice
.include ../build/xschem/vi_conv.spice
.include pa_network.spice
.include pa_network_hi.spice
.include cal_sequencer.spice
.include sg13g2_stdcell.spice

.subckt regcpa vdd vddpa vss rfinp rfinn vbg cal_rst_n tx_en range_hi cal_done ant

* output stages and networks, one range driving ant while the other's taps are shorted
xcore rfinp rfinn vhold drainp drainn tapp tapn tx_en range_hi vdd vss pa_core
xnetwork drainp drainn tapp tapn ant vddpa vss pa_network
xcore_hi rfinp rfinn vhold drainp_hi drainn_hi tapp_hi tapn_hi tx_en range_hi vdd vss pa_core_hi
xnetwork_hi drainp_hi drainn_hi tapp_hi tapn_hi ant vddpa vss pa_network_hi

* calibration
xring ring_en clk vddpa vss ring_osc
xnoc clk charge_en phi1 phi1b phi2 phi2b vdd vss noc_gen
xref vbg vi_en iref amp amp vdd vss vddpa vi_conv
xint iref phi1 phi1b phi2 phi2b int_rst hold vhold vdd vss integrator
xseq clk cal_rst_n tx_en ring_en vi_en int_rst charge_en hold cal_done vdd vss cal_sequencer

* estimated wire loads between the leaves
* the drain and tap loads stand for the wiring out to the network, so they stay once pa_core is drawn
xcwire_drainp drainp vss cparasitic c=30f
xcwire_drainn drainn vss cparasitic c=30f
xcwire_tapp tapp vss cparasitic c=30f
xcwire_tapn tapn vss cparasitic c=30f
xcwire_drainp_hi drainp_hi vss cparasitic c=60f
xcwire_drainn_hi drainn_hi vss cparasitic c=60f
xcwire_tapp_hi tapp_hi vss cparasitic c=60f
xcwire_tapn_hi tapn_hi vss cparasitic c=60f
xcwire_vhold vhold vss cparasitic c=30f
xcwire_iref iref vss cparasitic c=10f
xcwire_clk clk vss cparasitic c=10f
xcwire_phi1 phi1 vss cparasitic c=10f
xcwire_phi1b phi1b vss cparasitic c=10f
xcwire_phi2 phi2 vss cparasitic c=10f
xcwire_phi2b phi2b vss cparasitic c=10f
xcwire_ring_en ring_en vss cparasitic c=5f
xcwire_vi_en vi_en vss cparasitic c=5f
xcwire_int_rst int_rst vss cparasitic c=5f
xcwire_charge_en charge_en vss cparasitic c=5f
xcwire_hold hold vss cparasitic c=5f
xcwire_amp amp vss cparasitic c=5f
.ends regcpa
