# regcpa

regcpa is a 403.5 MHz class-C power amplifier for MedRadio body-worn transmitters on IHP SG13G2 (sg13_lv MOS, rppd, cap_cmim). It delivers -12 dBm into a 50 ohm antenna from a supply of 1.08 V to 1.32 V between -20 C and 85 C.

Class-C output power normally follows the threshold voltage, because the gate bias relative to Vth sets the conduction angle. regcpa removes this with an open-loop calibration before each transmission. A three-stage ring oscillator on the PA supply serves as the process, supply and temperature detector. Its stages are NMOS pull-downs with rppd pull-ups into cap_cmim loads, so its charge phase follows the NMOS threshold and the supply while the resistor and capacitor corners cancel. For exactly sixteen of its periods it gates a current derived from the bandgap voltage into a 10.5 pF hold node, and the held voltage biases the output pair through rppd resistors. The ring then stops and the reference powers down, so only the drivers and the output pair draw current while the carrier is on. With tx_en low the IP is in standby: the drivers draw no static current, the ring and the reference are off, and the hold node and the pair gates sit at vss, so every wake recalibrates.

```
 rfinp, rfinn --> pa_core -------------------------------> pa_network --> ant (50 ohm)
                  2 x pa_driver, coupling C, bias R,          tank, harmonic-trap and
                  cascoded output pair, match capacitors      balun inductors (Q = 30)
                      ^ vbias = vhold   ^ tx_en                    | vddpa
                      |
 vbg --> vi_conv --iref--> integrator --vhold--+
           ^ vi_en           ^ phi1, phi2      ^ int_rst, hold
           |                 |
           |              noc_gen <-- charge_en --+
           |                 ^ clk                |
 cal_rst_n, tx_en --> cal_sequencer <---- clk -- ring_osc (vddpa) <-- ring_en
                  | cal_done
```

The held bias follows

    Vhold = 16 * Iref * t1 / Ch,    Iref = 4 * (Vref - k * (vddpa - Vgs,d)) / (Rv + Rth),    Vref = vbg/3 + b * Vgs,r

t1 is the ring's charge phase, two rises of Rd C ln(vddpa / (vddpa - Vtrip)) and one fall. Rv returns to a tap of vddpa (k = 0.315) below a diode-connected NMOS, which carries the supply gain. Vgs,r is a diode-connected replica at the output pair's own length, summed into the converter's reference (b = 0.2575), which carries the NMOS process gain apart from the supply. The hold switch's gate is bootstrapped above its far node while the charge flows, so the charge path keeps its headroom up to the highest held bias. doc/calibration.rst gives the derivation, the fit against the needed-bias map, the charge path and the mismatch figures.

## Results

Figures from `signoff run signoff/regcpa.toml` in a clean clone of commit dbe1ad6 (`.ci/run`, 1554 s on 8 cores), with pa_core drawn and extracted (capacitance only, layout/pa_core.tcl) and the other blocks on their schematics with estimated wire loads. tt is 1.2 V and 27 C. The corners are the locked ones (ss at 1.08 V with wcs passives, ff at 1.32 V with bcs), each at -20 C, 27 C and 85 C, and the mismatch run is 10 fixed-seed samples at tt. The run ends SIGNOFF PASS, and so do pa_core's configuration and the crossings.

