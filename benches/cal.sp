regcpa cal: calibration from power-up with the carrier off, held bias at the carrier start
.include ../spice/regcpa.spice

vsupply vdd 0 pwl(0 0 0.1u {vdd})
vsupplypa vddpa 0 pwl(0 0 0.1u {vdd})

vbandgap bandgap 0 pwl(0 0 0.1u 0.6)
rbandgap bandgap vbg 1k

vreset reset 0 pwl(0 0 1u 0 1.001u {vdd})
rreset reset cal_rst_n 1k

* transmit enable with the supplies; the release waits for the drivers' wake
vtxen txen 0 pwl(0 0 0.1u {vdd})
rtxen txen tx_en 1k

* carrier off, inputs terminated
rcarrierp rfinp 0 50
rcarriern rfinn 0 50

* low range
rrange 0 range_hi 1k

xdut vdd vddpa 0 rfinp rfinn vbg cal_rst_n tx_en range_hi cal_done ant regcpa
rantenna ant 0 50
cdone cal_done 0 100f

.save v(xdut.vhold) v(cal_done) v(xdut.clk)

.control
tran 1n 3.4u 0 2n
meas tran vhold_v find v(xdut.vhold) at=3.39u
meas tran done_v find v(cal_done) at=3.39u
meas tran tring_first trig v(xdut.clk) val=0.6 rise=3 targ v(xdut.clk) val=0.6 rise=8
let tring_ns = tring_first / 5 * 1e9
echo "tring_ns = $&tring_ns"
.endc
.end
