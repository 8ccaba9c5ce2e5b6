# regcpa

regcpa is a 403.5 MHz class-C power amplifier for MedRadio body-worn transmitters on IHP SG13G2 (sg13_lv MOS, rppd, cap_cmim). It delivers -12 dBm into a 50 ohm antenna from a supply of 1.08 V to 1.32 V between -20 C and 85 C.

Class-C output power normally follows the threshold voltage, because the gate bias relative to Vth sets the conduction angle. regcpa removes this with an open-loop calibration before each transmission. A three-stage ring oscillator on the PA supply serves as the process, supply and temperature detector. For exactly sixteen of its periods it gates a current derived from the bandgap voltage into a 10 pF hold capacitor, and the held voltage biases the output pair through rppd resistors. The ring then stops and the reference powers down, so only the drivers and the output pair draw current while the carrier is on.

```
 rfinp, rfinn --> pa_core -------------------------------> pa_network --> ant (50 ohm)
                  2 x pa_driver, coupling C, bias R,          tank, harmonic-trap and
                  cascoded output pair, match capacitors      balun inductors (Q = 30)
                      ^ vbias = vhold                              | vddpa
                      |
 vbg --> vi_conv --iref--> integrator --vhold--+
           ^ vi_en           ^ phi1, phi2      ^ int_rst, hold
           |                 |
           |              noc_gen <-- charge_en --+
           |                 ^ clk                |
 cal_rst_n --> cal_sequencer <---- clk -- ring_osc (vddpa) <-- ring_en
                  | cal_done
```

The held bias follows

    Vhold = Iref * 16 * (Tring/2 - tgap) / Ch,    Iref = 4 * (vbg/3) / Rv

The ring's load capacitors and Ch are both cap_cmim, so the capacitor corner cancels between Tring and Ch.

## Results

Figures from `signoff run signoff/regcpa.toml` on the schematic netlists with estimated wire loads (no layout is drawn yet). tt is 1.2 V and 27 C.

| Figure | Specification | tt, 27 C | Worst over corners and mismatch | Status |
|---|---|---|---|---|
| output power | -12 dBm within 1.5 dB at tt | -12.00 dBm | -14.56 dBm (ff, -20 C) to -11.05 dBm (sample 5) | met at tt |
| calibrated spread | at most 3 dB | | 3.51 dB | open |
| drain efficiency | at least 25 % at tt, 18 % at every corner | 38.1 % | 20.6 % (ff, -20 C) | met |
| second harmonic | at most -25 dBc | -54.6 dBc | -34.2 dBc (ss, -20 C) | met |
| third harmonic | at most -25 dBc | -54.7 dBc | -34.1 dBc (ss, 27 C) | met |
| supply power while transmitting | under 1.2 mW at tt | 0.277 mW | | met |
| held-bias droop, ff, 85 C | under 5 mV over 100 us | | 0.21 mV | met |
| charge pulses | exactly 16 | 16 | 16 at every point | met |
| converter loop phase margin | at least 45 deg | 70.6 deg | 69.0 deg (ff) | met |
| driver loop phase margin | at least 45 deg | 82.1 deg | 81.2 deg (ss) | met |
| start-up after the supply ramp | at most 1 us | 0.08 us | 0.11 us (ss) | met |
| peak device voltage (own row) | at most 1.65 V | 1.16 V | 1.26 V (ss, -20 C) | met |
| recalibration difference (own row) | at most 5 mV | | 0.009 mV (ff, 85 C) | met |

The run is `signoff run signoff/regcpa.toml` at commit d406578 (schematic). The model, logic and flow rows are not built yet.

The rows that are not met yet, and the parts not built yet, are listed in signoff/pending with their reasons. doc/datasheet.rst has the figures at every corner.

## Set-up and use

On a fresh machine of the chip kind (ngspice 45, xschem, Icarus Verilog 13 with ngspice's ivlng bridge, the IHP SG13G2 kit under $PDK_ROOT and the `signoff` command):

    scripts/setup.sh && make tx       # the whole circuit at tt: calibration, then the carrier
    scripts/setup.sh && make test     # unit tests, then signoff on every configuration

`scripts/setup.sh` installs the Python package (numpy, pytest) and the few Debian packages the build uses. `make map` records the sensitivity map and its plot in doc/map/ (it needs matplotlib: `python3 -m pip install -e ".[plot]"`). `make datasheet RUN="..."` turns the last signoff run into the corner tables of doc/corners.rst.

The project is signed off by `signoff` alone, which runs the benches at every corner, holds each figure to the specification, and plants the faults listed in signoff/regcpa.toml. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list.

## Files

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics: pa_driver, pa_core, ring_osc, noc_gen, integrator, opamp, vi_conv |
| spice/ | hand-written levels: regcpa (top), pa_network, the cal_sequencer co-simulation wrapper |
| rtl/ | cal_sequencer in SystemVerilog and its d_cosim wrapper |
| benches/ | ngspice decks: tx, hold, vi_loop, driver_loop, startup |
| python/regcpa/ | measurement code read by the decks' post steps |
| scripts/ | sensitivity map and set-up |
| signoff/ | configuration, locked limits, pending list |
| tests/ | unit tests, test cases, planted faults |
| doc/ | datasheet, design review, design failures, sensitivity map |

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd | supply | core supply, 1.08 V to 1.32 V: drivers, calibration, logic |
| vddpa | supply | PA supply, tied to vdd on the board: tank and ring oscillator |
| vss | ground | |
| rfinp, rfinn | input | carrier, 403.5 MHz differential, 200 mV peak each side from 50 ohm, AC-coupled inside |
| vbg | input | bandgap voltage, 0.6 V from 1 kohm |
| cal_rst_n | input | starts a calibration, active low, asynchronous, held low at least 1 us |
| cal_done | output | high once the bias is held and the ring has stopped |
| ant | output | single-ended RF into the 50 ohm antenna |
