regcpa datasheet
================

regcpa is a 403.5 MHz class-C power amplifier for MedRadio body-worn transmitters on IHP SG13G2 (sg13_lv MOS, rppd, cap_cmim). It delivers -12 dBm into a 50 ohm antenna from a supply of 1.08 V to 1.32 V between -20 C and 85 C. A pseudo-differential cascoded NMOS pair drives a tapped-capacitor match, third-harmonic traps, a common-mode second-harmonic trap and a lattice balun into the antenna. Its inductors are lumped models with a Q of 30 outside the core.

Class-C output power follows the threshold voltage, because the gate bias relative to Vth sets the conduction angle. regcpa removes this with an open-loop calibration before each transmission. A three-stage ring oscillator on the PA supply runs for exactly sixteen periods. During the high phase of each period a current derived from the bandgap voltage charges a hold node of 10.5 pF, and the held voltage biases the output pair of the selected range through rppd resistors. The ring then stops and the reference powers down, so only the drivers and the output pair draw current while the carrier is on.

::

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

Every figure below names the run that made it and says whether it comes from the real-number model, the schematic or the extracted layout. "Extracted" means pa_core drawn in Magic and extracted with capacitance only, with every other block on its schematic and estimated wire loads. The main run is ``signoff run signoff/regcpa.toml`` in a clean clone of commit dbe1ad6 (``.ci/run``), called the sign-off run below.

Ports
-----

=========  =========  ======================================================================
Port       Direction  Description
=========  =========  ======================================================================
vdd        supply     core supply: drivers, calibration, logic
vddpa      supply     PA supply, tied to vdd on the board: tank and ring oscillator
vss        ground
rfinp      input      carrier, 403.5 MHz, 200 mV peak from 50 ohm, AC-coupled inside
rfinn      input      carrier, opposite phase
vbg        input      bandgap voltage, 0.6 V from 1 kohm
cal_rst_n  input      starts a calibration on its release, active low, asynchronous
tx_en      input      transmit enable, active high; low is standby (see Operating sequence)
cal_done   output     high once the bias is held and the ring has stopped
ant        output     single-ended RF into the 50 ohm antenna
=========  =========  ======================================================================

Operating conditions
--------------------

==================  ==========================  ==========================================
Quantity            Value                       Note
==================  ==========================  ==========================================
Carrier             403.5 MHz                   200 mV peak each side, 50 ohm
vdd, vddpa          1.08 V to 1.32 V            tied on the board
vdd, vddpa after    at their level at the       after a supply move, lower tx_en and wake
the calibration     calibration until tx_en     again
                    falls
Temperature         -20 C to 85 C
vbg                 0.6 V                       from 1 kohm
Antenna             50 ohm                      single-ended
tx_en to release    at least 1 us               cal_rst_n held low, the drivers' wake
cal_rst_n low       at least 1 us               before the release that starts a calibration
Carrier start       after cal_done rises        the calibration takes at most 22 ring periods
==================  ==========================  ==========================================

The calibration is open loop, so the held bias fits only the supply of its count. With the bias held from a calibration at tt, 1.2 V and 27 C, the output power there moves by 1.6 dB to 1.8 dB per 100 mV of supply on average, from -14.3 dBm at 1.08 V to -10.1 dBm at 1.32 V in the low range and from -4.1 dBm to -0.2 dBm in the high range (read off the bias-frozen curves of ``make sweep`` in Uncalibrated against calibrated spread and Results of the high range, model, commits 817c7af and 836ff9f).

Operating sequence
------------------

tx_en low is standby. The drivers then draw no static current, the ring and the converter are off whatever cal_rst_n does, and the hold node and both pair gates sit at vss. No held bias survives standby, because the output pair's leakage and the hold switch's would move it over seconds, so every wake recalibrates. A transmission takes these steps:

1. Raise tx_en with cal_rst_n low. The drivers' self-bias settles and the converter starts.
2. Hold cal_rst_n low for at least 1 us after tx_en rises.
3. Release cal_rst_n. cal_done rises at most 22 ring periods later.
4. Start the carrier once cal_done is high.
5. Lower tx_en when the transmission ends.

The calibration must run with the drivers in their transmitting state. Their output's DC level steps by about 0.6 V at the wake, behind the two 200 fF gate coupling capacitors, and moves the 10 pF hold node by about 20 mV, nearly 1 dB, so a release before the drivers have settled leaves that step in the held bias. Every bench follows this sequence: tx_en rises with the supply ramp and cal_rst_n is released at 1.0 us.

