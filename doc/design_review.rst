Design review
=============

The plan was reviewed before design work by reviewers who saw only the requirements and the plan. DR28 to DR38 come from a review of the signed-off circuit and of the steps beyond it, DR39 to DR43 from a review of the whole-grid law's derivation before it was sized, by a reviewer who saw only the specification and the change, and DR53 to DR61 from two such reviews of the high output range before it was sized, the second on the design as revised after the first. Each finding below is a case that fails on the plan as first written, with its fix and the test or run that covers it now. Entries marked with a later step name the part that is not built yet. The rows that stand open are listed in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - The calibration takes up to 22 ring periods, so at ss and 85 C the last charge pulse falls inside the spectrum window or after the run.
     - high
     - Tring at most 100 ns at ss, 1.08 V, 85 C. Carrier at 3.4 us, window 3.56 us to 3.60 us. The tx post step fails when cal_done is low at the carrier start or in the window.
     - cal_pulses at every corner point (tx bench). Unit test ``test_tx_fails_when_cal_done_rises_late``.
   * - DR2
     - The rppd corner and the ring's supply slope move Vhold by 30 mV to 40 mV, which a current-limited pair at 0.05 dB/mV to 0.1 dB/mV turns into 2 dB to 4 dB.
     - high
     - The pair reaches drain-voltage saturation at the slow corner and sits at its edge elsewhere. The sensitivity map is recorded before sizing, and the law is reshaped if the allowances cannot be met.
     - ``make map`` (doc/sensitivity.rst), the goal pout_spread_db, and the uncalibrated-against-calibrated table of the datasheet (``make sweep``, doc/sweep/spread.rst).
   * - DR3
     - The common-mode second harmonic passes the lattice balun at 807 MHz, giving about -24 dBc at ff with bcs capacitors.
     - medium, high at ff
     - Common-mode trap at 807 MHz at the taps. Design target -30 dBc.
     - The h2 row at every corner point. The mismatch samples print h2.
   * - DR4
     - A parallel LC in series with the drain leaves the third-harmonic current unfiltered and deepens the drain trough.
     - medium
     - Low-Q series LC to vss resonant at 1210.5 MHz at each drain. Both traps are run at cap bcs (ff) and wcs (ss).
     - The h3 row at every corner point.
   * - DR5
     - In DONE the far side of the hold switch floats, so the switch leaks with Vgs = 0, and a short fit reads low or negative.
     - high
     - The far side is pulled to a defined level at or above Vhold in HOLD and DONE, and the hold switch gate sits at vss. The droop is the magnitude of the slope over 20 us after 5 us of settling.
     - The droop row (hold bench at ff, 85 C).
   * - DR6
     - No bench recalibrates from a charged Ch, restarts the reference, or restarts a sequencer stopped in DONE with its clock stopped.
     - medium
     - int_rst high for all of cal_rst_n low, reset path at most 20 kohm. cal_rst_n forces RESET and ring_en without a clock. The hold bench recalibrates.
     - The project's row recal (hold bench). The logic bench (tb/cal_sequencer_tb.sv) with its clock gated by ring_en, resets in COUNT and after DONE (logic_failures).
   * - DR7
     - The drain peak of about 2.2 V exceeds the 1.65 V rating of a single device.
     - medium
     - Cascode of two sg13_lv NMOS on each side, upper gate at vdd.
     - The project's row stress at every corner point (tx bench prints every device's peak drain-source, gate-drain and gate-source voltage).
   * - DR8
     - At L = 0.13 um the self-biased driver sits in weak inversion at ss, -20 C, 1.08 V.
     - medium
     - The driver length keeps Vthn + abs(Vthp) below about 0.85 V at that corner.
     - driver_pm and startup at ss, and the tx rows at ss, -20 C.
   * - DR9
     - Planted faults rerun their rows at every corner, which pushes CI past its time.
     - medium
     - Faults aim at short rows (vi_pm, a tt row of the model bench, LVS, logic_failures).
     - CI's own time, printed by .ci/run.
   * - DR10
     - With 0.3 V across Rv the follower gate needs about 0.95 V at ss, -20 C, which leaves the opamp's output stage 0.1 V.
     - medium
     - Vref = vbg/3 = 0.2 V and a wide follower.
     - vi_pm and startup at ss, and the operating-point figures of the vi_loop bench.
   * - WL1
     - Once pa_core is drawn its wire loads go, and extraction covers only the wiring inside the cell. The drains and taps then carry no capacitance for the wiring to the inductors and traps outside, although 50 fF at a drain detunes a 225 fF tank by about 10 %.
     - high
     - The estimated wire loads on every net that leaves a drawn leaf stay in the level above (xcwire on drainp, drainn, tapp, tapn in the top level). Only the estimate for wiring inside the drawn cell is removed.
     - The tx rows with the extracted core (layout step). The wire loads are in the top level now.
   * - ME1
     - A signed model error passes however far the model reads low.
     - medium
     - model.pout_error_db is the magnitude of the difference between the model's and the transistors' output power.
     - Unit test ``test_model_error_is_a_magnitude_in_both_orders``. The model bench prints it at tt, ss and ff (model_agree).

