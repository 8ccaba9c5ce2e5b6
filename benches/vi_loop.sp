vi_loop loop gain of the voltage-to-current converter

.include build/xschem/vi_conv.spice

* supplies and reference
vsupply vdd 0 {vdd}
vbandgap bandgap 0 0.6
rbandgap bandgap vbg 1k
renable vdd vi_en 10k

xdut vbg vi_en iout amp gate vdd 0 vdd vi_conv

* tian probe
vprobe gate amp dc 0 ac 1
iprobe 0 gate dc 0 ac 0

* integrator input
vsense iout load 0
xload load load 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1

.control
save v(vdd) v(amp) v(gate) v(xdut.mirror) v(xdut.feedback) v(xdut.vref) i(vsense) i(vprobe)

op
let gate_v = v(gate)
let amp_headroom_v = v(vdd) - v(amp)
let follower_headroom_v = v(xdut.mirror) - v(xdut.feedback)
let iout_ua = i(vsense) * 1e6
let rv_v = v(xdut.feedback)
let reference_v = v(xdut.vref)
let rv_error_mv = 1e3 * (rv_v - reference_v)
echo "gate_v = $&gate_v"
echo "amp_headroom_v = $&amp_headroom_v"
echo "follower_headroom_v = $&follower_headroom_v"
echo "iout_ua = $&iout_ua"
echo "rv_v = $&rv_v"
echo "reference_v = $&reference_v"
echo "rv_error_mv = $&rv_error_mv"

ac dec 20 10 1g
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 20 10 1g

* combine voltage and current injection
let voltage_gain = -ac1.v(amp) / ac1.v(gate)
let current_gain = i(vprobe) / (1 - i(vprobe))
let loop_gain = (voltage_gain * current_gain - 1) / (voltage_gain + current_gain + 2)
let loop_db = db(loop_gain)
let loop_phase = 180 / pi * cph(loop_gain)

* a latched loop has no unity crossing, so both measures keep these values and no margin is printed
let unity_gain = 0
let crossing_phase = 0
meas ac unity_gain when loop_db = 0 fall = 1
meas ac crossing_phase find loop_phase at = unity_gain

* a loop that is positive at dc folds to a negative margin
if unity_gain > 0
  let folded_phase = crossing_phase - 360 * floor(crossing_phase / 360) - 360
  let phase_margin_deg = 180 + folded_phase
  let unity_gain_mhz = unity_gain / 1e6
  echo "phase_margin_deg = $&phase_margin_deg"
  echo "unity_gain_mhz = $&unity_gain_mhz"
end
.endc

.end