A wake with its calibration, from tx_en to cal_done with cal_rst_n released 1 us after tx_en, takes (hold bench, extracted core, ``signoff sim signoff/regcpa.toml hold`` at commit c56e48b with the law as built, each at one temperature):

===========================================  ===========  ==========  =============================
Point                                        Wake to      Energy      Held bias after the cycle
                                             cal_done     (vdd and    against the first
                                                          vddpa)      calibration
===========================================  ===========  ==========  =============================
tt, 1.2 V, 27 C                              2.38 us      1.18 nJ     0.06 mV
ss, wcs, 1.08 V, 85 C (the slowest ring)     2.88 us      0.84 nJ     0.008 mV
ff, bcs, 1.32 V, 85 C                        2.10 us      1.70 nJ     0.61 mV
===========================================  ===========  ==========  =============================

The last column is the standby_cycle row (at most 2 mV, at ff in the sign-off run): a calibration, a second one from the charged hold capacitor, 10 us of standby with cal_rst_n taken low for its last 3.5 us, the wake and a third calibration. The standby current and the drivers' wake at every corner point are in Results.


The locked corners pair the process with the supply, the temperature and the passives:

======  =======  =======  ======  ======  ========================
Corner  MOS      Supply   rppd    MIM     Temperatures
======  =======  =======  ======  ======  ========================
tt      typical  1.2 V    typ     typ     -20 C, 27 C, 85 C
ss      slow     1.08 V   wcs     wcs     -20 C, 27 C, 85 C
ff      fast     1.32 V   bcs     bcs     -20 C, 27 C, 85 C
======  =======  =======  ======  ======  ========================

The mismatch run is ten fixed-seed samples at tt and 27 C. The crossings of the ranges that the locked pairing leaves out are run apart (see Crossings).

Calibration
-----------

The held bias is

.. math::

   V_{hold} = \frac{16 \, I_{ref} \, t_1}{C_h}, \qquad
   I_{ref} = 4 \, \frac{V_{ref} - k \, (v_{ddpa} - V_{gs,d})}{R_v + R_{th}}, \qquad
   V_{ref} = \frac{v_{bg}}{3} + b \, V_{gs,r}

where t1 is the charge phase of the ring and Ch is the hold node's 10.48 pF, a 6.74 pF capacitor with both output cores' coupling capacitors, gates and wiring. Rv returns to a tap of an rppd divider (k = 0.315) that hangs from vddpa below a diode-connected NMOS, which carries the supply gain. Vgs,r is the gate voltage of a diode-connected replica at the output pair's own length, summed into the converter's reference with the share b = 0.2575, which carries the NMOS process gain apart from the supply. Rv + Rth is 103.4 kohm and Iref is 6.09 uA into 0.3 V at tt, 1.2 V and 27 C (scripts/law_map.py, a DC run of the converter as drawn, schematic). The ring's stages are NMOS pull-downs with 9.4 kohm rppd pull-ups into two 1.2 pF cap_cmim, so each rise lasts Rd C ln(vddpa / (vddpa - Vtrip)). The resistor and capacitor corners cancel against Rv and Ch. doc/calibration.rst gives the derivation, the held bias against the needed bias at 59 points, the charge path and the mismatch split.

The hold switch's gate is bootstrapped above its far node while the charge flows, so at ss, 1.08 V and -20 C a pulse loses at most about 1 % of its charge up to the highest held bias of the grid (0.50 V with bcs passives), and the hold switch drops 17 mV at 8 uA into 0.5 V (doc/calibration.rst, Charge path).

cal_sequencer counts rising clock edges from the release of cal_rst_n. Two edges pass the synchroniser, COUNT begins on the fourth, the sixteen phi1 pulses begin on edges 5 to 20, HOLD comes on the 21st and DONE on the 22nd, where the ring stops with clk high. charge_en moves on the falling edge, so every phi1 pulse is a whole high phase of the ring. doc/logic.rst has the state table and the sequencer's checks.

=================================  =====================  ==============================================
Timing                             Value                  Run
=================================  =====================  ==============================================
ring period, tt, 1.2 V, 27 C       63.4 ns                ring map (doc/map/ring_map.rst), schematic
ring period over the map           45.2 ns to 84.5 ns     ring map, every MOS and passive corner point
charge time t1, tt, 1.2 V, 27 C    31.3 ns                ring map, schematic
release to cal_done                at most 22 periods,    doc/logic.rst, 84.5 ns a period
                                   1.9 us
