regcpa datasheet
================

regcpa is a 403.5 MHz class-C power amplifier with an open-loop bias calibration, on IHP SG13G2. A pseudo-differential cascoded NMOS pair drives a tapped-capacitor match, third-harmonic traps, a common-mode second-harmonic trap and a lattice balun into a 50 ohm antenna. Before each transmission a three-stage ring oscillator on the PA supply runs for exactly sixteen periods. During the high phase of each period a current derived from the bandgap voltage charges a 10 pF hold capacitor, and the held voltage biases the output pair. The ring then stops and the reference powers down.

pa_core (drivers, coupling and bias parts, the cascoded pair and the match capacitors) is drawn in Magic. Unless a figure says otherwise, it comes from the sign-off run named in the corner tables, which simulates the extracted pa_core (capacitance only) and every other block on its schematic with estimated wire loads.

Operating conditions
--------------------

============================  =====================  ==============================
Quantity                      Value                  Note
============================  =====================  ==============================
Carrier                       403.5 MHz              200 mV peak each side, 50 ohm
vdd, vddpa                    1.08 V to 1.32 V       tied on the board
Temperature                   -20 C to 85 C
vbg                           0.6 V                  from 1 kohm
Antenna                       50 ohm                 single-ended
============================  =====================  ==============================

Corners
-------

======  =======  =======  ======  ======
Corner  MOS      Supply   rppd    MIM
======  =======  =======  ======  ======
tt      typical  1.2 V    typ     typ
ss      slow     1.08 V   wcs     wcs
ff      fast     1.32 V   bcs     bcs
======  =======  =======  ======  ======

Each corner is run at -20 C, 27 C and 85 C. The mismatch run is ten fixed-seed samples at tt and 27 C.

Calibration
-----------

The held bias is

.. math::

   V_{hold} = \frac{16 \, I_{ref} \, t_1}{C_h}, \qquad I_{ref} = 4 \, \frac{v_{bg}/3 - k \, (v_{ddpa} - V_{gs,d})}{R_v + R_{th}}

where t1 is the charge phase of an rppd-loaded NMOS ring, k = 0.17 is the ratio of an rppd divider that hangs from vddpa through a diode-connected NMOS, and Ch is 10 pF. The ring's rise time is set by an rppd resistor and two cap_cmim per stage, so both corners cancel against Rv and Ch, while the ring's trip point and the diode follow the NMOS threshold. The derivation, the fit against the needed-bias map and the mismatch figures are in doc/calibration.rst. Iref is 6.2 uA at tt, 1.2 V, 27 C (scripts/converter_mismatch.py, schematic).

The sequence runs from the release of cal_rst_n: two clock periods of synchroniser, two of RESET, sixteen phi1 pulses in COUNT, one period of HOLD, then DONE with the ring and the reference off. It takes 22 ring periods, which is 1.7 us at the slowest corner point (ss, 1.08 V, -20 C with wcs passives, 79 ns, cal map).

=========  =======  =====  =======  =========  ====  ========
State      ring_en  vi_en  int_rst  charge_en  hold  cal_done
=========  =======  =====  =======  =========  ====  ========
RESET      1        1      1        0          0     0
COUNT      1        1      0        1          0     0
HOLD       1        1      0        0          1     0
DONE       0        0      0        0          1     1
=========  =======  =====  =======  =========  ====  ========

charge_en changes on the falling clock edge, so every phi1 pulse is a whole charge phase of the ring. cal_rst_n resets the sequencer without a clock, which restarts a ring that DONE has stopped. A stopped ring rests with every node at vddpa and draws only leakage.

Results
-------

.. include:: corners.rst

The calibrated output power spans -12.40 dBm (ss, 85 C) to -11.25 dBm (ff, 85 C) over the locked corners, and -12.09 dBm to -11.55 dBm over the ten mismatch samples, a spread of 1.14 dB against the specification's 3 dB and its 1.5 dB stretch. The held bias runs from 0.199 V (ff, -20 C) to 0.444 V (ss, 85 C), and its mismatch sigma is 4.1 mV. doc/calibration.rst sets the held bias beside the bias that each point needs. The uncalibrated spread, from the real-number model, is not built yet.

Crossings
---------

The specification's ranges also allow slow silicon at high supply, fast silicon at low supply, and each MOS corner with the opposite passives. signoff/crossings.toml runs the tx bench there (extracted core, commit 0f3d509), and its rows hold the output power within -12 dBm plus or minus 1.5 dB, the efficiency at 18 %, both harmonics at -25 dBc, and the sixteen pulses.

