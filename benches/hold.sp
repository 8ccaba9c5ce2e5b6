regcpa hold: held bias with the carrier off, a second calibration, then standby, the wake and a third
.include ../spice/regcpa.spice

vsupply vdd 0 pwl(0 0 0.1u {vdd})
vsupplypa vddpa 0 pwl(0 0 0.1u {vdd})

vbandgap bandgap 0 pwl(0 0 0.1u 0.6)
rbandgap bandgap vbg 1k

* First calibration at 1 us, and the second clears the held charge through the reset path. Standby
* follows at 33.5 us with the reset held low from 40 us, and the wake at 43.5 us is released 1 us later.
vreset reset 0 pwl(0 0 1u 0 1.001u {vdd} 28.5u {vdd} 28.501u 0 30u 0 30.001u {vdd} 40u {vdd} 40.001u 0 44.5u 0 44.501u {vdd})
rreset reset cal_rst_n 1k
vtxen txen 0 pwl(0 0 0.1u {vdd} 33.5u {vdd} 33.501u 0 43.5u 0 43.501u {vdd})
rtxen txen tx_en 1k

* carrier off, inputs terminated
rcarrierp rfinp 0 50
rcarriern rfinn 0 50

* low range
rrange 0 range_hi 1k

xdut vdd vddpa 0 rfinp rfinn vbg cal_rst_n tx_en range_hi cal_done ant regcpa
rantenna ant 0 50
cdone cal_done 0 100f

.save v(vdd) i(vsupply) v(vddpa) i(vsupplypa) v(cal_done) v(xdut.vhold) v(xdut.charge_en)

.control

* the three counts run alike, at trtol 3 and steps of up to 2 ns, because the rows compare their held biases; the
* power-up, the droop, standby and the wake run at trtol 30, the power-up at steps of up to 2 ns as well
* this moved recal_diff_mv and cycle_diff_mv by about 0.05 mV against trtol 1 in 0.64 of the CPU (Design failures,
* Hold bench's first calibration on coarse power-up steps, gives the run)
* no tmax is given, so each resume limits the step to tstep, or to tstop/50 while nostepsizelimit is set
* a resume after the end would start the run again, so each one checks the last time point first

* power-up
set xtrtol=30
stop when v(xdut.charge_en) > 0.7
tran 2n 47.5u

* first count
set xtrtol=3
delete all
stop when v(cal_done) > 0.5
if time[length(time) - 1] < 47.4u
  resume
end

* droop, then the reset
set xtrtol=30
set nostepsizelimit
delete all
stop when v(xdut.charge_en) > 0.7
if time[length(time) - 1] < 47.4u
  resume
end

* second count
set xtrtol=3
unset nostepsizelimit
delete all
stop when v(cal_done) > 0.5
if time[length(time) - 1] < 47.4u
  resume
end

* standby, the wake and its release
set xtrtol=30
set nostepsizelimit
delete all
stop when v(xdut.charge_en) > 0.7
if time[length(time) - 1] < 47.4u
  resume
end

* third count
set xtrtol=3
unset nostepsizelimit
delete all
stop when v(cal_done) > 0.5
if time[length(time) - 1] < 47.4u
  resume
end

* held bias to the end
set xtrtol=30
set nostepsizelimit
delete all
if time[length(time) - 1] < 47.4u
  resume
end

meas tran vhold_first find v(xdut.vhold) at=8.4u
meas tran vhold_second find v(xdut.vhold) at=33u
wrdata hold.dat v(xdut.vhold) v(cal_done) v(vdd) i(vsupply) v(vddpa) i(vsupplypa)
.endc
.end