supply power in COUNT, tt          0.52 mW                Supply power by block, below
=================================  =====================  ==============================================

Results
-------

The sign-off run holds every locked row at the three corners, each at -20 C, 27 C and 85 C where the row asks, and over the ten mismatch samples. tt is 1.2 V and 27 C.

=================================  =======================  ===========  ==============================  ==============  ===========
Figure                             Specification            tt, 27 C     Worst over corners, mismatch    Netlist         Bench
=================================  =======================  ===========  ==============================  ==============  ===========
output power                       -12 dBm within 1.5 dB    -12.22 dBm   -12.83 dBm (ss, 85 C) to        extracted       tx
                                   at tt                                 -11.61 dBm (ff, 27 C)
calibrated spread                  at most 3 dB             1.22 dB                                      extracted       tx
                                   (stretch 1.5 dB)
drain efficiency                   at least 25 % at tt      35.8 %       34.2 % (tt, sample 8)           extracted       tx
                                   (stretch 35 %), 18 %
                                   at every corner
second harmonic                    at most -25 dBc          -57.4 dBc    -37.6 dBc (ss, -20 C)           extracted       tx
third harmonic                     at most -25 dBc          -70.8 dBc    -54.8 dBc (ss, -20 C)           extracted       tx
supply power while transmitting    under 1.2 mW at tt       0.263 mW                                     extracted       tx
held-bias droop over 100 us        under 5 mV                            0.133 mV (ff, 85 C)             extracted       hold
charge pulses                      exactly 16               16           16 at every point               extracted       tx
model against transistors          within 0.5 dB            0.007 dB     0.050 dB (ss)                   model,          model
                                                                                                         extracted
converter loop phase margin        at least 45 deg          73.2 deg     62.3 deg (ff)                   schematic       vi_loop
driver loop phase margin           at least 45 deg          82.7 deg     80.1 deg (ss)                   schematic       driver_loop
start-up after the supply ramp     at most 1 us             0.79 us      0.94 us (ff)                    extracted       startup
sequencer bench failures           0                        0                                            RTL, model      logic
                                                                                                         ring
outputs unknown after reset        0                        0                                            RTL             logic
routing violations                 0                        0                                            routed          flow
setup slack, 5 % derate            not negative             3.390 ns     (slow corner)                   routed          flow
hold slack, 5 % derate             not negative             0.212 ns     (fast corner)                   routed          flow
=================================  =======================  ===========  ==============================  ==============  ===========

The project adds rows of its own to the same run:

=================================  =======================  ===========  ==============================  ==============  ===========
Figure                             Own limit                tt, 27 C     Worst over corners              Netlist         Bench
=================================  =======================  ===========  ==============================  ==============  ===========
peak Vgs, Vgd, Vds of the pair     at most 1.65 V           1.09 V       1.41 V (ff, 85 C)               extracted       tx
recalibration difference           at most 5 mV                          0.74 mV (ff, 85 C)              extracted       hold
standby supply current             at most 1 uA at tt,      0.008 uA     0.35 uA (ff, 85 C)              extracted       standby
                                   10 uA at every point
drivers' wake after tx_en          at most 1 us             0.053 us     0.089 us (ss, -20 C)            extracted       standby
calibrate, standby, wake,          within 2 mV                           0.61 mV (ff, 85 C)              extracted       hold
calibrate
loop error against the converter   within 4 mV              -0.008 mV    0.140 mV (ss)                   schematic       vi_loop
reference
model output power                 -12 dBm within 1.5 dB    -12.21 dBm                                   model           model
=================================  =======================  ===========  ==============================  ==============  ===========

The output power spans -12.66 dBm to -11.80 dBm over the ten mismatch samples, with a sigma of 0.26 dB. The held bias runs from 0.195 V (ff, -20 C) to 0.456 V (ss, -20 C), and its mismatch sigma over the same ten samples is 2.22 mV (0.74 %). Ten samples of the calibration alone at tt gave 3.21 mV (doc/calibration.rst, Mismatch). Global efficiency, the antenna power over the power from both supplies over the window, is 22.8 % at tt and runs from 16.2 % (ff, 85 C) to 30.3 % (ss, -20 C).

