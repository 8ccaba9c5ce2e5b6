High output range
=================

The high range delivers -2 dBm (631 uW) into the same 50 ohm antenna as the low range. It is selected by range_hi and shares the ring, the converter, the integrator and the sequencer with the low range, so one calibration law and one held bias serve both.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 15 12 73

   * - Port
     - Direction
     - Description
   * - range_hi
     - input
     - vdd domain, active high, selects the -2 dBm range. It may change only while tx_en is low, and every change is followed by a calibration.

Circuit
-------

pa_core_hi is a scaled copy of pa_core. The output pair keeps L = 0.13 um and has ten times the width and current, its load across the drains is about a tenth (1.4 kohm against 14 kohm), and its drivers are ten pa_driver cells in parallel on each side, so that each drives a tenth of a pair gate ten times the low range's. pa_network_hi holds the high range's tank, third-harmonic traps, common-mode trap and lattice balun at a tenth of the low range's tank impedance. Both baluns join at ant. The carrier inputs rfinp and rfinn feed both cores.

Both cores hang on the hold node all the time, each through its own bias resistors, so the hold node's capacitance is the same in both ranges:

    Ctotal = Ch + 2 Cc,lo + 2 Cc,hi + gates and wiring = 10.4 pF

Ch is reduced from 10 pF by what the high-range core adds, so that Ctotal and the law stay as they are. A range change moves no charge between capacitors, and the same calibration lands the same held bias in either range. The high-range core is a scaled copy, so its needed bias for -2 dBm tracks the low range's for -12 dBm over the grid, and its match is set so that it delivers -2 dBm at the low range's needed bias at tt. The needed-bias map of both ranges checks that tracking.

Each core decodes its own selection from range_hi and tx_en. The idle pair is switched off by its cascode gate rather than by its bias:

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Node
     - Selected core, tx_en high
     - Idle core, or tx_en low
   * - drivers' enable
     - high
     - low (no static current, outputs parked at vss)
   * - cascode gates
     - vdd, decoupled to vss inside the core
     - vss through a slow pull-down, so the pair draws no current whatever its gate bias
   * - tap switches, each tap to vss
     - off
     - on in the idle core, off in the selected core in standby

The cascode gate falls slowly, with a time constant of at least 3 ns. A tank still ringing when the gate drops within 0.2 ns would put 1.7 V to 1.8 V across the upper device.

No switch sits in the path from the hold node to either pair's gates. A series switch there would have to pass up to 0.5 V of held bias at ss, 1.08 V and -20 C, where a minimum NMOS with its gate at vdd measures 329 kohm and its leakage, with that of any pull-up beside it, adds to the hold node's.

The idle network is still tuned to the carrier. With its taps shorted to vss, its balun presents its two arms in parallel at ant, a tank near its own centre frequency, so the idle range neither loads the active match much nor swings its own drains. The switches' off capacitance at the active taps is taken out of each core's C2. Each switch is sized on the sum of two losses at ff, 1.32 V, 85 C and at ss, 1.08 V, -20 C: what the idle balun absorbs through its inductors' series resistance and the switches' on-resistance, and what the active range's off switches conduct on the taps' negative peaks, where their gate-source voltage reaches the tap's swing.

Rows of the high range
----------------------

.. list-table::
   :header-rows: 1
   :widths: 55 45

   * - Figure
     - Limit
   * - output power at tt, 27 C
     - -2 dBm within 1.5 dB
   * - calibrated spread over the locked corners, both temperature ends and 10 samples
     - at most 3 dB (stretch 1.5 dB)
   * - drain efficiency
     - at least 25 % at tt (stretch 40 %), 18 % at every corner point
   * - second and third harmonics
     - at most -25 dBc at every corner point
   * - supply power while transmitting at tt
     - under 3 mW (the specification's 1.2 mW row is the low range's)
   * - peak voltage across any two terminals of the active pair and of the idle pair
     - at most 1.65 V at every corner point
   * - charge pulses in each of the two calibrations
     - exactly 16 at every corner point
   * - model against transistors
     - within 0.5 dB at tt, ss and ff

Operating sequence for a range change
-------------------------------------

1. Stop the carrier, wait at least 50 ns for the tank to ring down, then lower tx_en. The drivers stop, the integrator holds vhold and both ranges' gates at vss.
2. Change range_hi.
3. Raise tx_en and hold cal_rst_n low for at least 1 us while the drivers wake.
4. Release cal_rst_n and wait for cal_done.
5. Start the carrier.

Step 3 recalibrates because the drivers' DC levels change with the range. The low range's drivers stop and the high range's start behind their coupling capacitors, which would move a held bias by about 0.6 V x 2 (Cc,hi - Cc,lo) / Ctotal, some 150 mV.
