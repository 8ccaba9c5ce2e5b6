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