The standby current is the mean from vdd and vddpa over the last 100 us of each of two milliseconds of standby, the first with cal_rst_n high and the second with it held low, after a calibration (the larger of the two is the row's figure). In the sign-off run it is at most 0.072 uA at tt (85 C) and 0.014 uA at ss (85 C), and the hold node sits within a microvolt of vss at the end of standby. The drivers' wake is the time from tx_en to the last excursion of both driver outputs beyond 1 % of their settled level.

At commit 0f3d509 the whole circuit at tt and 27 C read -11.61 dBm and 38.6 % with the schematic core (``signoff sim --schematic``) against -11.90 dBm and 37.0 % extracted, and pa_core alone at a fixed bias of 0.295 V (benches/core.sp) lost 0.36 dB at tt, 0.85 dB at ss and 0.08 dB at ff to extraction. The schematic against extracted comparison was not run again on the present drivers and law.

tx bench
~~~~~~~~

The tx bench calibrates from power-up, with tx_en rising with the supplies and cal_rst_n released at 1.0 us, and starts the carrier at 3.4 us. Its spectrum window runs from 3.56 us to 3.60 us, 160 ns after the carrier starts, where runs with 600 ns of carrier read within 0.0022 dB of the settled output power at tt, ss and ff (the old window at 100 ns read up to 0.0195 dB low). The power-up, the held bias and the carrier's first 90 ns run at trtol 30 with long steps. The count runs at trtol 3 with steps of up to 400 ps, the next 50 ns of carrier at trtol 7, and the last 20 ns before the window and the window itself at the trtol of 1 that the co-simulation sets. Side by side with the deck that counted at trtol 1 (commit 1cf18c4), one run of the deck at commit c5ff2ed took 0.86, 0.75 and 0.87 of its CPU time at tt, ss and ff at 27 C, and 0.89 at ss and -20 C (134 s against 156 s at tt). Both were run with ``signoff sim -j 1 --samples 0`` on the extracted pa_core and the other blocks' schematics, with up to three runs sharing the machine. The held bias moved by at most 0.083 mV (ff), the output power by 0.0016 dB, the drain efficiency by 0.006 points, the supply power by 0.010 %, the peak device voltage by 0.2 mV, and h2 and h3 by 0.03 dB, and every run counted sixteen pulses. Coarser steps moved the figures too far in runs of the same deck by hand at tt. Steps of up to 800 ps in the count moved the held bias by 0.15 mV, trtol 15 up to 10 ns before the window moved h3 by 1 dB, and trtol 2 in the window moved it by 2.5 dB. Harmonics 38 dB to 71 dB below the carrier follow the step pattern inside the window. An earlier deck with 25 ps steps through the count and the carrier took two to three times the CPU time of the deck at commit 1cf18c4 (branch runs at commit 47ef2eb, the earlier law). With both output cores in the top level the deck grew slower, and it now runs at reltol 1e-3 in place of the configuration's 1e-4, with the power-up held to steps of up to 400 ps. Side by side at tt on the schematics (hand runs of the same netlist at commit 9aa9caa on a loaded machine), a tx run took 90 s against 231 s and a tx_hi run 134 s against 384 s. The output power moved by 0.015 dB and 0.009 dB, the held bias by +0.35 mV and -1.07 mV, the efficiency by 0.04 points, and the harmonics, 50 dB to 80 dB below the carrier, by 1 dB to 12 dB. With long power-up steps at 1e-3 the ring never started at ss, 85 C and at ff, 1.08 V, 85 C (Design failures, Ring held still at reltol 1e-3), and with the power-up so held both points counted sixteen pulses.

Corner tables
-------------

.. include:: corners.rst

Crossings
---------

The specification's ranges also allow slow silicon at high supply, fast silicon at low supply, and each MOS corner with the opposite passives. signoff/crossings.toml runs the tx and standby benches there (extracted core, ``signoff run signoff/crossings.toml`` in the clean clone of commit dbe1ad6), and its rows hold the output power within -12 dBm plus or minus 1.5 dB, the efficiency at 18 %, both harmonics at -25 dBc, the sixteen pulses, the standby current at 10 uA and the wake at 1 us. The run ends SIGNOFF PASS.

=================  =======  ========  ====  ==========  =======  ========  ========  ======  ========  ==========  =======
Crossing           Supply   Temp      R, C  Pout (dBm)  Eff (%)  H2 (dBc)  H3 (dBc)  Pulses  Held (V)  Standby     Wake
                                                                                                       (uA)        (us)
=================  =======  ========  ====  ==========  =======  ========  ========  ======  ========  ==========  =======
ss, high supply    1.32 V   -20 C     wcs   -12.92      29.4     -37.1     -50.5     16      0.293     0.001       0.063
ff, low supply     1.08 V   85 C      bcs   -11.86      41.6     -43.6     -63.1     16      0.321     0.29        0.046
ss, bcs passives   1.08 V   -20 C     bcs   -11.15      45.9     -42.4     -71.6     16      0.504     0.0003      0.065
ff, wcs passives   1.32 V   85 C      wcs   -13.33      27.8     -37.3     -49.7     16      0.162     0.34        0.067
=================  =======  ========  ====  ==========  =======  ========  ========  ======  ========  ==========  =======

With the earlier law the first crossing held 0.255 V against 0.298 V needed and gave -14.39 dBm, and three recorded attempts (doc/attempts/) found no tap ratio that held both it and the locked spread. The whole-grid law carries the NMOS process gain in the replica apart from the supply gain in the tap, and holds 0.293 V there. The fast corner with wcs passives is now the lowest point, 0.17 dB inside the window, and the slow corner with bcs passives the highest, which holds 0.504 V, the highest held bias of the grid. The peak Vgs, Vgd and Vds of the pair's devices at the crossings are at most 1.45 V (ff, wcs passives). The vi_loop, driver_loop, startup and hold benches were not run at the crossings on the present design.

Uncalibrated against calibrated spread
--------------------------------------

The real-number model (model/regcpa_model.sv, doc/model.rst) is fitted at each corner to short transistor runs of the ring, the converter, the integrator and the output stage, and agrees with the whole circuit within the model_agree row's 0.5 dB. The runs below are on the schematics, with the cores at the sizes of commit 566d8ac, whose layouts are not yet redrawn:

.. include:: sweep/agreement.rst

``make sweep`` ran the model from 1.08 V to 1.32 V in 10 mV steps and from -20 C to 85 C in 5 C steps at each corner, once calibrated and once with the bias frozen at the model's calibrated value at tt, 1.2 V and 27 C (model, on the parameters of the runs above):

.. include:: sweep/spread.rst

The calibration cuts the spread over the whole range from 9.17 dB to 1.24 dB, within the 3 dB that the specification sets for the calibrated spread and within its 1.5 dB stretch. With the bias frozen, the output power follows the process and the supply (6.84 dB at slow silicon alone) and moves little with temperature, because the bias that the pair needs is nearly flat with temperature. Calibrated, it stays within 0.88 dB at every corner, and the whole-grid law holds the supply slope at slow silicon that the earlier law over-corrected (1.4 dB from 1.08 V to 1.32 V at commit 234e490). The lowest point is slow silicon near 1.1 V and 85 C, and the highest fast silicon at 1.08 V and -20 C.

.. image:: sweep/pout_supply.png

.. image:: sweep/pout_temp.png

Output-pair stress
------------------

Each side is a cascode of two sg13_lv NMOS with the upper gate at vdd. The tx bench prints the peak voltage across each pair of terminals over the spectrum window at every point, and doc/corners.rst lists them. The highest over the locked corners and the mismatch samples in the sign-off run (extracted):

=================  ==========  ============
Voltage            Peak        Point
=================  ==========  ============
lower Vds          1.11 V      ff, 85 C
lower Vgd          1.41 V      ff, 85 C
lower Vgs          0.97 V      ss, -20 C
upper Vds          1.22 V      ff, -20 C
upper Vgd          0.93 V      ff, 27 C
upper Vgs          0.96 V      ff, 27 C
upper drain-bulk   2.25 V      ff, 27 C
=================  ==========  ============

The project's stress row holds the first six at 1.65 V. The drain-bulk junction of the upper device sees the whole drain swing, since sg13_lv devices sit in the substrate, and no row holds it. In the calibration, the bootstrapped gate of the hold switch stays at or under 1.54 V against vss (doc/calibration.rst, Charge path).

Supply power by block
---------------------

While the carrier is on, only the output pair and the drivers draw current. In the sign-off run (tx bench, extracted) at tt and 27 C, the pair takes 168 uW from vddpa and the drivers with the stopped calibration take 96 uW from vdd, 0.263 mW in all. Over the locked corners the total runs from 0.195 mW (ss, -20 C) to 0.412 mW (ff, 85 C). The drivers draw 116 uA together at tt with no carrier and 76 uA while transmitting, against 134 uA and 87 uA before their enable and resizing (pa_core with pa_network, schematic, scratch runs on the branch that added the enable).

During COUNT the ring takes most of the current. A copy of the cal bench with a 0 V source in each block's supply (tt, 1.2 V, 27 C, carrier off, schematic, scratch run at commit 234e490 with the earlier converter and drivers, not kept) gave 278 uA for ring_osc from vddpa, 4.5 uA for the converter's divider and diode from vddpa, 12.2 uA for the opamp, Rv and mirror from vdd, 2.3 uA for noc_gen and 0.15 uA for the sequencer's buffers, as means over COUNT. It was not run again on the present blocks. The wake's energy in Operating sequence covers all of them. In standby every block is off, and the standby row's figures are leakage alone.

Sequencer logic and flow
------------------------

cal_sequencer (rtl/cal_sequencer.sv) is checked in Icarus around the model's ring, whose clock runs only while ring_en is high. The testbench goes through seven calibrations at each of five ring settings (tt at 1.2 V and 27 C, ss at 1.08 V and ff at 1.32 V, each at -20 C and 85 C, from the model's parameter files), with cal_rst_n asserted in the middle of COUNT, in a low and in a high phase, and after DONE with the clock stopped, and with standby entered from DONE and in the middle of COUNT, cal_rst_n toggled in standby, and the wake with cal_rst_n held low. A reset test starts from every net unknown, and one copy sees only tx_en low. The stock OpenROAD flow places and routes it on ihp-sg13g2 at the slow and fast corners with a 5 % derate and a 16 ns clock, well inside the ring's shortest period of 45 ns. doc/logic.rst gives the checks and the flow's settings.

