Sensitivity map and operating point
===================================

The operating point of the output pair was chosen from the sensitivity map that ``make map`` records: pa_core with pa_network into 50 ohm at bias voltages from 0.15 V to 0.6 V and supplies of 1.08 V, 1.2 V and 1.32 V at tt (27 C), ss (-20 C, rppd and MIM wcs) and ff (85 C, bcs), and the ring period at every combination of process, supply and temperature. The tables are generated into doc/map/pa_map.rst and doc/map/ring_map.rst. Both are schematic simulations with 30 fF of estimated wire load on each drain and tap.

Output pair
-----------

The bias that gives -12 dBm, and the slope of the output power there, are:

=======  ==========  ===========  ==================
Corner   vddpa (V)   vbias (V)    slope (dB/mV)
=======  ==========  ===========  ==================
tt       1.08        0.346        0.051
tt       1.20        0.295        0.055
tt       1.32        0.249        0.058
ss       1.08        0.427        0.044
ss       1.20        0.365        0.046
ss       1.32        0.312        0.048
ff       1.08        0.321        0.039
ff       1.20        0.277        0.048
ff       1.32        0.239        0.055
=======  ==========  ===========  ==================

.. image:: map/pout_vs_bias.png

With the planned load of about 14 kohm across the drains, the pair is current-limited at -12 dBm at every corner. Drain-voltage saturation lies 3 dB to 6 dB higher (the highest power at 0.6 V of bias is -9.4 dBm at ss and 1.08 V, and -6.6 dBm at ff and 1.32 V). The slope of 0.04 dB/mV to 0.06 dB/mV is the current-limited region, five times the 0.01 dB/mV that the spread budget gives to the rppd term.

A load of about 28 kohm puts -12 dBm at the edge of saturation, with slopes of 0.005 dB/mV to 0.02 dB/mV at 1.08 V and 1.2 V. It was tried in a scratch run while designing, which was not kept. That load left the slope at 1.32 V near 0.035 dB/mV, limited the saturated power at ss and 1.08 V to -11.95 dBm with no margin, raised h3 at ss to between -17 dBc and -27 dBc, and drove the device voltages to 1.6 V to 1.8 V. The 14 kohm load was kept, and the bias was set to 0.294 V at tt, which the whole circuit holds (-12.00 dBm, 38 % drain efficiency in the tx bench at tt).

Ring and calibration law
------------------------

The calibration scales the held bias with Iref times Tring over Ch. Against tt at 1.2 V, the map asks for bias ratios of 1.45 at ss, 1.08 V and 0.81 at ff, 1.32 V. The ring (76.9 ns and 25.3 ns against 41.4 ns) together with the rppd corner on Iref gives 1.48 and 0.75, so the law tracks process and supply to within about 25 mV of the map. The ring's period moves by only 3 % between -20 C and 85 C at tt and 1.2 V, and is flat at 1.08 V, so the law does not track temperature. The pair at a fixed bias gains about 1 dB from -20 C to 85 C at tt and about 1.5 dB at ff. These two terms set the calibrated spread in the datasheet.

A reset level Vr above ground narrows the law's process range (the bias becomes Vr + k Iref Tring / Ch). With the whole-circuit figures, Vr near 50 mV would bring ss and ff within about 15 mV of the map at 27 C. The temperature term needs a held bias that falls by about 0.2 mV/K. Both are changes of the law for the corner step.
