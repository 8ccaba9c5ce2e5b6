Design review
=============

The plan was reviewed before design work by reviewers who saw only the requirements and the plan. Each finding below is a case that fails on the plan as first written, with its fix and the test or run that covers it now. Entries marked with a later step name the part that is not built yet. The rows that stand open are listed in signoff/pending.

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
     - Tring at most 100 ns at ss, 1.08 V, 85 C. Carrier at 3.4 us, window 3.5 us to 3.54 us. The tx post step fails when cal_done is low at the carrier start or in the window.
     - cal_pulses at every corner point (tx bench). Unit test ``test_tx_fails_when_cal_done_rises_late``.
   * - DR2
     - The rppd corner and the ring's supply slope move Vhold by 30 mV to 40 mV, which a current-limited pair at 0.05 dB/mV to 0.1 dB/mV turns into 2 dB to 4 dB.
     - high
     - The pair reaches drain-voltage saturation at the slow corner and sits at its edge elsewhere. The sensitivity map is recorded before sizing, and the law is reshaped if the allowances cannot be met.
     - ``make map`` (doc/sensitivity.rst), the goal pout_spread_db, and the uncalibrated-against-calibrated table of the datasheet (model step).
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
     - The project's row recal (hold bench). The logic bench with a gated clock is a later step.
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
     - Unit test ``test_model_error_is_a_magnitude_in_both_orders``. The model bench is a later step.
