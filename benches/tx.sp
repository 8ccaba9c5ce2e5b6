regcpa tx: calibration from power-up, then the carrier into 50 ohm
.include ../spice/regcpa.spice

* supplies ramp together; vddpa is tied to vdd on the board but sourced apart to measure the pair
vsupply vdd 0 pwl(0 0 0.1u {vdd})
vsupplypa vddpa 0 pwl(0 0 0.1u {vdd})

* bandgap from 1 kohm
vbandgap bandgap 0 pwl(0 0 0.1u 0.6)
rbandgap bandgap vbg 1k

* calibration start
vreset reset 0 pwl(0 0 1u 0 1.001u {vdd})
rreset reset cal_rst_n 1k

* transmit enable with the supplies; the release waits for the drivers' wake
vtxen txen 0 pwl(0 0 0.1u {vdd})
rtxen txen tx_en 1k

* carrier from 3.4 us, 200 mV peak each side from 50 ohm
vcarrierp carrierp 0 sin(0 0.2 403.5meg 3.4u 0 0)
vcarriern carriern 0 sin(0 0.2 403.5meg 3.4u 0 180)
rcarrierp carrierp rfinp 50
rcarriern carriern rfinn 50

* low range
rrange 0 range_hi 1k

xdut vdd vddpa 0 rfinp rfinn vbg cal_rst_n tx_en range_hi cal_done ant regcpa
rantenna ant 0 50
cdone cal_done 0 100f

.save v(ant) v(vdd) v(vddpa) i(vsupply) i(vsupplypa) v(cal_done) v(xdut.phi1) v(xdut.vhold) v(xdut.charge_en)
.save v(xdut.drainp) v(xdut.drainn) v(xdut.xcore.midp) v(xdut.xcore.midn) v(xdut.xcore.gatep) v(xdut.xcore.gaten) v(xdut.xcore.casc)
.save v(xdut.drainp_hi) v(xdut.drainn_hi) v(xdut.xcore_hi.midp) v(xdut.xcore_hi.midn) v(xdut.xcore_hi.gatep) v(xdut.xcore_hi.gaten) v(xdut.xcore_hi.casc)

.control

* the whole run is at reltol 1e-3, which cut a run at tt to about 0.4 of its CPU time and moved the output power by
* 0.015 dB and the held bias by 0.35 mV; the power-up keeps steps of up to 400 ps, because with long steps at 1e-3 the
* ring stayed at its balance point at ss, 85 C and at ff, 1.08 V, 85 C
* trtol is 30 through the power-up, the held bias and the carrier's first 90 ns, where only the end state matters
* without the stop at 3.38 us a long step crossed the carrier's start, and vhold_v read 0.1 mV high
* at 100 the ring stayed at its balance point at ff, since gear damps its growth over long steps
* the count runs at trtol 3, at steps of up to 400 ps, because the ring's period sets the held bias
* steps of up to 800 ps there moved vhold_v by 0.15 mV at tt
* trtol 7 from 3.49 us clears the coarse steps from the gate bias, and trtol 1 from 20 ns before the window holds h2 and h3
* trtol 15 up to 10 ns before the window moved h3 by 1 dB at tt, and trtol 2 in the window moved it by 2.5 dB
* no tmax is given, so each resume limits the step to tstep, or to tstop/50 while nostepsizelimit is set
* a resume after the end would start the run again, so each one checks the last time point first

* power-up and reset
option reltol=1e-3
set xtrtol=30
stop when v(xdut.charge_en) > 0.7
tran 400p 3.6u

* count
set xtrtol=3
unset nostepsizelimit
delete all
stop when v(cal_done) > 0.5
if time[length(time) - 1] < 3.59u
  resume
end

* held bias, carrier off
set xtrtol=30
set nostepsizelimit
delete all
stop when time > 3.38u
if time[length(time) - 1] < 3.38u
  resume
end

* carrier start
delete all
stop when time > 3.49u
if time[length(time) - 1] < 3.49u
  resume
end

* carrier while the gate bias settles
set xtrtol=7
delete all
stop when time > 3.54u
if time[length(time) - 1] < 3.54u
  resume
end

* window
unset xtrtol
unset nostepsizelimit
delete all
if time[length(time) - 1] < 3.59u
  resume
end

meas tran vhold_v find v(xdut.vhold) at=3.4u
wrdata tx_cal.dat v(xdut.phi1) v(cal_done) v(vdd)

* only the last 100 ns go to the spectrum file, the high range as the idle pair
let first = length(time) - mean(time ge 3.5e-6) * length(time)
let last = length(time) - 1
let w_ant = v(ant)[first, last]
let w_vddpa = v(vddpa)[first, last]
let w_i_vddpa = i(vsupplypa)[first, last]
let w_vdd = v(vdd)[first, last]
let w_i_vdd = i(vsupply)[first, last]
let w_drainp = v(xdut.drainp)[first, last]
let w_drainn = v(xdut.drainn)[first, last]
let w_midp = v(xdut.xcore.midp)[first, last]
let w_midn = v(xdut.xcore.midn)[first, last]
let w_gatep = v(xdut.xcore.gatep)[first, last]
let w_gaten = v(xdut.xcore.gaten)[first, last]
let w_casc = v(xdut.xcore.casc)[first, last]
let w_idle_drainp = v(xdut.drainp_hi)[first, last]
let w_idle_drainn = v(xdut.drainn_hi)[first, last]
let w_idle_midp = v(xdut.xcore_hi.midp)[first, last]
let w_idle_midn = v(xdut.xcore_hi.midn)[first, last]
let w_idle_gatep = v(xdut.xcore_hi.gatep)[first, last]
let w_idle_gaten = v(xdut.xcore_hi.gaten)[first, last]
let w_idle_casc = v(xdut.xcore_hi.casc)[first, last]
let w_time = time[first, last]
setscale w_time
wrdata tx_rf.dat w_ant w_vddpa w_i_vddpa w_vdd w_i_vdd w_drainp w_drainn w_midp w_midn w_gatep w_gaten w_casc w_idle_drainp w_idle_drainn w_idle_midp w_idle_midn w_idle_gatep w_idle_gaten w_idle_casc
.endc
.end
