Sensitivity map and operating point
===================================

``make map`` records how the output stage and the ring respond to bias, process, supply and temperature. Every table is a schematic simulation with 30 fF of estimated wire load on each drain and tap, generated into doc/map/:

- pa_map.rst: pa_core with pa_network into 50 ohm at gate biases from 0.15 V to 0.6 V, at 1.08 V, 1.2 V and 1.32 V, at tt (27 C), ss (-20 C, rppd and MIM wcs) and ff (85 C, bcs), with the plot pout_vs_bias.png.
- needed_bias.rst: the bias that gives -12 dBm at every MOS corner of the kit, supply and temperature, at each passive corner, at the locked corners and at the crossings, with the slope there.
- ring_map.rst: the ring's period and charge time t1 over the same points.
- cal_map.rst: the whole calibration's held bias over the same points, set beside the needed bias.

Output pair
-----------

With the present output stage (600 nH tank, 200 fF gate coupling, 2 um lower pair devices) the slope at -12 dBm is 0.023 dB/mV to 0.042 dB/mV, lower than the first stage's 0.044 dB/mV to 0.058 dB/mV because the gate now swings with almost the whole driver output. With the enabled drivers as built the needed bias is 0.299 V at tt, 1.2 V, 27 C, and spans 0.181 V (ff, 1.32 V, 27 C) to 0.454 V (ss with bcs passives, 1.08 V, -20 C). It moves about 1.23 and 0.81 from 1.08 V and 1.32 V against 1.2 V, and stays within about 9 mV over -20 C to 85 C at each corner and supply. Drain-voltage saturation lies 2 dB or more above -12 dBm at ss, 1.08 V, -20 C (-9.80 dBm at 0.6 V of bias with wcs passives), so the pair is current-limited at -12 dBm everywhere. Both maps were run again on the drivers as built (needed-bias map at commit a8bc2b1, pa_map at commit ec99c23).

Calibration
-----------

doc/calibration.rst derives the calibration law from these maps and sets its held bias beside the needed bias at every point.