=================  =======  ========  ====  ==========  =======  ========  ========  ======
Crossing           Supply   Temp      R, C  Pout (dBm)  Eff (%)  H2 (dBc)  H3 (dBc)  Pulses
=================  =======  ========  ====  ==========  =======  ========  ========  ======
ss, high supply    1.32 V   -20 C     wcs   -14.35      25.0     -37.1     -49.1     16
ff, low supply     1.08 V   85 C      bcs   -10.90      45.1     -42.3     -58.5     16
ss, bcs passives   1.08 V   -20 C     bcs   -11.83      43.2     -43.5     -64.9     16
ff, wcs passives   1.32 V   85 C      wcs   -12.40      30.7     -37.8     -51.0     16
=================  =======  ========  ====  ==========  =======  ========  ========  ======

The first crossing misses the output-power window and is pending. The short benches at the same four points (a scratch copy of that configuration with the vi_loop, driver_loop and startup benches, ``signoff sim`` at commit 1ee38f2, schematic) all work: the converter's phase margin is 64 deg to 76 deg and its follower keeps at least 0.26 V (ss with bcs passives), the driver's phase margin is 78 deg to 85 deg with 22 uA to 130 uA a driver, and start-up takes 0.41 us to 0.50 us.

Output-pair stress
------------------

Each side is a cascode of two sg13_lv NMOS with the upper gate at vdd. The largest voltage across any two terminals of either device, drain-bulk aside, is 1.39 V (lower gate-drain, ff, 85 C), against the 1.65 V rating. The drain-bulk junction of the upper device sees the whole drain swing (up to 2.29 V at ff, 85 C), since sg13_lv devices sit in the substrate; no row holds it. The stress table above is printed by the tx bench at every point.

Blocks
------

==========  =====================================================================
Block       Content
==========  =====================================================================
pa_driver   CMOS inverter 3 um / 7.5 um at L = 0.4 um, 62 kohm rppd feedback
pa_core     1 pF input coupling, 200 fF gate coupling (top plate on the gate),
            90 kohm bias resistors, cascoded pair 2 um (lower) and 6 um (upper)
            at 0.13 um in 2 fingers, C1 126 fF, C2 15 fF; drawn, 4,965 um2
pa_network  600 nH tanks, lattice balun 145 nH and 0.95 pF, third-harmonic traps
            at the drains 295 nH and 59 fF, common-mode trap 51 fF and 378 nH
ring_osc    three stages of 9.4 kohm rppd, 2 x 1.2 pF cap_cmim and a 4 um / 1 um
            NMOS with an enable switch; a fourth stage copies the trip for clk
noc_gen     NAND of clk and charge_en into cross-coupled NORs, L = 0.7 um delays
integrator  transmission-gate steering, 39 kohm dump, NMOS hold switch,
            far side pulled to vdd in HOLD and DONE, Ch 10 pF
opamp       two-stage Miller, PMOS input pair 64 um / 4 um, rppd-biased tail
vi_conv     vbg/3 divider, 5 um / 1 um follower, Rv 33 kohm to a tap of vddpa
            (k = 0.17, through an NMOS diode), mirror ratio 4 of 6 um squares
==========  =====================================================================

==================================================  ==========================  =======================================
Figure                                              Value                       Run
==================================================  ==========================  =======================================
driver loop phase margin                            79 deg to 84 deg            driver_loop bench, signoff run above
converter loop phase margin                         63 deg to 80 deg            vi_loop bench, signoff run above
Iref, tt                                            6.2 uA                      scripts/converter_mismatch.py
start-up after the supply ramp                      0.45 us to 0.49 us          startup bench, signoff run above
ring period                                         44 ns to 79 ns              doc/map/cal_map.rst, ``make map``
needed bias at every corner point                   doc/map/needed_bias.rst     ``make map``
output power against bias and supply                see doc/map/pa_map.rst      ``make map``
non-overlap gap tgap                                0.41 ns to 0.87 ns          block decks while designing, not kept
hold-node leakage, ff, 85 C, Vhold 0.17 V           18 pA                       block deck while designing, not kept
reset residue on Ch after 1 us, from 0.6 V          below 0.5 uV                block deck while designing, not kept
==================================================  ==========================  =======================================

The ring's figures in this table come from the cal map; the other block figures from earlier design steps were not run again on the present blocks.

The driver's length of 0.4 um keeps Vthn + abs(Vthp) at 0.78 V at ss and -20 C (0.13 um gives 1.01 V), so the self-biased inverter stays in strong inversion at 1.08 V. The hold switch's far side is pulled to vdd once the switch is off, so the held node is the switch's source with Vgs = -Vhold. The leakage into Ch is then 18 pA at ff, 85 C with Vhold = 0.17 V. It rises steeply below a held level of about 0.11 V, which the calibration never reaches.

Open items
----------

The real-number model, the sequencer's logic bench and flow, the crossing at ss, 1.32 V, -20 C, and the held bias's mismatch sizing target are open. signoff/pending lists each with its reason.

Layout
------

.. image:: layout/pa_core.png

pa_core measures 4,965 um2. The halves mirror about the centre line, each cascode sits between dummies, and a substrate tie ring surrounds the cell. The bias and feedback resistors are drawn as series segments.