============================  ==========  =========================================
Figure                        Value       Run
============================  ==========  =========================================
testbench failures            0           logic bench, sign-off run
outputs unknown after reset   0           logic bench, sign-off run
routing violations            0           flow bench, sign-off run
setup slack                   3.390 ns    flow bench, slow corner, sign-off run
hold slack                    0.212 ns    flow bench, fast corner, sign-off run
============================  ==========  =========================================

Four faults are planted in copies of the project, each a patch whose first lines say it is a deliberate test bug, and each must turn a passing row into a failing one:

===============================================  ======================================================
Fault                                            Caught by
===============================================  ======================================================
opamp inputs swapped in vi_conv                  vi_rv, the loop error against the reference (vi_loop)
ring load capacitors drawn 20 um square          model_pout, the model's output power at tt
sequencer that ends COUNT after fifteen pulses   logic_failures
open connection in pa_core's layout              LVS of signoff/pa_core.toml
===============================================  ======================================================

Blocks
------

==========  =====================================================================
Block       Content
==========  =====================================================================
pa_driver   CMOS inverter 2.4 um / 6 um at L = 0.3 um, 62 kohm rppd feedback,
            12 um PMOS header and an NMOS that parks the output at vss in
            standby, own enable inverter
pa_core     1 pF input coupling, 200 fF gate coupling (top plate on the gate),
            90 kohm bias resistors, cascoded pair 2 um (lower) and 6 um (upper)
            at 0.13 um in 2 fingers, C1 126 fF, C2 15 fF; drawn, 4,965 um2
