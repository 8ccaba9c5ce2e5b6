High output range
=================

The high range delivers -2 dBm (631 uW) into the same 50 ohm antenna as the low range. It is selected by range_hi and shares the ring, the converter, the integrator and the sequencer with the low range, so one calibration law serves both.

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

pa_core_hi is a scaled copy of pa_core. The output pair keeps L = 0.13 um and has ten times the width and current, its load across the drains is about a tenth (1.4 kohm against 14 kohm), and its drivers are ten pa_driver cells in parallel on each side, each loaded as one low-range driver is. pa_network_hi holds the high range's tank, third-harmonic traps, common-mode trap and lattice balun at a tenth of the low range's tank impedance. Both baluns join at ant. The carrier inputs rfinp and rfinn feed both cores, and the idle core's drivers are off.

Each core decodes its own selection from range_hi and tx_en:

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Node
     - Selected core
     - Idle core
   * - drivers' enable
     - tx_en
     - low (no static current, outputs parked at vss)
   * - bias cut switch, vhold to the bias resistors
     - on
     - off, its middle node pulled to vdd
   * - far side of the bias resistors
     - follows vhold
     - parked at vss, so the idle pair's gates sit at vss
   * - tap switches, each tap to vss
     - off
     - on

The bias cut switch is two NMOS in series. In the idle core both gates sit at vss and a PMOS holds their middle node at vdd, so the device on the hold node sees Vgs = -Vhold, as the hold switch does, and leaks upward by about as much as the hold switch. A single NMOS with its far side at vss would leak downward with Vgs = 0.

The idle network is still tuned to the carrier. With its taps shorted to vss, its balun presents its two arms in parallel at ant, a tank near its own centre frequency, so the idle range neither loads the active match much nor swings its own drains. The switches' off capacitance at the active taps is taken out of each core's C2, and the loss that each idle balun adds through its inductors' series resistance and the switches' on-resistance is set against the active range's match.

Calibration of the two ranges
-----------------------------

The selected core's gate coupling capacitors hang on the hold node behind the bias resistors, so the hold node's capacitance differs between the ranges:

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Quantity
     - Low range
     - High range
   * - hold-node capacitance
     - Ch + 2 Cc,lo = 10 pF + 2 x 0.2 pF
     - Ch + 2 Cc,hi = 10 pF + 2 x 1.3 pF
   * - converter mirror ratio M
     - 4 units
     - 5 units (a fifth 6 um / 6 um unit switched in by range_hi)
   * - charge gain M / C
     - 4 / 10.4 pF
     - 5 / 13.0 pF, the same

The fifth unit sits beside the four in vi_conv, with a PMOS switch in series that range_hi closes, so the ratio of the two charge gains is a ratio of matched units and of cap_cmim areas, which the process and passive corners do not move. The held bias then follows the same law in both ranges:

    Vhold = 16 * M * Iref,unit * t1 / (Ch + 2 Cc)

Cc,hi is sized so that (Ch + 2 Cc,hi) / (Ch + 2 Cc,lo) = 5/4, counting the gate, switch and wiring capacitance at the hold node. Because the high-range core is a scaled copy, its needed bias for -2 dBm tracks the low range's for -12 dBm over the grid, and its match is set so that at the low range's needed bias at tt it delivers -2 dBm. The needed-bias map of both ranges checks that tracking.

Operating sequence for a range change
-------------------------------------

1. Lower tx_en. The drivers stop, the integrator holds vhold and the selected range's gates at vss.
2. Change range_hi. The old range's taps are shorted and its bias resistors parked, the new range's are released.
3. Raise tx_en and hold cal_rst_n low for at least 1 us while the drivers wake.
4. Release cal_rst_n and wait for cal_done.
5. Start the carrier.

A calibration carried across a range change would share its charge with the other range's coupling capacitors (about -80 mV, -2.9 dB), and that is why step 3 recalibrates.