Review of the first circuit and of the revised law
---------------------------------------------------

The first whole circuit was read again as netlists and waveforms and run at crossings outside the locked corners (DR11 to DR17). The revised law was then given, with the specification, to a reviewer who had no part in it and who worked cases at its limits in decks of its own (DR18 to DR22 came from the review of the plan's revised law, DR23 from the scratch runs of the first circuit, DR24 to DR27 from the review of the law as built). Each row names its covering test or run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR11
     - The held bias does not follow temperature: 0.2941 V at -20 C and 0.2939 V at 85 C at tt, while the pair gains about 1 dB from cold to hot.
     - high
     - The output stage was redesigned (lower loaded Q, coupling ratio near one), after which the needed bias is flat within 4 mV from -20 C to 85 C. The ring's trip devices run near their zero-temperature-coefficient current, so the held bias is nearly flat too.
     - pout_hi and pout_lo at -20 C, 27 C and 85 C; the needed-bias map (make map) and the cal map in doc/calibration.rst.
   * - DR12
     - Iref follows the absolute rppd value, so crossed passives move the held bias by about 10 % (ss with bcs resistors gave -10.82 dBm, ff with wcs -14.16 dBm).
     - high
     - The ring's charge time is set by rppd and cmim (Rd C), so Rd against Rv and C against Ch cancel to first order. A residual of about 3 % remains (see DR24).
     - The project's configuration signoff/crossings.toml (tx at four crossings).
   * - DR13
     - A balanced CMOS ring follows NMOS and PMOS alike, while the pair is NMOS only.
     - high
     - The ring has NMOS pull-downs and rppd pull-ups only. Its charge time moves 1.05 at sf and 0.95 at fs. An NMOS diode in the converter's tap adds NMOS process gain.
     - The needed-bias map at every MOS corner of the kit, and the cal map.
   * - DR14
     - Mismatch moved the held bias by about 9 mV (sigma, 10 samples at tt).
     - medium
     - The converter's opamp pair (64 um x 4 um), loads and mirror (6 um squares) were resized, the ring's NMOS are 4 um x 1 um and its resistors 1 um wide.
     - pout_mc_hi and pout_mc_lo; the block mismatch table in doc/calibration.rst.
   * - DR15
     - The planted opamp fault was caught only by a measure that found nothing.
     - medium
     - vi_loop prints the regulated voltage at the top of Rv and, since the whole-grid law, its error against the summed reference (rv_error_mv). The measures that a latched loop cannot make are listed in may_fail.
     - The project's row vi_rv (within 4 mV of the reference; 0.196 V to 0.204 V while the reference was vbg/3); the fault swap_opamp_inputs fails spec:vi_rv.
   * - DR16
     - The tx bench held a 25 ps step over all 3.55 us, which pushed CI past its aim.
     - medium
     - The bench keeps 25 ps only through the count and the carrier and steps up to 71 ns elsewhere (stop and resume). One run at tt moved no figure by more than 3e-5 and took 46 % of the CPU time. DR38 halved it again.
     - CI's own time, printed by .ci/run.
   * - DR17
     - The droop figure lies near the simulator's tolerance.
     - medium
     - None needed for the first circuit: a run at reltol 1e-6 gave the same figure. The present circuit droops 0.094 mV, and that figure was not rerun at a tighter tolerance.
     - The droop row.
   * - DR18
     - The degeneration law left out the stage swing, so a degenerated ring gave too little supply gain.
     - high
     - The supply gain is carried apart: Rv returns to a tap at 0.16 of vddpa less an NMOS gate voltage, so Iref falls as the supply rises.
     - The cal map at 1.08 V, 1.2 V and 1.32 V, and the tx rows at the supply extremes.
   * - DR19
     - A constant reset level only compresses every ratio toward one.
     - high
     - No reset level is used (Ch resets to vss); the extra process gain comes from the diode in the tap.
     - The cal map and the spread goal.
   * - DR20
     - Partial degeneration keeps the rppd term.
     - high
     - The ring's rise is set by rppd alone (no PMOS in series). The residual of DR24 remains.
     - The crossing rows.
   * - DR21
     - A law that falls with temperature makes the ring slowest cold, so the ring's period limit belongs at -20 C.
     - medium
     - Tring is 79 ns at ss, 1.08 V, -20 C with wcs passives and 44 ns to 51 ns at ff, 1.32 V with bcs (cal map), inside 15 ns to 100 ns.
     - cal_pulses at every corner point and crossing, and the tx post step's cal_done check.
   * - DR22
     - The mismatch allowance needs a held-bias sigma of at most 3.6 mV.
     - medium
     - Block runs split the sigma between the ring and the converter (doc/calibration.rst).
     - pout_mc_hi, pout_mc_lo and the block mismatch table.
   * - DR23
     - The output stage followed the cmim corner, which every law cancels (-2.58 dB at bcs, -0.45 dB at wcs at a fixed bias).
     - high
     - Tank 600 nH, both traps at the drains, staggered tuning, coupling capacitor 200 fF (ratio 0.947), bias resistor 90 kohm. At 0.295 V the cmim corner now moves the output power +0.03 dB (bcs) and -0.08 dB (wcs).
     - The pa_map at each passive corner (make map) and the crossing rows.
   * - DR24
     - The rppd corner does not fully cancel in the new law: the ring's trip current is set by an absolute (vddpa - Vtrip)/Rd and its fall by the NMOS, so t1 goes as about Rd to the power 0.73. At tt the held bias moves -2.4 % (wcs) and +2.7 % (bcs), at ff about -3.3 % and +3.8 %.
     - high
     - No fix inside this law. The rppd corners are an axis of the map and of the fit, and the residual is carried in the spread budget.
     - The cal map's passive and crossing points, and signoff/crossings.toml.
   * - DR25
     - A stopped ring parks clk high, the charging phase, and a restart shortly after a stop gives a runt clk pulse and a short first phi1.
     - medium
     - None in the ring. The sequencer holds charge_en low and hold high before ring_en falls, and a restart passes the synchroniser and two RESET periods before it counts, so a runt never reaches the count or Ch.
     - The hold bench's recalibration (recal); the logic bench with a clock gated by ring_en, whose model ring rests with clk high (logic_failures).
   * - DR26
     - A long PMOS mirror diode loses the follower's headroom at ss, 1.08 V, 85 C rather than -20 C.
     - medium
     - The mirror takes its match from 6 um squares; the follower keeps 0.26 V at ss, 1.08 V, -20 C and 0.28 V at 85 C.
     - vi_pm and startup at ss; the vi_loop operating-point figures.
   * - DR27
     - The supply share needed leaves about 0.1 V across the regulated path, so the opamp offset counts 2 to 3 times in the held bias.
     - low
     - The opamp's input pair is 64 um x 4 um in weak inversion (offset sigma 0.27 mV); the Iref sigma is 0.5 % at tt.
     - scripts/converter_mismatch.py and the mismatch rows.
   * - DR28
     - The law over-corrects the supply and under-corrects the process, and the locked corners hide both. Its supply slope relative to the held bias is about -2.3 /V against the pair's -1.7 /V, and from tt to ss, ff, sf and fs at 1.2 V and 27 C it moves +54, -45, +19 and -17 mV against +65, -62, +41 and -41 mV needed. The cal map at commit 0f3d509 spans -1.72 dB to +1.83 dB, and the crossing at ss, 1.32 V, -20 C gives -14.39 dBm.
     - high
     - A replica at the pair's length summed into the converter's reference carries the NMOS process gain apart from the tap's supply gain (k = 0.315, b = 0.2575), sized on the whole grid (calibration page). The crossing at ss, 1.32 V, -20 C now gives -12.92 dBm.
     - ``make map`` (cal map at every grid point), signoff/crossings.toml, ``make sweep``.
   * - DR29
     - The detector's devices see less of the corner than the pair. A diode-connected sg13_lv_nmos at the same current per square moves +57, -54, +29, -27 mV at ss, ff, sf, fs at L = 0.13 um, but +46, -43, +23, -22 mV at 1 um (the ring's pull-downs) and +38, -36, +19, -18 mV at 4 um (the converter's diode).
     - high
     - Detector devices at the pair's length, or a gain that makes up the difference, sized on the map.
     - The cal map at every MOS corner, sf and fs included.
   * - DR30
     - The self-biased drivers draw 134 uA whenever vdd is up, 0.16 mW with the carrier off at tt, and the IP has no input to stop them.
     - high
     - tx_en. With it low the drivers are off and the IP draws leakage only.
     - The standby bench: standby_typ and standby at every corner point and crossing.
   * - DR31
     - A held bias in standby leaks and creeps upward. At ff and 85 C the pair draws 0.88 uA at a gate of 0.19 V, and the hold switch, its far side parked at vdd, charges Ch upward over seconds, so a standby bench that reads just after DONE passes while the part draws tens of uA.
     - high
     - With tx_en low the sequencer sits in RESET, the hold node and the pair gates at vss, and every wake recalibrates.
     - The standby bench after 1 ms of standby at every corner point (standby, standby_vhold_mv), and the logic bench's standby checks.
   * - DR32
     - RESET has ring_en and vi_en high, so a host that holds cal_rst_n low through standby keeps about 290 uA flowing.
     - medium
     - tx_en gates ring_en and vi_en in the sequencer whatever cal_rst_n does. The datasheet states the wake's time and energy.
     - The standby bench's second millisecond with cal_rst_n held low (standby_reset_low_ua), and the logic bench, which toggles cal_rst_n in standby.
   * - DR33
     - Turning the drivers on after a calibration steps their output's DC level by about 0.6 V behind the two 200 fF coupling capacitors and moves the 10 pF hold node by about 20 mV, nearly 1 dB.
     - medium
     - The operating sequence raises tx_en, waits for the drivers, then releases cal_rst_n. Every bench follows it.
     - standby_cycle (calibrate, standby, wake, calibrate within 2 mV) at every corner point.
   * - DR34
     - The idle low range is overstressed by the high range.
     - high
     - The idle core's tap switches short its taps to vss, and its cascode gates sit at vss, so its balun presents a tank at ant and its drains see almost nothing.
     - The rows idle_stress of signoff/high_range.toml at every corner point and idle_stress_high_range of signoff/crossings.toml. The tx bench prints the idle high pair's stress in the low range (idle_stress_v).
   * - DR35
     - One hold node cannot serve both ranges across a range change.
     - high
     - Both cores' bias resistors stay on the hold node in both ranges, and Ch is reduced by what the high-range core adds, so the hold node's capacitance, the law and the held bias are the same in either range (DR54, DR60). range_hi changes only with tx_en low, which resets the hold node, and every change is followed by a calibration.
     - The tx_hi bench (calibration in the low range, standby, range change, wake, calibration, carrier) at every corner point and the two supply crossings, with the rows cal_pulses_first and cal_pulses.
   * - DR36
     - Charge-path headroom bought with width breaks the droop. At ss, 1.08 V, -20 C the held bias must reach about 0.5 V, and an NMOS charge switch 30 to 100 times wider leaks 0.5 nA to 1.8 nA at ff, 85 C against the 500 pA that the droop row allows.
     - medium
     - The hold switch keeps its width and its gate is bootstrapped above the far node in RESET and COUNT (calibration page, Charge path). At the grid's highest held bias (0.50 V, ss, bcs, 1.08 V, -20 C) the last pulse loses about 1 %, and the droop at ff, 85 C is 0.13 mV.
     - The model bench's integrator deck at ss, and the droop row.
   * - DR37
     - The spectrum window reads a few hundredths of a dB low, because the output power still rises through it at ss.
     - low
     - The window moves to 3.56 us to 3.60 us, 160 ns after the carrier starts. Runs with 600 ns of carrier (branch runs at commit 47ef2eb, schematic blocks, extracted core, old law) read 0.0011 dB, 0.0022 dB and 0.0002 dB below the settled power at tt, ss and ff, where the old window read 0.017 dB, 0.0195 dB and 0.0056 dB low.
     - One long tx run at tt, ss and ff (recorded in the datasheet's tx bench section).
   * - DR38
     - New configurations double the tx runs in CI, past the 30 minute aim.
     - medium
     - The count steps at up to 400 ps with the trtol of 1 that XSPICE sets, and the power-up, the held bias and the carrier's first 90 ns run at trtol 30 with long steps. Side by side at commit 47ef2eb (extracted core, the earlier law), one run took 0.465, 0.346 and 0.456 of the old deck's CPU time at tt, ss and ff. Output power, efficiency, supply power, pulses, stress and held bias moved by at most 0.003 dB (or its equivalent) from the stepping, but h2 and h3 moved by 0.1 dB to 0.2 dB, more than the 0.02 dB aimed for. Harmonics 38 dB to 71 dB below the carrier follow the step pattern inside the window, and no row is near them.
     - CI's own time, printed by .ci/run.
   * - DR39
     - The whole-grid law as derived fed its replica from four more mirror units, so nine 6 um / 6 um units sat on the mirror's gate. At the release 1 us after vi_en the converter gave 82 % to 87 % of its final current (tt and the locked and crossing corners), so the sixteen pulses ran 1.5 % to 5.6 % short, 12 mV at ff, bcs, 1.32 V, 85 C, and the held bias depended on how long the reset was held.
     - high
     - The replica is fed from one mirror unit. vi_en follows tx_en in RESET, so the converter starts at the wake. A release after 10 us in place of 1 us moved the held bias by 0.74 mV at ff, bcs, 1.32 V, 85 C and 0.02 mV at ss, wcs, 1.08 V, 85 C (scratch cal runs, schematic, the law as built). No preset of the replica node was built.
     - The hold bench's recalibration and cycle at ff (recal, standby_cycle), and startup at every corner point.
   * - DR40
     - The bootstrapped hold-switch gate was undefined in the derivation. A top plate charged through a PMOS with its gate returned to vdd leaks from 1.51 V to 1.28 V within 500 ns at ss, 1.08 V, 85 C and draws about 23 fC (8 % of a pulse) from Ch, and a bottom plate left on the far node while it is parked at vdd lifts the top plate to about 2.6 V at 1.32 V.
     - high
     - A drawn bootstrap cell in the integrator. MP8 charges the boost capacitor to vdd in RESET (every reset, so no charge has to survive a standby), its gate and well ride the boost node through MP9, MP10 and an inverter on the well rail, hold pulls boost to vss before park_n lifts the far node, and 80 fF on the far node limits its undershoot.
     - Scratch integrator decks through RESET, COUNT, HOLD and a second RESET at ff, 1.32 V, 85 C, ss, 1.32 V, -20 C, ss, 1.08 V, -20 C and ss, wcs, 1.08 V, 85 C (doc/calibration.rst, Charge path); the droop, recal and standby_cycle rows at ff.
   * - DR41
     - The held-bias mismatch budget met its 3.6 mV target only near 0.3 V of held bias. At ss, wcs, 1.08 V, -20 C the same relative sigma gives about 4.0 mV, the tap diode adds about 0.5 mV, and ten samples cannot tell the replica's 4.7 mV sigma from 5.5 mV.
     - medium
     - Measured at tt with 100 converter samples and ten whole-calibration samples (3.21 mV). Not run at ss, and the replica was not doubled.
     - pout_mc_hi and pout_mc_lo, whose ten tx samples in the sign-off run (clean clone of commit dbe1ad6, extracted core) hold a sigma of 2.22 mV; the sigma table in doc/calibration.rst (schematic). The sigma at ss is not run and is listed as not run in the datasheet.
   * - DR42
     - The iin node (32.5 fF with the wider phi1 gate) swings between the dump level and the held level at every pulse, so late pulses at ss, wcs, 1.08 V, 85 C lose 2.2 % to 2.6 % of their charge and early ones gain about as much.
     - low
     - None in the circuit. The exchange is linear in the held level (about 6 % of a pulse over 0.4 V), and the whole-circuit cal map, the law's fit and the model's charge-sharing term carry it.
     - The cal map (whole circuit) and the model bench's integrator deck.
   * - DR43
     - The bootstrapped gate reached about 1.65 V above vss at ss, 1.32 V, 85 C with the boost of a full vdd.
     - medium
     - A 25 fF capacitor from the boost node to vss sets the boost to about 0.6 of the far node's rise. The highest voltage across two terminals of any bootstrap device is 1.54 V (ss, 1.32 V, -20 C at 0.39 V held, scratch integrator decks, schematic), and MN4 drops 17 mV at 8 uA into 0.5 V at ss, 1.08 V, -20 C.
     - The scratch integrator decks of DR40 (doc/calibration.rst, Charge path).
   * - DR53
     - A series cut switch from the hold node to the selected range's bias resistors brings a pull-up PMOS and two gates onto the hold node. A minimum pull-up leaks 0.63 nA at ff, 1.32 V, 85 C, 6.3 mV over 100 us on its own.
     - high
     - No switch on the bias path. The idle range is switched off at its cascode gates (DR56).
     - The droop row (hold bench at ff, 85 C).
   * - DR54
     - The first per-range charge gain did not add up: 5 units on 12.6 pF against 4 units on 10.4 pF hold 3.2 % high in the high range, 0.18 dB to 0.58 dB over the grid.
     - medium
     - One hold-node capacitance for both ranges, so no per-range gain is needed.
     - pout_typ and the spread goal of signoff/high_range.toml; the hold node's capacitance measured in both ranges (doc/high_range.rst).
   * - DR55
     - The change named no rows for the high range, and the specification's 1.2 mW supply row cannot be met at -2 dBm, since 631 uW at the 25 % efficiency floor needs 2.5 mW in the pair alone.
     - medium
     - The high range's rows in signoff/high_range.toml, with supply power under 3 mW at tt. The 1.2 mW row stays the low range's.
     - signoff/high_range.toml.
   * - DR56
     - An NMOS cut switch with its gate at vdd passes 0.5 V of held bias at ss, 1.08 V, -20 C through 329 kohm (1.96 Mohm at 0.55 V), so the pair's gates lag the held bias by about 92 mV at cal_done and need 10 us to 30 us to settle.
     - medium
     - No switch on the bias path. The idle pair is switched off by its cascode gates at vss, and its gates stay on the hold node.
     - tx_hi and tx at ss, -20 C, and the crossing ss_high_supply.
   * - DR57
     - The selected core's off tap switches conduct on the taps' negative peaks, where their gate-source voltage reaches the tap's swing of about 0.32 V. A 169 um switch in the high core loses 2 x 20.4 uW of 631 uW at ff, 85 C, which the calibration cannot see.
     - low
     - Each core's tap switches are sized on the sum of that loss and the idle balun's at ff, 1.32 V, 85 C and ss, 1.08 V, -20 C (doc/high_range.rst).
     - Output power and efficiency rows of tx and tx_hi at ff, 85 C.
   * - DR58
     - A cascode gate pulled to vss within 0.2 ns while the tank still rings puts 1.74 V to 1.82 V across the upper device at ff, 1.32 V, 85 C.
     - medium
     - The cascode gate falls through a weak pull-down against its decoupling capacitor, and the operating sequence stops the carrier 50 ns before tx_en falls (DR61).
     - A scratch transient that lowers tx_en with the carrier on at ff, 85 C and ss, -20 C (doc/high_range.rst).
   * - DR59
     - With the carrier on, the high pair's gate swings below vss and its overlap current charges the hold node, estimated at 180 pA at ff, 85 C, which the carrier-off droop row cannot see.
     - low
     - Measured in both ranges and counted in the hold node's budget (doc/high_range.rst).
     - A scratch 2 us transient with the carrier on at ff, 1.32 V, 85 C in both ranges.
   * - DR60
     - The revised change stated neither Cc,hi nor Ch, and its 150 mV figure for the drivers' step at a range change did not follow from them.
     - low
     - Both are stated, and the hold node's total capacitance is measured in both ranges (doc/high_range.rst).
     - The charge-ramp measurement in doc/high_range.rst.
   * - DR61
     - The operating sequence for a range change never stopped the carrier, so the pair would transmit through the reset and the calibration at an uncalibrated level.
     - low
     - The sequence begins by stopping the carrier and waiting 50 ns before tx_en falls.
     - The operating sequence in the datasheet; tx_hi starts its carrier only after the second calibration.