pa_network  600 nH tanks, lattice balun 145 nH and 0.95 pF, third-harmonic traps
            at the drains 295 nH and 59 fF, common-mode trap 51 fF and 378 nH
ring_osc    three stages of 9.4 kohm rppd, 2 x 1.2 pF cap_cmim and a 4 um / 1 um
            NMOS with an enable switch; a fourth stage copies the trip for clk,
            whose first buffer is 16 um / 1 um over 2 um / 1 um for matching
noc_gen     NAND of clk and charge_en into cross-coupled NORs, L = 0.7 um delays
integrator  transmission-gate steering (8 um and 4 um at 0.13 um), 39 kohm dump,
            NMOS hold switch with its gate bootstrapped in RESET and COUNT, far
            side pulled to vdd in HOLD and DONE, Ch 6.74 pF in five units
opamp       two-stage Miller, PMOS input pair 64 um / 4 um, rppd-biased tail
vi_conv     reference vbg/3 plus 0.2575 of a replica (four 1 um / 0.13 um NMOS),
            5 um / 1 um follower, Rv to a tap of vddpa (k = 0.315, through a
            0.5 um / 8 um NMOS diode), mirror ratio 4 of 6 um squares, every
            path cut with vi_en low
==========  =====================================================================

The driver's length of 0.3 um keeps Vthn + abs(Vthp) at 0.85 V at ss and -20 C at its operating point, so the self-biased inverter keeps its gain at 1.08 V. The hold switch's far side is pulled to vdd once the switch is off, so the held node is the switch's source with Vgs = -Vhold.