| Figure | Specification | tt, 27 C | Worst over corners and mismatch | Netlist | Status |
|---|---|---|---|---|---|
| output power | -12 dBm within 1.5 dB at tt | -12.22 dBm | -12.83 dBm (ss, 85 C) to -11.61 dBm (ff, 27 C) | extracted core | met |
| calibrated spread | at most 3 dB (stretch 1.5 dB) | | 1.22 dB | extracted core | met, stretch met |
| drain efficiency | at least 25 % at tt (stretch 35 %), 18 % at every corner | 35.8 % | 34.2 % (tt, sample 8) | extracted core | met, stretch missed on the present design (34.1 % at tt, run at commit 5638362 below) |
| second harmonic | at most -25 dBc | -57.4 dBc | -37.6 dBc (ss, -20 C) | extracted core | met |
| third harmonic | at most -25 dBc | -70.8 dBc | -54.8 dBc (ss, -20 C) | extracted core | met |
| supply power while transmitting | under 1.2 mW at tt | 0.263 mW | | extracted core | met |
| held-bias droop, ff, 85 C | under 5 mV over 100 us | | 0.133 mV | extracted core | met |
| model against transistors | within 0.5 dB at each corner | 0.007 dB | 0.050 dB (ss) | model, extracted core | met |
| charge pulses | exactly 16 | 16 | 16 at every point | extracted core | met |
| converter loop phase margin | at least 45 deg | 73.2 deg | 62.3 deg (ff) | schematic | met |
| driver loop phase margin | at least 45 deg | 82.7 deg | 80.1 deg (ss) | schematic | met |
| start-up after the supply ramp | at most 1 us | 0.79 us | 0.94 us (ff) | extracted core | met |
| sequencer bench failures | 0 | 0 | | RTL around the model's ring | met |
| outputs unknown after reset | 0 | 0 | | RTL | met |
| routing violations of the sequencer | 0 | 0 | | stock OpenROAD flow | met |
| setup and hold slack, slow and fast, 5 % derate | not negative | 3.390 ns, 0.212 ns | | stock OpenROAD flow | met |
| peak device voltage, Vgs, Vgd and Vds of the pair's devices (own row) | at most 1.65 V | 1.09 V | 1.41 V (ff, 85 C) | extracted core | met |
| drain to bulk of the pair's upper devices | no row | 1.98 V | 2.25 V (ff, 27 C) | extracted core | above the kit models' 1.6 V, held by no row |
| recalibration difference (own row) | at most 5 mV | | 0.74 mV (ff, 85 C) | extracted core | met |
| standby supply current (own row) | at most 1 uA at tt, 10 uA at every corner point | 0.008 uA | 0.35 uA (ff, 85 C) | extracted core | met |
| drivers' wake after tx_en (own row) | at most 1 us | 0.053 us | 0.089 us (ss, -20 C) | extracted core | met |
| calibrate, standby, wake, calibrate (own row) | within 2 mV of the first held bias | | 0.61 mV (ff, 85 C) | extracted core | met |
| converter loop error against its reference (own row) | within 4 mV | -0.008 mV | 0.140 mV (ss) | schematic | met |
| model output power (own row) | -12 dBm within 1.5 dB at tt | -12.21 dBm | | model | met |

