regcpa standby: calibration, a long standby with the reset high and then held low, and the drivers' wake
.include ../spice/regcpa.spice

vsupply vdd 0 pwl(0 0 0.1u {vdd})
vsupplypa vddpa 0 pwl(0 0 0.1u {vdd})

vbandgap bandgap 0 pwl(0 0 0.1u 0.6)
rbandgap bandgap vbg 1k

* standby from 3.5 us, the reset held low from 1003.5 us, the wake at 2003.5 us with the reset held
vtxen txen 0 pwl(0 0 0.1u {vdd} 3.5u {vdd} 3.501u 0 2003.5u 0 2003.501u {vdd})
rtxen txen tx_en 1k
vreset reset 0 pwl(0 0 1u 0 1.001u {vdd} 1003.5u {vdd} 1003.501u 0 2004.5u 0 2004.501u {vdd})
rreset reset cal_rst_n 1k

* carrier off, inputs terminated
rcarrierp rfinp 0 50
rcarriern rfinn 0 50

* low range
rrange 0 range_hi 1k

xdut vdd vddpa 0 rfinp rfinn vbg cal_rst_n tx_en range_hi cal_done ant regcpa
rantenna ant 0 50
cdone cal_done 0 100f

.save v(vdd) i(vsupply) v(vddpa) i(vsupplypa) v(xdut.vhold) v(cal_done) v(xdut.xcore.drvp) v(xdut.xcore.drvn)

.control

* the rows need only the end of the calibration, so the calibration and the wake run at trtol 100, and the whole
* run at reltol 1e-3, as the tx decks do
* their steps of up to 2 ns keep the ring swinging and hold the drivers' settling time within 0.2 ns
* longer steps in the count ended the run with a timestep too small, even at trtol 30
* the standby keeps trtol 30 with long steps, because trtol 100 there moved the fall of cal_done by 3 ns
* no tmax is given, so each resume limits the step to tstep, or to tstop/50 while nostepsizelimit is set
* a resume after the end would start the run again, so each one checks the last time point first

* power-up and calibration
option reltol=1e-3
set xtrtol=100
stop when v(cal_done) > 0.5
tran 2n 2004.7u

* hold and standby
set xtrtol=30
set nostepsizelimit
delete all
stop when time > 2003.4u
if time[length(time) - 1] < 2003.4u
  resume
end

* wake, and the release after 1 us
set xtrtol=100
unset nostepsizelimit
delete all
if time[length(time) - 1] < 2004.7u
  resume
end

wrdata standby.dat v(vdd) i(vsupply) v(vddpa) i(vsupplypa) v(xdut.vhold) v(cal_done) v(xdut.xcore.drvp) v(xdut.xcore.drvn)
.endc
.end
