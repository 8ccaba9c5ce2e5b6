Calibration law
===============

The held bias is the charge that the converter's current Iref puts on Ch during sixteen charge phases of the ring:

.. math::

   V_{hold} = \frac{16 \, I_{ref} \, t_1}{C_h}, \qquad
   I_{ref} = M \, \frac{V_{ref} - k \, (v_{ddpa} - V_{gs,d})}{R_v + R_{th}}, \qquad
   V_{ref} = \frac{v_{bg}}{3} + b \, V_{gs,r}

t1 is the width of one phi1 pulse, M = 4 the mirror ratio and Ch the hold node's whole capacitance, 10.48 pF: the 6.74 pF hold capacitor with both output cores' coupling capacitors, gates and wiring, which hang on the node in either range. The converter's loop holds Vref at the top of Rv, and Rv returns to a tap of an rppd divider that hangs from vddpa below a diode-connected NMOS (gate voltage Vgs,d), with ratio k and Thevenin resistance Rth. Vgs,r is the gate voltage of a diode-connected replica at the output pair's length (L = 0.13 um), summed into the reference with the share b. The reset level is vss.

The tap carries the supply gain, the replica carries the NMOS process gain at the pair's own length, and the ring's charge phase adds its own share of both. The rppd corner cancels between the ring's Rd and Rv + Rth to the ring's residue, and the cap_cmim corner cancels between the ring's capacitors and Ch.

================  ==============  ==========================================================
Constant          Value           Set by
================  ==============  ==========================================================
k                 0.315           R6 / (R5 + R6)
b                 0.2575          R2 against the reference's total conductance
vbg share         1/3             R1 against the reference's total conductance
Rv + Rth          103.4 kohm      the level
================  ==============  ==========================================================

The constants were fitted with ``scripts/law_map.py`` over the needed-bias map (see Fit). At tt, 1.2 V, 27 C the replica's gate voltage is 375.8 mV and Iref is 6.09 uA into 0.3 V (law_map.py, DC, the converter as drawn).

Converter
---------

vi_conv is the two-stage Miller opamp, an NMOS follower (5 um / 1 um) and Rv, with a PMOS mirror of 6 um / 6 um units (one diode, four output units and one replica unit).

=================  =======================================  ===================================================================
Device             Size                                     Reason
=================  =======================================  ===================================================================
R1                 rppd 1 um x 792.7 um (206 kohm)          vbg share 1/3, 1 um wide since an error in Vref counts about twice
R2                 rppd 1 um x 1026.0 um (267 kohm)         replica share b
R3                 rppd 1 um x 645.7 um (168 kohm)          vss share, 68.7 kohm into the opamp's gate in all
M16                sg13_lv_nmos 10 um / 0.13 um             cuts R3 and the replica from vss with vi_en low
M17 to M20         four sg13_lv_nmos 1 um / 0.13 um         replica, separate instances, the pair's length
M12                one mirror unit (6 um / 6 um)            feeds the replica with about Iref / 4
M11                sg13_lv_nmos 0.5 um / 8 um               tap diode above its zero-temperature-coefficient current
R5, R6             rppd 0.5 um x 192.4 um, 2 um x 353.8 um  100.0 kohm and 46.0 kohm, k = 0.315, Rth 31.5 kohm
R4 (Rv)            rppd 2 um x 552.8 um (71.9 kohm)         sets the level
M10                sg13_lv_pmos 2 um / 0.13 um              tap switch from vddpa
=================  =======================================  ===================================================================

The replica runs at about 0.37 uA/um, in weak inversion, where its gate voltage moves with the NMOS corner much as the pair's does and falls with temperature. The tap diode at 0.5 um x 8 um runs above its zero-temperature-coefficient current, so its gate voltage rises with temperature and offsets the replica. The replica is fed from one mirror unit and not from four, because each unit on the mirror's gate slows the converter's start (see Timeline). Its current barely moves its gate voltage.

With vi_en low, M9 parks the mirror's gate at vdd, the opamp's bias is cut, M10 opens the tap divider, and M16 opens the low side of R3 and of the replica. No DC path is then left from vbg, vdd or vddpa through the converter. M16 drops about 1 mV at the 8 uA that it carries, which lifts Vref by under 1 mV and goes into the fit.