Global efficiency, the antenna power over the power from both supplies, is 22.8 % at tt and 16.2 % to 30.3 % over the corners. The output power's mismatch sigma over the 10 samples is 0.26 dB, and the held bias's is 2.22 mV (0.74 %). The planted faults (a swapped opamp input pair, a ring load capacitor of the wrong value, a sequencer that counts fifteen, and a broken connection in pa_core's layout) are each caught.

The real-number model (model/regcpa_model.sv), swept with `make sweep` over the whole supply and temperature range at each corner, spreads the output power over 9.17 dB with the bias frozen at its tt value and over 1.24 dB calibrated in the low range, and over 8.97 dB and 1.31 dB in the high range (model bench runs on the schematics, with the cores at the sizes of commit 566d8ac, at commits 817c7af and 836ff9f). doc/datasheet.rst sets them side by side with their curves.

The crossings of the ranges (`signoff run signoff/crossings.toml` in the same clean clone, extracted core) give -11.15 dBm (ss, 1.08 V, -20 C, bcs passives), -13.33 dBm (ff, 1.32 V, 85 C, wcs), -11.86 dBm (ff, 1.08 V, 85 C, bcs) and -12.92 dBm (ss, 1.32 V, -20 C, wcs), all within -12 dBm plus or minus 1.5 dB. The whole-grid law lifted the last from -14.39 dBm, where three recorded attempts with the earlier law had left it (doc/attempts/). Efficiency there is at least 27.8 %, both harmonics are at most -37.1 dBc, the standby current is at most 0.34 uA and the wake at most 0.067 us.

### Both ranges on the present design

The table above is the low range before the high range was added. The figures below come from a clean-clone run of `.ci/run` at commit 57851af (extracted cores, the calibration blocks on their schematics, 60 minutes on 8 cores), which ran every configuration whole. It ends SIGNOFF PASS for regcpa, both cores and the crossings, with every planted fault caught, and SIGNOFF OPEN for the high range, whose one open row is the idle pair's stress.

| Figure | Limit | Low range (-12 dBm) | High range (-2 dBm) |
|---|---|---|---|
| output power at tt, 27 C | target within 1.5 dB | -12.25 dBm | -1.63 dBm |
| output power, lowest and highest over corners, both temperature ends and 10 samples | spread at most 3 dB | -12.97 dBm (ss, 85 C) to -11.71 dBm (ff, 27 C), 1.26 dB | -2.64 dBm (ss, 85 C) to -1.50 dBm (sample 3), 1.14 dB |
| drain efficiency at tt, and worst | 25 % at tt, 18 % everywhere | 34.1 %, 32.7 % (tt, 85 C) | 43.1 %, 34.2 % (ff, 85 C) |
| second and third harmonics, worst | at most -25 dBc | -36.5 dBc (ss, -20 C), -45.0 dBc (ff, 85 C) | -32.8 dBc, -40.0 dBc (ff, 85 C) |
| supply power at tt | under 1.2 mW (low), 3 mW (high) | 0.27 mW | 2.52 mW |
| peak device voltage (Vgs, Vgd, Vds), active pair | at most 1.65 V | 1.41 V (ff, 85 C) | 1.41 V (ff, 85 C) |
| peak device voltage (Vgs, Vgd, Vds), idle pair | at most 1.65 V | 1.37 V (ff, 85 C) | 1.673 V (ff, 85 C), open |
| charge pulses | exactly 16 | 16 at every point | 16 and 16 at every point |
| real-number model against transistors, worst of tt, ss and ff | within 0.5 dB | 0.044 dB (ss) | 0.139 dB (ff) |

The crossings give -13.48 dBm (ff, 1.32 V, 85 C, wcs passives), -11.21 dBm (ss, 1.08 V, -20 C, bcs), -12.87 dBm (ss, 1.32 V, -20 C, wcs) and -12.17 dBm (ff, 1.08 V, 85 C, bcs) in the low range, and -2.30 dBm and -2.40 dBm at the two supply crossings in the high range. The ff, wcs crossing keeps only 0.02 dB against its -13.5 dBm row, because the idle high-range balun takes about 7 % of the low range's output. Over supply and temperature the real-number model spreads the calibrated output over 1.24 dB and 1.31 dB over the whole supply and temperature range (`make sweep` on the schematics, commits 817c7af and 836ff9f).

Three open items are listed in signoff/pending with their reasons: the cal map's first-order error on the schematic, which the slow corners' aim for the extracted core takes past 1.0 dB at two points, the idle low range's stress while the high range transmits at ff, 1.673 V against 1.65 V, and the cost of CI. doc/datasheet.rst has the figures at every corner, doc/high_range.rst the high range's design, doc/calibration.rst the calibration law with its maps, doc/model.rst the model, and doc/logic.rst the sequencer and its flow.

## Set-up and use

On a fresh machine of the chip kind (ngspice 45, xschem, Icarus Verilog 13 with ngspice's ivlng bridge, Magic, KLayout, the IHP SG13G2 kit under $PDK_ROOT and the `signoff` command):

    scripts/setup.sh && make tx       # the whole circuit at tt and 27 C: calibration, then the carrier
    scripts/setup.sh && make test     # unit tests, then signoff on every configuration

`scripts/setup.sh` installs the Python package (numpy, pytest) and the few Debian packages the build uses, and checks for the tools above, Yosys, OpenROAD and the flow scripts under $FLOW_HOME (default /opt/orfs/flow). `make test` runs the two cores' configurations and the crossings first, on every core, and then the high range beside the main one on half the cores each. In the clean-clone run at commit 93dc02e it took 58.5 minutes and 382 CPU minutes on 8 cores, of which the seven model bench runs took 23 to 30 CPU minutes each. That is over the 200 CPU minutes and the 120 minutes on 2 cores that CI allows, and stands in signoff/pending. `make sweep` runs the model bench at tt, ss and ff in both ranges, one run at a time, and sweeps the model over supply and temperature in both ranges into doc/sweep/ (about 95 minutes and 255 CPU minutes; the plots need matplotlib: `python3 -m pip install -e ".[plot]"`). `make logic` and `make flow` run the sequencer's testbench and its stock OpenROAD flow alone. `make layout` draws pa_core and pa_core_hi from layout/pa_core.tcl and layout/pa_core_hi.tcl, which size the drawing that both share in layout/core.tcl, and `make layout-png` renews their pictures in doc/layout/. `make map` records the sensitivity map, the needed-bias map, the ring's charge time and the whole calibration's held bias in doc/map/ (about two CPU hours; the plot needs matplotlib: `python3 -m pip install -e ".[plot]"`). `make datasheet RUN="..."` turns the last signoff run into the corner tables of doc/corners.rst.

The project is signed off by `signoff` alone, which runs the benches at every corner, holds each figure to the specification, checks the layouts of pa_core and pa_core_hi (DRC, LVS, extraction), and plants the faults listed in the configurations. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list. signoff/regcpa.toml holds the locked rows, signoff/pa_core.toml and signoff/pa_core_hi.toml the drawn cores, and signoff/crossings.toml the project's own rows at the crossings of the supply, temperature and passive ranges.

## Files

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics: pa_driver, pa_core, ring_osc, noc_gen, integrator, opamp, vi_conv |
| spice/ | hand-written levels: regcpa (top), pa_network, the cal_sequencer co-simulation wrapper |
| layout/ | Magic Tcl scripts of pa_core and pa_core_hi, their shared drawing, and the GDS and picture helpers |
| rtl/ | cal_sequencer in SystemVerilog and its d_cosim wrapper |
| tb/ | the sequencer's self-checking testbench around the model's ring, the reset test, and their script |
| model/ | real-number SystemVerilog model of the calibration and the output stage, with the parameter files of make sweep |
| flow/ | stock OpenROAD flow of the sequencer on ihp-sg13g2: settings, SDC, static timing |
| benches/ | ngspice decks: tx, hold, standby, vi_loop, driver_loop, startup, core (pa_core alone), cal (calibration alone, for the map) |
| python/regcpa/ | measurement code read by the decks' post steps, the model bench and its fits |
| scripts/ | sensitivity, needed-bias, ring and calibration maps, mismatch runs, the model sweep, set-up |
| signoff/ | configuration, locked limits, pending list |
| tests/ | unit tests, test cases, planted faults |
| doc/ | datasheet, calibration law, model, sequencer, design review, design failures, maps, sweep, layout picture |

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd | supply | core supply, 1.08 V to 1.32 V: drivers, calibration, logic |
| vddpa | supply | PA supply, tied to vdd on the board: tank and ring oscillator |
| vss | ground | |
| rfinp, rfinn | input | carrier, 403.5 MHz differential, 200 mV peak each side from 50 ohm, AC-coupled inside |
| vbg | input | bandgap voltage, 0.6 V from 1 kohm |
| cal_rst_n | input | starts a calibration, active low, asynchronous, held low at least 1 us |
| tx_en | input | transmit enable, vdd domain, active high; low is standby: drivers off, hold node and pair gates at vss, ring and reference off whatever cal_rst_n does |
| cal_done | output | high once the bias is held and the ring has stopped |
| ant | output | single-ended RF into the 50 ohm antenna |

vdd and vddpa must stay at their level at the calibration until tx_en falls, because the open-loop calibration fits the held bias to the supply of its count. After a supply move, lower tx_en and wake again. The datasheet's Operating conditions give the output's supply slope with the bias held.
