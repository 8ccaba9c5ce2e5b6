regcpa tx_hi: calibration in the low range, standby and the change to the high range, a second calibration, then the carrier
.include ../spice/regcpa.spice

vsupply vdd 0 pwl(0 0 0.1u {vdd})
vsupplypa vddpa 0 pwl(0 0 0.1u {vdd})

vbandgap bandgap 0 pwl(0 0 0.1u 0.6)
rbandgap bandgap vbg 1k

* low-range calibration released at 1 us; tx_en falls at 3.3 us, range_hi rises at 3.4 us and tx_en at 3.5 us,
* and the reset held low from 3.3 us is released at 4.5 us, after the drivers' wake
vtxen txen 0 pwl(0 0 0.1u {vdd} 3.3u {vdd} 3.301u 0 3.5u 0 3.501u {vdd})
rtxen txen tx_en 1k
vrange range 0 pwl(0 0 3.4u 0 3.401u {vdd})
rrange range range_hi 1k
vreset reset 0 pwl(0 0 1u 0 1.001u {vdd} 3.3u {vdd} 3.301u 0 4.5u 0 4.501u {vdd})
rreset reset cal_rst_n 1k

* carrier from 6.9 us, 200 mV peak each side from 50 ohm
vcarrierp carrierp 0 sin(0 0.2 403.5meg 6.9u 0 0)
vcarriern carriern 0 sin(0 0.2 403.5meg 6.9u 0 180)
rcarrierp carrierp rfinp 50
rcarriern carriern rfinn 50

xdut vdd vddpa 0 rfinp rfinn vbg cal_rst_n tx_en range_hi cal_done ant regcpa
rantenna ant 0 50
cdone cal_done 0 100f

.save v(ant) v(vdd) v(vddpa) i(vsupply) i(vsupplypa) v(cal_done) v(xdut.phi1) v(xdut.vhold) v(xdut.charge_en)
.save v(xdut.drainp_hi) v(xdut.drainn_hi) v(xdut.xcore_hi.midp) v(xdut.xcore_hi.midn) v(xdut.xcore_hi.gatep) v(xdut.xcore_hi.gaten) v(xdut.xcore_hi.casc)
.save v(xdut.drainp) v(xdut.drainn) v(xdut.xcore.midp) v(xdut.xcore.midn) v(xdut.xcore.gatep) v(xdut.xcore.gaten) v(xdut.xcore.casc)

.control

* stepped as the tx bench is, at reltol 1e-3, with the standby and the range change at trtol 30 between the two counts
* the low-range count needs only its pulses and its end, so it runs at trtol 100 with steps of up to 400 ps

* power-up and reset
option reltol=1e-3
set xtrtol=30
stop when v(xdut.charge_en) > 0.7
tran 400p 7.1u

* low-range count
set xtrtol=100
unset nostepsizelimit
delete all
stop when v(cal_done) > 0.5
if time[length(time) - 1] < 7.09u
  resume
end

* held bias, standby, range change, wake and reset
set xtrtol=30
set nostepsizelimit
delete all
stop when time > 4.4u
if time[length(time) - 1] < 4.4u
  resume
end
delete all
stop when v(xdut.charge_en) > 0.7
if time[length(time) - 1] < 7.09u
  resume
end

* high-range count
set xtrtol=3
unset nostepsizelimit
delete all
stop when v(cal_done) > 0.5
if time[length(time) - 1] < 7.09u
  resume
end

* held bias, carrier off
set xtrtol=30
set nostepsizelimit
delete all
stop when time > 6.88u
if time[length(time) - 1] < 6.88u
  resume
end

* carrier start
delete all
stop when time > 6.99u
if time[length(time) - 1] < 6.99u
  resume
end

* carrier while the gate bias settles
set xtrtol=7
delete all
stop when time > 7.04u
if time[length(time) - 1] < 7.04u
  resume
end

* window
unset xtrtol
unset nostepsizelimit
delete all
if time[length(time) - 1] < 7.09u
  resume
end

meas tran vhold_first find v(xdut.vhold) at=3.25u
meas tran vhold_v find v(xdut.vhold) at=6.9u
wrdata tx_cal.dat v(xdut.phi1) v(cal_done) v(vdd)

* only the last 100 ns go to the spectrum file, the high range as the active pair
let first = length(time) - mean(time ge 7e-6) * length(time)
let last = length(time) - 1
let w_ant = v(ant)[first, last]
let w_vddpa = v(vddpa)[first, last]
let w_i_vddpa = i(vsupplypa)[first, last]
let w_vdd = v(vdd)[first, last]
let w_i_vdd = i(vsupply)[first, last]
let w_drainp = v(xdut.drainp_hi)[first, last]
let w_drainn = v(xdut.drainn_hi)[first, last]
let w_midp = v(xdut.xcore_hi.midp)[first, last]
let w_midn = v(xdut.xcore_hi.midn)[first, last]
let w_gatep = v(xdut.xcore_hi.gatep)[first, last]
let w_gaten = v(xdut.xcore_hi.gaten)[first, last]
let w_casc = v(xdut.xcore_hi.casc)[first, last]
let w_idle_drainp = v(xdut.drainp)[first, last]
let w_idle_drainn = v(xdut.drainn)[first, last]
let w_idle_midp = v(xdut.xcore.midp)[first, last]
let w_idle_midn = v(xdut.xcore.midn)[first, last]
let w_idle_gatep = v(xdut.xcore.gatep)[first, last]
let w_idle_gaten = v(xdut.xcore.gaten)[first, last]
let w_idle_casc = v(xdut.xcore.casc)[first, last]
let w_time = time[first, last]
setscale w_time
wrdata tx_rf.dat w_ant w_vddpa w_i_vddpa w_vdd w_i_vdd w_drainp w_drainn w_midp w_midn w_gatep w_gaten w_casc w_idle_drainp w_idle_drainn w_idle_midp w_idle_midn w_idle_gatep w_idle_gaten w_idle_casc
.endc
.end
