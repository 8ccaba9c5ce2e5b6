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

pa_core_hi is a scaled copy of pa_core. Its pair keeps L = 0.13 um and the low range's finger widths at about eight times the width (16 um and 48 um against 2.1 um and 6.3 um), and its load across the drains is about a tenth (1.4 kohm against 14 kohm). Each side is driven by one pa_driver_hi, which is pa_driver ten times as wide with a tenth of its feedback resistance, so it drives ten times the gate with the same loop. pa_network_hi holds the high range's tank, third-harmonic traps, common-mode trap and lattice balun, and its balun (124 ohm arms) is centred on the carrier. Both baluns join at ant. The carrier inputs rfinp and rfinn feed both cores.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Element
     - pa_core
     - pa_core_hi
   * - pair, lower and cascode devices
     - 2.1 um and 6.3 um, 2 fingers
     - 16 um and 48 um, 16 fingers
   * - gate coupling Cc, a side
     - 0.21 pF
     - 1.60 pF (two units)
   * - bias resistor Rb
     - 90 kohm
     - 11.8 kohm, the same Rb Cc
   * - drivers, a side
     - pa_driver
     - pa_driver_hi
   * - tap switches
     - 12 um
     - 75 um
   * - cascode gate decoupling
     - 0.95 pF
     - 8.1 pF
   * - cascode gate pull-down
     - 0.15 um / 1 um
     - 0.3 um / 0.35 um

Both cores hang on the hold node all the time, each through its own bias resistors, so the hold node's capacitance is the same in both ranges:

    Ctotal = Ch + 2 Cc,lo + 2 Cc,hi + gates and wiring = 10.48 pF

Ch is reduced from 10 pF to 6.74 pF (five units of 29.93 um) by what the high-range core adds, so that Ctotal and the law stay as they are. With 1 uA into the hold node for 2 us (tt, drivers as during a calibration, schematic) Ctotal comes within 0.009 % of the earlier 10.483 pF in the low range and within 0.052 % in the high range. A range change moves no charge between capacitors, and the same calibration lands the same held bias in either range. The high-range core is a scaled copy, so its needed bias for -2 dBm tracks the low range's for -12 dBm over the grid, and its match is set so that it delivers -2 dBm at the low range's needed bias at tt. The needed-bias map of both ranges checks that tracking.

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

Measured on the schematic
-------------------------

The figures below come from scratch core decks at a fixed gate bias and from the needed-bias search (pa_core with pa_network and pa_core_hi with pa_network_hi on one antenna, schematic, with the ten-driver pa_core_hi that came before pa_driver_hi where noted). The whole-circuit figures are in the datasheet.

The high range's needed bias for -2 dBm tracks the low range's for -12 dBm within -2.5 mV to +3.1 mV of its tt offset at ss, ff, sf and fs at 1.2 V and 27 C, at 1.08 V and 1.32 V, and at -20 C and 85 C (16.4 um pair, ten drivers). At the locked corners it does not: the high range needs 14.7 mV more than the low range at ss (1.08 V, -20 C, wcs passives) and 23.1 mV more at ff (1.32 V, 85 C, bcs passives), against -2.7 mV at tt (16 um pair). The high range's balun, at 124 ohm arms into 50 ohm, is about three times broader than the low range's and cannot be staggered against its tank, so the high range loses about 0.5 dB at either capacitor corner, which the law does not see.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Tap switch, corner at its needed bias
     - Idle balun's loss
     - Off switches' loss
     - Sum
     - Of the output of
   * - 75 um (pa_core_hi), ff
     - 5.3 %
     - 3.2 %
     - 8.5 %
     - low range
   * - 75 um (pa_core_hi), ss
     - 8.7 %
     - 0.04 %
     - 8.7 %
     - low range
   * - 12 um (pa_core), ff
     - 3.6 %
     - 8.9 %
     - 12.5 %
     - high range
   * - 12 um (pa_core), ss
     - 5.6 %
     - 0.01 %
     - 5.6 %
     - high range

Each switch's loss is split between the range it serves idle and the one it loads while off, so each width is near the minimum of the worse corner's sum. The idle high balun alone takes 1.3 % of the low range's output even with ideal switches.

The hold node's currents at ff, 1.32 V, 85 C (0.19 V held) are 6.7 pA in the low range and 61 pA in the high range with the carrier off, mostly the 16 um pair's gate-drain tunnelling with its cascode midpoints near 1.04 V, and +30 pA and +191 pA with the carrier on (2 us transients, slope from 1 us to 2 us). The carrier-on current charges the node upward, and in the high range it takes about 40 % of the 500 pA that the droop row allows, although that row is taken with the carrier off.

The cascode gates fall to 1/e in 33 ns (ff) and 54 ns (ss) in pa_core and in 64 ns and over 110 ns in pa_core_hi, and rise within a few nanoseconds. With tx_en lowered while the carrier runs (16.4 um pair), the highest voltage across two terminals in the 100 ns after the edge is 1.47 V on the active pair and 1.60 V on the idle one, which is the idle pair's steady ringing before the edge. The cascode gate ripples by at most 10.7 mV peak to peak (pa_core at ff, 0.81 % of vdd).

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
   * - peak Vgs, Vgd and Vds of the devices of the active pair and of the idle pair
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

Step 3 recalibrates because the drivers' DC levels change with the range. The low range's drivers stop and the high range's start behind their coupling capacitors, which would move a held bias by about 0.6 V x 2 x (1.60 pF - 0.21 pF) / 10.48 pF, some 160 mV.