Layout
------

.. image:: layout/pa_core.png

pa_core measures 4,965 um2 (layout/pa_core.tcl, ``make layout``). The halves mirror about the centre line, each cascode sits between dummies, and a substrate tie ring surrounds the cell. The bias and feedback resistors are drawn as series segments. Each driver's enable devices sit in its own mirrored row, and tx_en runs on a metal2 line across the centre. ``signoff run signoff/pa_core.toml`` in the clean clone of commit dbe1ad6 gives zero DRC errors, an LVS match, and the planted open caught by LVS. The other blocks are not drawn.

High output range
-----------------

range_hi selects a second output range of -2 dBm (631 uW) into the same antenna. pa_core_hi is a scaled copy of pa_core, with about eight times the pair's width at the same finger widths, one pa_driver_hi a side (pa_driver ten times as wide) and a tenth of the load across the drains, and pa_network_hi holds its tank, traps and lattice balun at a tenth of the low range's tank impedance. Both baluns join at ant, and both cores take the carrier from rfinp and rfinn. Both cores hang on the hold node all the time, each through its own bias resistors, so the hold node's capacitance is the same in either range and one calibration law serves both. The core that range_hi deselects has its drivers off, its cascode gates pulled slowly to vss and its taps shorted to vss, so its network stays tuned near the carrier and barely loads the active match. The design note High output range gives the design.

=========  =========  ======================================================================
Port       Direction  Description
=========  =========  ======================================================================
range_hi   input      selects the -2 dBm range, vdd domain, active high; changed only while
                      tx_en is low, and followed by a calibration
=========  =========  ======================================================================

The other ports are those of the low range.

Changing the range
~~~~~~~~~~~~~~~~~~

1. Stop the carrier, wait at least 50 ns for the tank to ring down, then lower tx_en. The drivers stop, and the integrator holds vhold and both ranges' gates at vss.
2. Change range_hi.
3. Raise tx_en and hold cal_rst_n low for at least 1 us while the drivers wake.
4. Release cal_rst_n and wait for cal_done.
5. Start the carrier.

The range change must be followed by a calibration, because the drivers' DC levels change with the range. The low range's drivers stop and the high range's start behind their coupling capacitors, which would move a held bias by about 0.6 V x 2 x (1.60 pF - 0.21 pF) / 10.48 pF, some 160 mV. benches/tx_hi.sp follows this sequence: a calibration in the low range, standby from 3.3 us, range_hi raised at 3.4 us and tx_en at 3.5 us, cal_rst_n released at 4.5 us and the carrier from 6.9 us.

Results of the high range
~~~~~~~~~~~~~~~~~~~~~~~~~

signoff/high_range.toml holds the high range's rows. The last column gives the worst of the clean-clone run of ``.ci/run`` at commit 57851af (extracted cores, the calibration blocks on their schematics) over the corners, both temperature ends and the ten samples, and the model's worst agreement over tt, ss and ff there. The other columns come from the tx_hi deck that the model bench runs beside its block decks at each corner's own supply and temperature (the sweep script with --schematic, as ``make sweep SWEEP_FLAGS=--schematic`` runs it, at commit 836ff9f, every cell on its schematic, the cores at the sizes of commit 566d8ac with ten pa_driver cells a side), read by ``python3 -m regcpa.post tx_hi`` in each run folder.

