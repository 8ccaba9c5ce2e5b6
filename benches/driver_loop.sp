driver_loop: self-bias loop of pa_driver, Tian probe between fb and in

.include build/xschem/pa_driver.spice

.param vdd=1.2
.param vac=1 iac=0

vsup vdd 0 {vdd}
vpa vddpa 0 {vdd}

* carrier port, quiet
rsrc rfin 0 50
XCin rfin in cap_cmim w=25.77e-6 l=25.77e-6 m=1

* loop broken between the feedback resistor (fb) and the inverter input (in)
xdut in fb out vdd vdd 0 pa_driver
vinj in fb dc 0 ac {vac}
iinj 0 fb dc 0 ac {iac}

* output-pair load
XCc out gate cap_cmim w=4.0e-6 l=4.0e-6 m=1
XRb vbias gate 0 rppd w=0.5e-6 l=58e-6 m=1 b=0
vbs vbsrc 0 0.3
rbs vbsrc vbias 1k
XM1 mid gate 0 0 sg13_lv_nmos w=6u l=0.13u ng=2 m=1
XM2 vddpa vdd mid 0 sg13_lv_nmos w=6u l=0.13u ng=2 m=1

.control
op
let driver_ua = -1e6*i(vsup)
print driver_ua

ac dec 40 1k 10g
let vfwd = v(in)
let vret = v(fb)
alterparam vac=0
alterparam iac=1
reset
ac dec 40 1k 10g
let iin = -i(vinj)

* Middlebrook double injection
let tv = -ac1.vret/ac1.vfwd
let ti = (1 - iin)/iin
let tloop = (tv*ti - 1)/(tv + ti + 2)
let tmag = mag(tloop)
let tphase = 180/pi*cph(tloop)
meas ac ugf when tmag=1 fall=1
meas ac phase_at_ugf find tphase when tmag=1 fall=1
let phase_margin_deg = 180 + phase_at_ugf
let ugf_mhz = ugf/1e6
let dc_gain_db = db(tmag[0])
print phase_margin_deg ugf_mhz dc_gain_db
.endc

.end
