Calibration law
===============

The held bias is the charge that Iref puts on Ch during sixteen charge phases of the ring:

.. math::

   V_{hold} = \frac{16 \, I_{ref} \, t_1}{C_h}, \qquad
   I_{ref} = M \, \frac{V_{ref} - V_{tap}}{R_v + R_{th}}, \qquad
   V_{tap} = k \, (v_{ddpa} - V_{gs,d})

with Vref = vbg/3 = 0.2 V held at the top of Rv by the converter's loop, M = 4 the mirror ratio, Ch = 10 pF, and t1 the width of one phi1 pulse. Rv (about 33 kohm) returns to a tap of an rppd divider (k = 0.17, Thevenin resistance Rth of about 20.6 kohm) that hangs from vddpa through a diode-connected NMOS (2 um x 4 um at about 2.5 uA/um, near its zero-temperature-coefficient current). Iref is 6.2 uA at tt, 1.2 V, 27 C (scripts/converter_mismatch.py, schematic).

The ring has three identical stages. In each, an rppd resistor Rd (9.4 kohm) charges a node with two 1.2 pF cap_cmim from vddpa, and an NMOS (4 um x 1 um, in series with a wide enable switch) pulls the next node down once its gate passes its trip point. There is no PMOS in the ring. A node therefore rises as

.. math::

   t_r = R_d \, C \, \ln \frac{v_{ddpa}}{v_{ddpa} - V_{trip}}

where Vtrip is the NMOS gate voltage that sinks about (vddpa - Vtrip)/Rd. A fourth stage with a light load copies the trip point for the clock buffer, so clk is high while the third node is low, the phase that holds two rises and one fall, and t1 is about 2 t_r + t_f less the non-overlap gap.

What each term does, from scratch runs of the ring and the converter on their schematics while sizing (not kept) unless named:

- rppd: Rd against Rv + Rth, and the tap's ratio, are like resistors, so the sheet resistance and its temperature coefficient cancel to first order. The trip current is absolute, and the fall is set by the NMOS, so t1 goes as about Rd to the power 0.73, and about 3 % of the rppd corner remains (DR24, from the reviewer's own decks and these scratch runs).
- cap_cmim: C against Ch (and the 200 fF gate coupling capacitors that sit on the hold node behind the bias resistors) cancels to within 0.5 % (the reviewer's decks).
- NMOS process: Vtrip and Vgs,d are NMOS gate voltages, so a slow NMOS lengthens t1 and lowers the tap. The ring alone moves t1 by about 1.13 at ss and 0.89 at ff (1.2 V, 27 C), 1.05 at sf and 0.95 at fs.
- supply: the logarithm falls about 9 % from 1.08 V to 1.32 V, and the tap takes the rest of the pair's need (about 1.23 at 1.08 V and 0.81 at 1.32 V against 1.2 V).
- temperature: the ring's NMOS run near 10 uA/um and the diode near its zero-temperature-coefficient current, so the held bias is nearly flat, as the pair now needs.

The reset level is vss. A constant level would only compress these ratios.

Needed bias
-----------

``make map`` finds the gate bias that gives -12 dBm (pa_core and pa_network into 50 ohm, schematic, a secant search of at most six runs a point) at every MOS corner of the kit at 1.08 V, 1.2 V and 1.32 V and -20 C, 27 C and 85 C, at each passive corner alone, at the locked corners and at the crossings. The table is doc/map/needed_bias.rst. It spans 0.182 V (ff, 1.32 V) to 0.445 V (ss with wcs passives, 1.08 V, 85 C), with a slope of 0.023 dB/mV to 0.042 dB/mV at -12 dBm. It is flat with temperature within about 4 mV at each corner and supply, and it moves about 1.23 and 0.81 from 1.08 V and 1.32 V against 1.2 V.

The law was sized against this table. Scratch runs of ring variants (width and length of the pull-downs, Rd, C), each over the same points, were fitted with the tap's k and the level as free constants. The 4 um x 1 um pull-down was chosen for its temperature slope, its process gain and its matching, and k = 0.16 for the locked corners; the crossing at ss, 1.32 V, -20 C is the point that limits k. A first whole-circuit check of the locked corners (cal map, schematic) left ss about 0.5 dB low and ff about 0.5 dB high once the extracted core's loss at ss was counted, so k was raised to 0.17 and the level set for the extracted core's need at tt (0.306 V).

Held bias against the needed bias
---------------------------------

``scripts/cal_map.py`` runs the whole circuit with the carrier off (the cal bench, schematic, the tx bench's timeline) through signoff sim at map points of its own, and sets the held bias beside the needed bias. The error column is the difference times the slope, the first-order distance of the output power from -12 dBm.

The table below is from ``python3 scripts/cal_map.py`` at commit 0f3d509 (the make map step alone, with the committed needed-bias table), run once for this document.

.. include:: map/cal_map.rst

Spread budget
-------------

The spread goal covers the locked corners at three temperatures and ten mismatch samples at tt. Predicted figures are from the cal map above (held bias against the needed bias, schematic); measured figures are from the tx bench in the sign-off run named in the README.

.. include:: spread_budget.rst

Mismatch
--------

Ten fixed-seed samples at tt, 1.2 V, 27 C (kit mismatch sections for MOS, rppd and cap_cmim):

.. include:: mismatch.rst

Crossings and the tap ratio
---------------------------

The law over-corrects the supply at every process corner. At tt and 27 C the held bias moves by 1.31 and 0.74 from 1.2 V to 1.08 V and 1.32 V, while the pair needs 1.23 and 0.81. The locked corners hide this, because each pairs the supply end with the process corner whose shortfall the tap's supply share makes up. The crossing of slow silicon with high supply and wcs passives (ss, 1.32 V, -20 C) takes both shortfalls together and held 0.255 V against 0.298 V needed, -14.35 dBm in the tx bench on the extracted core.

A smaller tap ratio trades the locked spread for the crossings, since the tap supplies both the supply gain and part of the process gain. Three converters were run in the cal bench at seven points (schematic, scratch configurations at commit 012fa93, not kept), each with Rv set for the same Iref at tt (6.27 uA into 0.3 V): k = 0.17 as built, k = 0.14 (R5 283 um, R6 184.6 um, Rv 345.2 um) and k = 0.12 (R5 330 um, R6 180 um, Rv 409.0 um). The error is the held bias less the needed bias, times the slope.

========================================  ===========  =========  =========  =========
Point                                     Needed (mV)  k = 0.17   k = 0.14   k = 0.12
========================================  ===========  =========  =========  =========
ss, wcs, 1.08 V, 85 C (locked)            444.5        +0.10 dB   -0.60 dB   -0.96 dB
ff, bcs, 1.32 V, 85 C (locked)            191.5        +0.81 dB   +1.50 dB   +1.86 dB
tt, 1.2 V, 27 C                           296.4        +0.37 dB   +0.39 dB   +0.40 dB
tt, 1.08 V, 27 C                          363.3        +1.18 dB   +0.57 dB   +0.26 dB
tt, 1.32 V, 27 C                          240.2        -0.47 dB   +0.21 dB   +0.56 dB
ss, wcs, 1.32 V, -20 C (crossing)         298.0        -1.75 dB   -1.14 dB   -0.84 dB
ff, bcs, 1.08 V, 85 C (crossing)          307.9        +1.53 dB   +1.18 dB   +1.00 dB
========================================  ===========  =========  =========  =========

At k = 0.17 the tx bench on the extracted core read 0.63 dB below this first-order error at the slow crossing, 0.43 dB below it at the fast crossing, 0.5 dB below it at ss and 85 C, and within 0.06 dB at ff and 85 C. With the same offsets, k = 0.14 would put the slow crossing near -13.8 dBm and widen the locked span to about 2.5 dB before mismatch. Raising the level by 0.3 dB would bring the crossing to about -13.5 dBm, on the window's edge with no room for the 0.15 dB mismatch sigma, and lose the 1.5 dB stretch. k = 0.12 lifts the crossing to about -13.5 dBm but takes the locked span past 3 dB. No single tap ratio holds both, so the crossing stays open with k = 0.17 and the locked spread that meets the stretch. A law that separates the process gain from the supply gain would be needed to close it.

Whole-grid law
--------------

The law below replaces the single tap ratio with two resistor ratios, one for the supply and one for the NMOS process, and keeps the ring, the charge gating and the hold capacitor. It is a first-order derivation from block runs, sized against the needed-bias map at all of its 59 points, and it has not yet been built into the schematics.

.. math::

   V_{hold} = \frac{16 \, I_{ref} \, t_1}{C_h}, \qquad
   I_{ref} = M \, \frac{V_{ref} - k \, (v_{ddpa} - V_{gs,d})}{R_v + R_{th}}, \qquad
   V_{ref} = \frac{v_{bg}}{3} + b \, V_{gs,r}

Vgs,r is the gate voltage of a diode-connected replica at the output pair's length (L = 0.13 um), summed into the converter's reference with the share b = 0.22. The tap keeps its form, with k = 0.285 and a narrower, longer diode (0.5 um x 8 um) that runs above its zero-temperature-coefficient current. The reset level stays at vss, and the ring is the ring as built.

With these constants the drive Vref - k (vddpa - Vgs,d) is 171 mV at tt, 1.2 V, 27 C, about twice the present 83 mV, and Iref is 5.9 uA, so Rv + Rth is about 116 kohm.

What each term carries:

- supply: the tap and the ring. The drive falls from 190 mV to 151 mV from 1.08 V to 1.32 V at tt (about -0.97 /V against the drive), less than k alone would give because the tap diode's gate voltage takes about 40 % of the supply step. t1 falls 16 % over the same range. The held bias moves by 1.22 and 0.81 from 1.2 V to 1.08 V and 1.32 V at tt, where the pair needs 1.23 and 0.81.
- NMOS process: b Vgs,r carries the pair's own shift, +57, -54, +29 and -27 mV at ss, ff, sf and fs, scaled by b over the drive. The tap diode adds k times its shift at L = 8 um, and t1 adds the ring's 1.13 and 0.89 at ss and ff. From tt to ss, ff, sf and fs at 1.2 V and 27 C the held bias moves +71, -59, +29 and -26 mV, where the pair needs +65, -62, +41 and -41 mV.
- PMOS: nothing in the law follows the PMOS. The need moves about 9 mV with the PMOS through the drivers, down when it is slow, so ss and ff are slightly over-corrected and sf and fs under-corrected. This is the largest remaining term (sf, 1.32 V at -0.78 dB).
- temperature: the replica's gate voltage falls about 0.7 mV/K. The tap diode's rises about 0.3 mV/K because it runs above its zero-temperature-coefficient current, and t1 rises about 5 % from -20 C to 85 C. From -20 C to 85 C the held bias moves between -7 mV and +12 mV, where the need rises by 2 mV to 13 mV. The difference stays within 5 mV except at ss and sf at 1.08 V, where the held bias ends 11 mV short at 85 C. The shares b and k are set by this balance as much as by the process gain.
- rppd: Rd against Rv + Rth, and both ratios, cancel as before. The residue is the ring's, since t1 goes as about Rd to the power 0.65, and it reads +0.57 dB at bcs and -0.66 dB at wcs at tt (against +0.93 dB and -0.12 dB for the present law in the same calculator). The replica's current barely moves its gate voltage.
- cap_cmim: C against Ch, unchanged (within 0.2 dB at either corner).

Devices and first-cut sizes
~~~~~~~~~~~~~~~~~~~~~~~~~~~

==========================  =====================================  ======================================================
Part                        First cut                              Reason
==========================  =====================================  ======================================================
replica                     four sg13_lv_nmos 1 um / 0.13 um,      the pair's length, so it sees the pair's corner;
                            diode-connected, separate instances    4 um of width holds sigma(Vgs,r) to 4.7 mV
replica current             four more units of the output mirror   about Iref, 1.5 uA/um, no second reference;
                            (6 um / 6 um)                          gated with the converter
reference divider           vbg share 1/3, replica share 0.22,     two ratios of one rppd array; for example R1 206
                            vss share 0.45                         kohm from vbg, 312 kohm from Vgs,r, 154 kohm to vss
tap diode                   sg13_lv_nmos 0.5 um / 8 um             above its zero-TC current (about 3 uA at tt) for the
                                                                   positive slope that offsets the replica
tap divider                 k = 0.285, about 146 kohm in all       R5 near 104 kohm, R6 near 41.6 kohm, Rth 29.7 kohm
Rv                          about 86 kohm                          sets the level, Iref 5.9 uA at tt
ring, noc_gen, Ch           as built                               shorter pull-downs did not help (see below)
==========================  =====================================  ======================================================

The level (Rv), the supply share (the ratio of R6 to R5 + R6) and the process share (the replica's resistor against the reference divider) are each one resistor or one ratio, so the final constants can be fitted on a new needed-bias map by changing resistor lengths only.

Charge path
~~~~~~~~~~~

At ss, 1.08 V, -20 C the hold switch MN4 (1 um / 0.13 um, gate at vdd) cannot carry 8 uA into a held node at 0.5 V, because its gate-source voltage is only 0.58 V and its source sits 0.5 V above the substrate. In a DC run its drain must rise to 1.72 V to pass that current, far above what the mirror can give. The held node sees only MN4, which is why a transmission gate cannot go across it: at ff, 1.32 V, 85 C a 1 um / 0.13 um PMOS beside MN4, held off with its source parked at vdd, leaks 3.7 nA into the node (0.34 nA at L = 0.5 um) against the 500 pA allowed, while MN4 alone leaks 14 pA at 0.18 V.

MN4 keeps its size, and its gate is bootstrapped in RESET and COUNT: a 100 fF cap_cmim charged to vdd is switched between the far node and MN4's gate, so the gate sits one supply above the far node. No oxide sees more than vdd plus the switch's drop. In HOLD the gate returns to vss and the far node is parked at vdd as now, so the hold leakage is unchanged (14 pA at ff, 1.32 V, 85 C and 0.18 V on the node). The phi1 transmission gate sits between the mirror and the far node, where its leakage does not reach Ch, so it is widened from 2 um / 1 um to 8 um / 4 um.

DC runs at 8 uA into a held node at 0.5 V (ss, 1.08 V):

==========================================  ============  ===========
Element                                     -20 C         85 C
==========================================  ============  ===========
MN4, gate at vdd                            1.22 V drop   not run
MN4, gate bootstrapped to 1.58 V            8.4 mV        9.4 mV
phi1 gate 2 um / 1 um (as built)            198 mV        not run
phi1 gate 8 um / 4 um                       30 mV         not run
==========================================  ============  ===========

The output mirror (four 6 um / 6 um units from a 6 um / 6 um diode, 2 uA in) gives 1.0 % less current at 0.70 V than at 0.30 V at ss, 1.08 V, -20 C. With the bootstrapped switch and the wider gate, the mirror's output sits about 40 mV above the held bias, 0.54 V at 0.5 V held, so a pulse loses well under 1 % of its charge at the highest held bias of the grid. The extra pedestal from the larger gate swing at the switch's turn-off is a level shift and goes into the fit.

Timeline
~~~~~~~~

The sequence is unchanged. During reset Ch is held at vss and the bootstrap capacitor charges to vdd. When the reset is released at 1.0 us the ring starts, Iref is gated into Ch for sixteen phi1 pulses, and HOLD is asserted by the 22nd period. The ring is as built, so Tring is the ring map's. It is 82.9 ns at ss, wcs, 1.08 V, -20 C and at most 84.5 ns (ss, wcs, 1.08 V, 85 C), where 22 periods end at 2.86 us, and 3.2 us at the 100 ns limit. The shortest is 45.2 ns at ff, bcs, 1.32 V, -20 C, well above the 15 ns floor. Every part of the law draws current only while the converter is enabled, and no current flows once the ring has stopped.

Headroom
~~~~~~~~

At 1.08 V and -20 C the tap diode takes 0.72 V and leaves 0.36 V on the tap divider at ss (0.37 V with wcs passives). The reference node sits between 0.27 V and 0.31 V, inside the opamp's input range. At ss with wcs passives, 1.08 V and 85 C the needed bias is 0.445 V, the tap divider keeps 0.34 V and the bootstrapped switch drops 9.4 mV. The mirror and the phi1 gate were not run at 85 C.

Mismatch
~~~~~~~~

Ten fixed-seed samples of the replica (tt, 27 C, 6 uA) gave sigma(Vgs,r) = 4.7 mV for four 1 um / 0.13 um instances in parallel and 5.5 mV for one 4 um device. Scaled by b over the drive, that is 0.61 % of the held bias. The larger drive halves the shares of the opamp's offset and the divider. Combined with the present 0.93 %, the held-bias sigma is estimated at 1.1 % to 1.2 %, 3.3 mV to 3.5 mV at 0.3 V. This estimate was not checked with a mismatch run of the circuit, and the tap diode's own mismatch (0.5 um x 8 um) is not yet included.

Layout
~~~~~~

- rppd: Rd of the ring, Rv, the tap divider and the reference divider in one array of equal-width segments, with a dummy at each end. The tap ratio and the reference ratios are common-centroid groups, since k and b are the law's two shares.
- replica: four separate 1 um / 0.13 um devices in a row with a dummy at each end, drawn like the pair's fingers.
- mirror: the diode, the four Iref units and the four replica units in one common-centroid row with dummies.
- cap_cmim: the ring's six capacitors from one unit, and Ch and the bootstrap capacitor beside MN4, with the far node's wiring kept away from Ch.

First-order error
~~~~~~~~~~~~~~~~~

``scripts/law_map.py`` is the calculator. It takes t1 from the ring map (or reruns the ring map's deck with resized pull-downs), runs vi_conv at every map point (DC, the tap diode resized in a scratch copy of the netlist, iout held at 0.3 V) together with a replica diode, and combines them as above, with the needed bias and its slope from the needed-bias map. It fits the level, k and b for the smallest worst error. At k = 0.17 and b = 0 it reproduces the present law's cal map within 0.1 dB at its extremes (-1.74 dB at ss, wcs, 1.32 V, -20 C and +1.74 dB at fs, 1.08 V, 85 C, against -1.72 dB and +1.83 dB in the cal map). It also gives Iref = 6.217 uA for the converter as built at tt, 1.2 V, 27 C.

The figures here are from commit 6964d3f, with the ring map and the needed-bias map as committed (make map at commit 59e1efe), schematic and typical mismatch-free models. The chosen law was evaluated with ``python3 scripts/law_map.py SCRATCH --diode 0.5,8 --replica-r 400 --into reference --tap 0.285 --share 0.22``. The calculator feeds the replica 0.6 V over a 104 kohm rppd (5.8 uA) where the proposal uses four mirror units (Iref). It also keeps the tap diode's current as built when it changes k. Both are first-order approximations.

The chosen law's worst points are sf at 1.32 V (-20 C and 85 C) and ss with wcs passives at 1.08 V and 85 C, each at -0.78 dB, and ff with bcs passives at 1.32 V, +0.78 dB at 27 C and +0.75 dB at 85 C. The present law is shown from the same calculator. The reset-level alternative is described below.

======================================  ===========  =========  ==========  ==========  ===========
Point                                   Needed (mV)  Held (mV)  Error (dB)  Present     Reset level
======================================  ===========  =========  ==========  ==========  ===========
tt, 1.08 V, 27 C                        363.3        359.2      -0.13       +1.19       +0.14
tt, 1.20 V, 27 C                        296.4        293.7      -0.09       +0.34       +0.12
tt, 1.32 V, 27 C                        240.2        239.2      -0.04       -0.50       +0.06
ss, 1.08 V, 27 C                        435.8        441.6      +0.17       +1.01       +0.07
ss, 1.20 V, 27 C                        361.6        364.3      +0.09       -0.02       -0.03
ss, 1.32 V, 27 C                        300.7        300.5      -0.01       -1.11       -0.19
ff, 1.08 V, 27 C                        295.5        289.8      -0.17       +1.40       +0.30
ff, 1.20 V, 27 C                        234.2        234.5      +0.01       +0.87       +0.40
ff, 1.32 V, 27 C                        182.2        187.6      +0.21       +0.27       +0.45
sf, 1.08 V, 27 C                        403.2        391.4      -0.37       +0.70       -0.17
sf, 1.20 V, 27 C                        336.9        322.4      -0.53       -0.36       -0.36
sf, 1.32 V, 27 C                        281.2        264.7      -0.63       -1.39       -0.55
fs, 1.08 V, 27 C                        323.0        329.6      +0.20       +1.66       +0.50
fs, 1.20 V, 27 C                        255.5        267.6      +0.42       +1.09       +0.65
fs, 1.32 V, 27 C                        198.9        215.9      +0.64       +0.46       +0.74
ss, wcs, 1.08 V, -20 C (locked)         437.1        425.8      -0.35       +0.47       -0.59
ss, wcs, 1.08 V, 27 C (locked)          436.4        420.3      -0.47       +0.39       -0.51
ss, wcs, 1.08 V, 85 C (locked)          444.5        416.0      -0.78       +0.18       -0.64
ff, bcs, 1.32 V, -20 C (locked)         183.7        198.3      +0.60       +0.50       +0.77
ff, bcs, 1.32 V, 27 C (locked)          183.3        204.4      +0.78       +0.72       +0.98
ff, bcs, 1.32 V, 85 C (locked)          191.5        212.6      +0.75       +0.77       +0.95
ss, bcs, 1.08 V, -20 C (crossing)       441.4        468.1      +0.74       +1.37       +0.39
ff, wcs, 1.32 V, 85 C (crossing)        191.1        177.7      -0.48       -0.26       -0.22
ss, wcs, 1.32 V, -20 C (crossing)       298.0        281.1      -0.69       -1.74       -0.98
ff, bcs, 1.08 V, 85 C (crossing)        307.9        316.4      +0.19       +1.50       +0.57
tt, res bcs, 1.20 V, 27 C               298.9        314.5      +0.57       +0.93       +0.72
tt, res wcs, 1.20 V, 27 C               294.4        276.3      -0.66       -0.12       -0.39
tt, cap bcs, 1.20 V, 27 C               295.5        293.7      -0.06       +0.34       +0.13
tt, cap wcs, 1.20 V, 27 C               298.7        293.8      -0.17       +0.27       +0.04
======================================  ===========  =========  ==========  ==========  ===========

The worst errors of the variants that were run, each fitted the same way:

=============================================================  ===========  =================================
Variant                                                        Worst (dB)   Limited by
=============================================================  ===========  =================================
present law, k = 0.17                                          1.74         supply against process
one tap ratio, k = 0.145                                       1.33         ss, wcs and ff, bcs at 1.32 V  
tap diode at L = 0.13 um (4 um or 1 um wide)                   1.41, 1.36   its temperature slope
reset level b Vgs,r, tap diode 2 um x 4 um (b = 0.10)          1.15         sf and fs
replica in the reference, tap diode 2 um x 4 um (b = 0.06)     1.09         temperature caps b
same, tap diode 1 um x 4 um, 0.5 um x 4 um                     0.96, 0.85
same, tap diode 0.3 um x 4 um, 0.15 um x 4 um                  0.77, 0.75   small diode area
same, tap diode 0.5 um x 8 um (chosen)                         0.78         PMOS, rppd
same, replica at 23 uA or 1.45 uA in place of 5.8 uA           0.78, 0.81
reset level b Vgs,r, tap diode 0.5 um x 8 um (b = 0.40)        0.98         ff, bcs and ss, wcs at 1.32 V
ring pull-downs 8 um / 1 um, replica in the reference          1.25         temperature
=============================================================  ===========  =================================

A reset level from the replica was rejected. It comes within 0.2 dB of the chosen law only at b = 0.40, which sets Ch to about 170 mV through a divider that must settle 10 pF during reset, and it leaves 0.98 dB at two corners. Pull-downs at 0.13 um were rejected from a probe of the ring map's deck at nine points: with 4 um / 0.13 um, t1 moved by 1.132, 0.878, 1.054 and 0.948 at ss, ff, sf and fs (1.2 V, 27 C), hardly more than the 1 um ring, and fell 12 % from -20 C to 85 C where the 1 um ring rises 5 %. The ring's trip point sits inside a logarithm, so it carries only a fraction of any threshold shift, and the process gain has to come from the converter.

What is left for sizing: the chosen law is within ±0.78 dB at every point before extraction and mismatch. Shifted by the extracted core's loss at ss (up to 0.6 dB), the ss points with wcs passives would reach about -1.4 dB, so the final fit must aim the slow corners high by the measured extraction offsets. The calculator's ``--loss`` option subtracts such an offset per MOS corner before the fit. With 0.6 dB at ss as measured at the slow crossing and 0.3 dB at tt and sf, 0.15 dB at fs and none at ff, which are assumed and not measured, the same law refits (commit 8ab589f) to k = 0.31 and b = 0.25 with a worst error of 0.86 dB after the loss (ss, wcs, 1.32 V, -20 C and ss, bcs, 1.08 V, -20 C). The held bias then reaches 494 mV at ss, bcs, 1.08 V, -20 C, within the 0.5 V that the charge path was checked for. Those offsets and the drivers' new needed-bias map are inputs to that fit, and neither was available here. None of this has been run in the whole circuit, in the tx bench or with extraction. The bootstrap switch, the replica's mirror feed, the resized tap and the reference summing have no schematic yet.