The converter's loop was run in the vi_loop bench at tt, ss and ff (schematic, the law as built): phase margin 73.2 degrees at tt, 81.5 at ss and 62.3 at ff, unity gain near 2.8 MHz. The voltage at the top of Rv is now Vref (0.296 V at tt, 0.322 V at ss, 0.269 V at ff) and no longer vbg/3, so the vi_rv row holds the voltage at the top of Rv to the summed reference within 4 mV. The loop's error is -0.05 mV to +0.14 mV at tt, ss and ff (vi_loop bench, commit 21af79a with the bench's error print). With vi_en low at ff, bcs, 1.32 V, 85 C a DC run of vi_conv draws 21 nA from vbg (the divider drew 1.9 uA before M16), 85 nA from vdd and 7 nA from vddpa.

Charge path
-----------

The integrator gates Iref into Ch through the phi1 transmission gate (MN1 8 um, MP1 4 um, L = 0.13 um) and the hold switch MN4 (1 um / 0.13 um). MN4 is the only device on the held node, because a PMOS there leaks too much at ff and 85 C. With its gate at vdd, MN4 could not pass 8 uA into a held node near 0.5 V at ss, 1.08 V, -20 C. Its gate is therefore bootstrapped above the far node (the node between the phi1 gate and MN4) in RESET and COUNT.

============  =======================================  =============================================================
Device        Size                                     Reason
============  =======================================  =============================================================
C2            cap_cmim 5.16 um (40 fF), boost to far   carries the charge that lifts the gate above far
C3            cap_cmim 4.08 um (25 fF), boost to vss   the gate follows far by about 0.6, not 1
C4            cap_cmim 7.3 um (80 fF), far to vss      holds far above about -0.3 V when the gate falls in HOLD
MP8           sg13_lv_pmos 2 um / 0.13 um              charges C2 to vdd in RESET
MN8           sg13_lv_nmos 0.5 um / 0.13 um            gate to vss in HOLD and DONE
MP9, MP10     sg13_lv_pmos 0.3 um / 0.13 um, 0.5 um    the well of MP8 and MP11 follows the higher of vdd and boost
MP11, MN9     0.3 um / 0.13 um                         inverter on the well rail, so the off MP8 has its gate at boost
============  =======================================  =============================================================

In RESET, int_rst holds far at vss through MN3 and MP8 holds the gate (boost) at vdd, so C2 charges to vdd. The far node sits at vss for the whole reset, so the charge is renewed at every reset and nothing has to survive a standby: a standby holds the sequencer in RESET with MP8 on. When COUNT starts, MP8's gate rises to the well rail and boost floats at vdd plus about 0.6 times the far node's voltage. In HOLD, MN8 pulls boost to vss at once, and the far node is parked at vdd two inverter delays later, so MN4 sees Vgs = -Vhold as before.

The per-pulse charge was taken from scratch decks (not kept) of the integrator as drawn with its converter (k = 0.300, b = 0.250, Rv 76.5 kohm, a few percent from the final Iref), noc_gen and pa_core as the load (ideal clock of the sequencer's timeline, release at 1 us, the 20 fF and 10 fF wire loads, schematic, phi1 high 50 ns at 1.08 V and 40 ns or 25 ns at 1.32 V to reach the highest held bias of the grid and beyond). The charge into Ch is integrated through a 0 V probe in series with MN4, the mirror's charge through a probe at iin, and the reference is the mirror's DC current into a fixed voltage at the pulse's starting level times the phi1 width.

Two terms move the charge of a pulse with the held level. The first is linear. The iin node (mirror drains, both gates and the wire) swings between the dump level (about Iref x 39 kohm) and the held level at every pulse, so a pulse gains charge at a low held level and loses it at a high one. The slope is about 6 % of a pulse's charge over 0.4 V, the same as with the 2 um / 1 um gate, and it is a level term that the law's fit and the model's cin term absorb. The second is the headroom loss, the departure from that straight line, which the charge path must hold under 1 % of a pulse's charge.

=====================  ====================  =============================  ===================================  =========
Point                  Last pulse starts at  Headroom loss (from the line)  Charge into Ch against the mirror's  Hold step
=====================  ====================  =============================  ===================================  =========
ss, 1.08 V, -20 C      455 mV                0.61 %                         0.7 %                                -0.18 mV
ss, 1.08 V, -20 C      491 mV                1.50 %                         1.3 %
ss, wcs, 1.08 V, 85 C  431 mV                0.24 %                         0.4 %                                -0.34 mV
ss, 1.32 V, -20 C      365 mV                0.08 %                         0.2 %                                -0.69 mV
ff, 1.32 V, 85 C       156 mV                1.30 %                         -2.6 % (gain)                        -1.26 mV
=====================  ====================  =============================  ===================================  =========

The highest held bias of the grid is about 0.50 V (ss with bcs passives, 1.08 V, -20 C, with the slow corners aimed 0.6 dB high), where the last pulse starts near 0.47 V and the headroom loss is about 1 %. At 85 C and at 1.32 V the loss stays well under 1 %. At ff, 1.32 V, 85 C the charge curve bends by about 1 % over the calibration with no headroom limit in sight (the boost is at 1.35 V over 0.16 V held), so that figure is curvature of the exchange term rather than a loss.

Every device of the bootstrap stays under 1.55 V across any two terminals in the same runs, through RESET, COUNT, HOLD and a second RESET. The largest figures are the boost node against vss (MN4's gate to its bulk, C3, MN8) with 1.54 V at ss, 1.32 V, -20 C at 0.39 V held, beyond the 0.33 V that the grid needs at 1.32 V, and 1.39 V at ff, 1.32 V, 85 C. The far node dips to no lower than about -0.13 V when the gate falls in HOLD (MP4 sees 1.45 V at ff).

The hold bench at ff, bcs, 1.32 V, 85 C (``signoff sim hold --corner ff --at temp=85``, schematic pa_core, a scratch configuration without pa_core's layout, the law as built) gives:

===================================================  ==========  ===========
Figure                                               Value       Limit
===================================================  ==========  ===========
held bias, first calibration                         202.81 mV
droop over 100 us                                    0.155 mV    5 mV
second calibration against the first (recal)         0.734 mV    5 mV
after standby and wake against the first (cycle)     0.605 mV    2 mV
wake to cal_done                                     2.1 us
wake energy                                          1.70 nJ
===================================================  ==========  ===========

The second calibration reads higher than the first because the converter has 1.5 us to start before it, where the first has 0.9 us (see Timeline).

Timeline
--------

The sequence is unchanged. A wake raises tx_en with cal_rst_n low for at least 1 us, and vi_en follows tx_en in RESET, so the converter starts at the wake and Ch is held at vss. After the release, the synchroniser's two periods and two more periods of RESET pass before COUNT, Iref is gated into Ch for sixteen phi1 pulses, and HOLD is asserted by the 22nd period. The ring is as built, with the ring map's period.

The converter starts from zero current at vi_en, and its mirror's gate must slew down from vdd. In the scratch decks above, with vi_en at 0.1 us, the mirror's current at ss, wcs, 1.08 V, 85 C was 3 % short of its DC value at 1.0 us, 1.3 % short at 1.1 us and within 0.2 % by 1.3 us, and at ss, 1.08 V, -20 C 0.4 % short at 1.0 us. COUNT starts four ring periods after the release, at 1.2 us or later in the benches.

A release after 10 us in place of 1 us (a scratch copy of the cal bench, schematic, the law as built) moved the held bias by 0.74 mV at ff, bcs, 1.32 V, 85 C (203.55 mV against 202.81 mV in the cal map) and by 0.02 mV at ss, wcs, 1.08 V, 85 C (438.47 mV against 438.45 mV). The converter's start therefore costs at most 0.74 mV, 0.03 dB, at the fast corner.

Needed bias
-----------

``make map`` finds the gate bias that gives -12 dBm (pa_core and pa_network into 50 ohm, schematic, a secant search of at most six runs a point) at every MOS corner of the kit at 1.08 V, 1.2 V and 1.32 V and -20 C, 27 C and 85 C, at each passive corner alone, at the locked corners and at the crossings. The table is doc/map/needed_bias.rst.

Fit
---

``scripts/law_map.py`` is the first-order calculator. It takes t1 from the ring map, runs vi_conv as drawn at every map point (DC, iout held at 0.3 V), and scales Iref by the drive for other values of k and b, with vbg's share held at 1/3 and the tap divider's total held. It fits the level, k and b for the smallest worst error, and prints the resistor values that give them. The extracted core reads about 0.6 dB below the schematic at ss, so the fit subtracts 0.6 dB at every ss point (``--loss ss=0.6``). The other corners' extraction offsets are not known and are taken as zero.

The fit ran in two steps on the final needed-bias map. The calculator alone gave k = 0.300, b = 0.245 with a worst error of 0.91 dB after the ss offset. Six whole-circuit points (cal bench) then read 0.6 % to 1.5 % below the calculator, more at a high held bias, because of the iin exchange and the far node's 80 fF. That ratio was fitted as 1.018 - 0.079 Vhold, and the refit with it gave k = 0.315 and b = 0.2575, the values drawn, with a predicted worst of 0.90 dB after the ss offset.

Held bias against the needed bias
---------------------------------

``scripts/cal_map.py`` runs the whole circuit with the carrier off (the cal bench, schematic, the tx bench's timeline) through signoff sim at every map point, and sets the held bias beside the needed bias. The error column is the difference times the slope, the first-order distance of the output power from -12 dBm on the schematic. At ss it includes the 0.6 dB that the fit aims high for the extracted core.

The table is from ``python3 scripts/cal_map.py`` at the commit that added it, over all 59 points of the final needed-bias map, run in two halves at two jobs each. On the schematic the error runs from -0.93 dB (ff, wcs, 1.32 V, 85 C) to +1.53 dB (ss, bcs, 1.08 V, -20 C). Less the 0.6 dB aimed at ss, every point lies within 1.0 dB, the worst at -0.995 dB:

==========================================  ===========  =========  ==========  ================
Point                                       Needed (mV)  Held (mV)  Error (dB)  Less ss aim (dB)
==========================================  ===========  =========  ==========  ================
ss, wcs, 1.32 V, -20 C (crossing)           303.2        293.5      -0.40       -0.995
ss, wcs, 1.08 V, 85 C (locked)              450.2        438.5      -0.33       -0.93
ff, wcs, 1.32 V, 85 C (crossing)            188.3        162.2      -0.93       -0.93
sf, 1.32 V, 85 C                            289.5        271.2      -0.66       -0.66
tt, rppd bcs, 1.20 V, 27 C                  302.2        325.7      +0.86       +0.86
ss, bcs, 1.08 V, -20 C (crossing)           454.0        505.2      +1.53       +0.93
==========================================  ===========  =========  ==========  ================

The remaining spread is the rppd residue of the ring (tt with bcs and wcs rppd reads +0.86 dB and -0.49 dB) and the PMOS, which nothing in the law follows (sf at 1.32 V). The extraction offsets of tt, ff, sf and fs are not known and were taken as zero, so the figures after extraction are a prediction. The tx bench on the extracted core (the sign-off run in a clean clone of commit dbe1ad6) reads -12.83 dBm to -11.61 dBm over the locked corners at three temperatures and -13.33 dBm to -11.15 dBm over the crossings, so the fast corner with wcs passives is 0.17 dB inside the window and the slow corner with bcs passives lands 0.85 dB high.

.. include:: map/cal_map.rst

Spread budget
-------------

.. include:: spread_budget.rst

Mismatch
--------

.. include:: mismatch.rst

Earlier laws
------------

The law before this one had a single tap ratio (k = 0.17) and no replica. It over-corrected the supply and under-corrected the process, so the crossing of slow silicon with high supply and wcs passives (ss, 1.32 V, -20 C) held 0.255 V against 0.298 V needed and read -14.35 dBm in the tx bench on the extracted core. Three attempts on that crossing are recorded in doc/attempts/. A reset level from the replica was rejected because it came within 0.2 dB of the chosen law only at b = 0.40, with a divider that would have to settle Ch during reset. Ring pull-downs at 0.13 um were rejected because the ring's trip point sits inside a logarithm and carries only a fraction of a threshold shift, and t1 then fell with temperature where the 1 um ring rises.
