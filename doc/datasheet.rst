regcpa datasheet
================

regcpa is a 403.5 MHz class-C power amplifier with an open-loop bias calibration, on IHP SG13G2. A pseudo-differential cascoded NMOS pair drives a tapped-capacitor match, third-harmonic traps, a common-mode second-harmonic trap and a lattice balun into a 50 ohm antenna. Before each transmission a three-stage ring oscillator on the PA supply runs for exactly sixteen periods. During the high phase of each period a current derived from the bandgap voltage charges a 10 pF hold capacitor, and the held voltage biases the output pair. The ring then stops and the reference powers down.

Every figure below is from a schematic simulation with estimated wire loads. No block is drawn yet.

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

   V_{hold} = \frac{I_{ref} \cdot 16 \cdot (T_{ring}/2 - t_{gap})}{C_h}, \qquad I_{ref} = 4 \cdot \frac{v_{bg}/3}{R_v}

with Rv of about 91 kohm (rppd), a mirror ratio of 4 and Ch of 10 pF (cap_cmim). The ring's load capacitors are cap_cmim too, so the capacitor corner cancels in Tring/Ch. Iref is 8.9 uA at tt, 27 C (vi_loop bench).

The sequence runs from the release of cal_rst_n: two clock periods of synchroniser, two of RESET, sixteen phi1 pulses in COUNT, one period of HOLD, then DONE with the ring and the reference off. It takes 22 ring periods, which is 1.7 us at the slowest corner point (ss, 1.08 V, 76.9 ns, from the ring map).

=========  =======  =====  =======  =========  ====  ========
State      ring_en  vi_en  int_rst  charge_en  hold  cal_done
=========  =======  =====  =======  =========  ====  ========
RESET      1        1      1        0          0     0
COUNT      1        1      0        1          0     0
HOLD       1        1      0        0          1     0
DONE       0        0      0        0          1     1
=========  =======  =====  =======  =========  ====  ========

charge_en changes on the falling clock edge, so every phi1 pulse is a whole high phase of the ring. cal_rst_n resets the sequencer without a clock, which restarts a ring that DONE has stopped.

Results
-------

.. include:: corners.rst

The calibrated output power spans -14.56 dBm (ff, -20 C) to -11.05 dBm (mismatch sample 5), a spread of 3.51 dB against the specification's 3 dB. Two terms dominate. The ring's period at ff follows the fast process less than the output pair does, so the held bias at ff is about 25 mV short of what -12 dBm needs. The ring's period also moves only 3 % between -20 C and 85 C at tt, while the pair at a fixed bias gains about 1 dB from cold to hot. The sensitivity map (doc/map/) gives the pair's slope near -12 dBm as 0.04 dB/mV to 0.06 dB/mV at every corner, so the pair is current-limited there and the bias errors pass almost unattenuated into the output power. The uncalibrated spread, from the real-number model, is not built yet.

Output-pair stress
------------------

Each side is a cascode of two sg13_lv NMOS with the upper gate at vdd. The largest voltage across any two terminals of either device, drain-bulk aside, is 1.26 V (ss, -20 C), against the 1.65 V rating. The drain-bulk junction of the upper device sees the whole drain swing (up to 2.09 V), since sg13_lv devices sit in the substrate. The stress table above is printed by the tx bench at every point.

Blocks
------

==========  =====================================================================
Block       Content
==========  =====================================================================
pa_driver   CMOS inverter 3 um / 7.5 um at L = 0.4 um, 30 kohm rppd feedback
pa_core     1 pF input coupling, 25 fF gate coupling, 30 kohm bias resistors,
            cascoded pair 6 um / 0.13 um in 2 fingers, C1 0.44 pF, C2 0.19 pF
pa_network  400 nH tanks, lattice balun 88.2 nH and 1.76 pF, third-harmonic traps
            43.2 nH and 0.4 pF, common-mode trap 0.6 pF and 32.4 nH
ring_osc    NAND and two inverters, 0.73 pF cap_cmim per stage, output buffer
noc_gen     NAND of clk and charge_en into cross-coupled NORs, L = 0.7 um delays
integrator  transmission-gate steering, 39 kohm dump, NMOS hold switch,
            far side pulled to vdd in HOLD and DONE, Ch 10 pF
opamp       two-stage Miller, PMOS input pair, rppd-biased tail
vi_conv     vbg/3 divider, 5 um / 1 um follower, Rv 91 kohm, mirror ratio 4
==========  =====================================================================

==================================================  ==========================  =======================================
Figure                                              Value                       Run
==================================================  ==========================  =======================================
driver current, tt                                  67 uA each                  driver_loop bench, signoff run above
driver loop phase margin                            81 deg to 84 deg            driver_loop bench, signoff run above
converter loop phase margin                         69 deg to 71 deg            vi_loop bench, signoff run above
Iref, tt                                            8.9 uA                      vi_loop bench, ``signoff sim`` at tt
start-up after the supply ramp                      0.07 us to 0.11 us          startup bench, signoff run above
ring period                                         see doc/map/ring_map.rst    ``make map``
output power against bias and supply                see doc/map/pa_map.rst      ``make map``
non-overlap gap tgap                                0.41 ns to 0.87 ns          block decks while designing, not kept
hold-node leakage, ff, 85 C, Vhold 0.17 V           18 pA                       block deck while designing, not kept
reset residue on Ch after 1 us, from 0.6 V          below 0.5 uV                block deck while designing, not kept
==================================================  ==========================  =======================================

The driver's length of 0.4 um keeps Vthn + abs(Vthp) at 0.78 V at ss and -20 C (0.13 um gives 1.01 V), so the self-biased inverter stays in strong inversion at 1.08 V. The hold switch's far side is pulled to vdd once the switch is off, so the held node is the switch's source with Vgs = -Vhold. The leakage into Ch is then 18 pA at ff, 85 C with Vhold = 0.17 V. It rises steeply below a held level of about 0.11 V, which the calibration never reaches.

Open items
----------

The spread goal, the real-number model, the sequencer's logic bench and flow, and the layout of pa_core are open. signoff/pending lists each with its reason.
