regcpa hold: held bias with the carrier off, then a second calibration
.include ../spice/regcpa.spice

vsupply vdd 0 pwl(0 0 0.1u {vdd})
vsupplypa vddpa 0 pwl(0 0 0.1u {vdd})

vbandgap bandgap 0 pwl(0 0 0.1u 0.6)
rbandgap bandgap vbg 1k

* first calibration at 1 us; the second clears the held charge through the reset path
vreset reset 0 pwl(0 0 1u 0 1.001u {vdd} 28.5u {vdd} 28.501u 0 30u 0 30.001u {vdd})
rreset reset cal_rst_n 1k

* transmit enable with the supplies; the release waits for the drivers' wake
vtxen txen 0 pwl(0 0 0.1u {vdd})
rtxen txen tx_en 1k

* carrier off, inputs terminated
rcarrierp rfinp 0 50
rcarriern rfinn 0 50

xdut vdd vddpa 0 rfinp rfinn vbg cal_rst_n tx_en cal_done ant regcpa
rantenna ant 0 50
cdone cal_done 0 100f

.save v(vdd) v(cal_done) v(xdut.vhold)

.control
tran 1n 33.5u 0 2n
meas tran vhold_first find v(xdut.vhold) at=8.4u
meas tran vhold_second find v(xdut.vhold) at=33u
wrdata hold.dat v(xdut.vhold) v(cal_done) v(vdd)
.endc
.end
