The held bias is the product of Iref and the sum of the sixteen phi1 widths, so its mismatch splits between the converter and the ring. The converter's share comes from ``scripts/converter_mismatch.py`` (vi_conv alone, DC, iout held at 0.3 V, kit mismatch sections for MOS and rppd, fixed seeds from 1), and the ring's from ``scripts/ring_map.py --samples 10`` (ring_osc and noc_gen, fixed seeds 1 to 10). Both are at tt, 1.2 V, 27 C on the schematic, with the law as built.

=============================================  ================  ================
Figure                                         10 samples        100 samples
=============================================  ================  ================
Iref (converter, DC into 0.3 V)                0.743 %           0.859 %
drive, Vref less the open tap                  0.750 %           0.825 %
Vref                                           0.327 %           0.399 %
Vgs,r (replica)                                3.96 mV           4.53 mV
opamp offset                                   0.348 mV          0.328 mV
t1 (ring_osc and noc_gen)                      0.36 %            not run
held bias, root sum of squares of Iref and t1  0.83 % (2.5 mV)   0.93 % (2.83 mV)
held bias, whole calibration (cal bench)       1.06 % (3.21 mV)  not run
=============================================  ================  ================

The two shares are independent draws, so the held bias's sigma is their root sum of squares. The whole calibration was also run over the same ten seeds in the cal bench (``signoff sim --samples 10``, all cells drawing their mismatch, schematic), which gives 3.21 mV at a mean held bias of 0.303 V, against the 3.6 mV target. It is higher than the block figures because those leave out the mismatch between the converter's operating point in the cal bench and at the fixed 0.3 V, and because ten samples fix a sigma only to within about 0.7 to 1.6 times at 90 % confidence. The mismatch was not run at ss, where every share scales with the held bias over the drive.

The replica's four 1 um / 0.13 um devices give sigma(Vgs,r) of about 4.5 mV, which b scales into the drive. The tap diode and both dividers are in the converter runs. The integrator adds almost nothing (0.04 % in the earlier probe runs of the cal bench).

The sign-off run's ten tx samples at tt (``signoff run signoff/regcpa.toml`` in a clean clone of commit dbe1ad6, extracted pa_core) held 296.4 mV to 303.3 mV, a sigma of 2.22 mV (0.74 %), and their output power spans -12.66 dBm to -11.80 dBm with a sigma of 0.26 dB. The earlier law gave 4.09 mV and then 3.66 mV in the same run, so the held-bias sigma meets its 3.6 mV target at the third attempt. The output power's sigma rose from 0.15 dB, although the held bias's fell, which points at the output pair and the drivers, whose mismatch no calibration of the bias can follow. It was not split by block.