================================  ==============================================  ===============  =================  ================  ============
Figure                            Limit                                           tt, 1.2 V, 27 C  ss, 1.08 V, -20 C  ff, 1.32 V, 85 C  Sign-off run
================================  ==============================================  ===============  =================  ================  ============
output power                      -2 dBm within 1.5 dB at tt                      -1.70 dBm        -2.05 dBm          -2.21 dBm         -2.64 to -1.50
calibrated spread                 at most 3 dB (stretch 1.5 dB)                                                                         1.14 dB
drain efficiency                  25 % at tt (stretch 40 %), 18 % at every point  42.4 %           41.6 %             33.3 %            34.2 %
second harmonic                   at most -25 dBc                                 -53.4 dBc        -35.4 dBc          -33.3 dBc         -32.8 dBc
third harmonic                    at most -25 dBc                                 -55.6 dBc        -47.9 dBc          -41.2 dBc         -40.0 dBc
supply power while transmitting   under 3 mW at tt                                2.47 mW          1.80 mW            4.00 mW           2.52 mW (tt)
peak Vgs, Vgd, Vds, active pair   at most 1.65 V                                  1.31 V           1.36 V             1.41 V            1.41 V
peak Vgs, Vgd, Vds, idle pair     at most 1.65 V                                  1.41 V           1.23 V             1.60 V            1.673 V, open
charge pulses, both calibrations  exactly 16                                      16, 16           16, 16             16, 16            16, 16
model against transistors         within 0.5 dB                                   0.107 dB         0.044 dB           0.105 dB          0.139 dB (ff)
================================  ==============================================  ===============  =================  ================  ============

The spread in the clean-clone run is 1.14 dB, from -2.64 dBm at ss, 85 C to -1.50 dBm in sample 3, within the 3 dB row and its 1.5 dB stretch. The idle low pair's 1.673 V at ff, 85 C and 1.6504 V at ff, 27 C miss its 1.65 V row and stands in signoff/pending. The model's spread over supply and temperature is given below. At ff, 1.32 V and 85 C the idle low-range pair reaches 1.60 V, 0.05 V inside its limit, and the supply power is 4.00 mW, which only the typical row bounds. The global efficiency, the antenna power over the power from both supplies, is 27.5 % at tt, 34.7 % at ss and 15.1 % at ff. After the range change at tt the held bias is 305.4 mV, against 302.3 mV from the calibration in the low range before it.

The real-number model of the high range takes its own output stage (out_hi_* parameters) on the shared calibration, and agrees with the tx_hi deck as follows:

.. include:: sweep/agreement_hi.rst

Over supply and temperature, uncalibrated and calibrated, from the same ``make sweep`` (model):

.. include:: sweep/spread_hi.rst

Calibrated, the high range spreads over 1.31 dB, against 8.97 dB with the bias frozen, within the 3 dB row and its 1.5 dB stretch. Slow silicon is lowest, -2.98 dBm hot near 1.09 V, and typical silicon highest, -1.67 dBm cold near 1.10 V. At ss and ff the high range sits lower against its target than the low range does, because its broad balun loses about 0.5 dB at either capacitor corner (Design failures, High range's needed bias off at the locked corners).

.. image:: sweep/pout_supply_hi.png

.. image:: sweep/pout_temp_hi.png

Efficiency against output power
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The plot is made by scripts/model_sweep.py (``make sweep``) from the real-number model with the parameter files of the same runs, in both ranges at each corner's own supply and temperature, with the bias held from 0.15 V to 0.5 V in 25 mV steps. The dots are the calibrated points.

.. image:: sweep/efficiency.png

At the calibrated points the model gives the high range 41.3 % at tt, 41.1 % at ss and 33.0 % at ff, against 34.8 %, 38.5 % and 33.5 % for the low range. In both ranges the efficiency rises with the output power over the whole bias range, and the high range's curves lie about 10 dB above the low range's in power.

Not run
-------

- Resistance in the extraction. pa_core is extracted with capacitance only, and the other blocks are not drawn, so they carry estimated wire loads.
- The sf and fs corners in the tx bench. They appear only in the cal map on the schematic (doc/map/cal_map.rst).
- Noise. ngspice has no periodic noise analysis, and no .noise estimate of the calibration was made.
- Supply rejection, and a supply that moves during a calibration.
- Mismatch away from tt, and more than ten samples in the sign-off run. The held-bias sigma at ss was not run.
- The hold, vi_loop, driver_loop and startup benches at the crossings on the present design (they were run at commit 1ee38f2 with the earlier law).
- ``make map`` as one command on the present design. Its steps were run apart: the needed-bias map and pa_map on the drivers as built and the cal map on the law as built. The ring map was not run again, since the ring is unchanged.
- The model away from its own corner's process and passives, and mismatch in the model.
- A rating for the upper device's drain-bulk junction.
- A tx_en or cal_rst_n that violates the operating sequence, beyond the logic bench's checks.
- The model's tables and plots (``make sweep``) on the extracted cores and on pa_driver_hi. They are from the schematics with ten pa_driver cells a side. The model bench itself ran on the extracted cores at tt, ss and ff in both ranges in the clean-clone run at commit 57851af.
