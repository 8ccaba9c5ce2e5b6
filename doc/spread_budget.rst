=====================================================  =========  ==================================  ================
Contribution, full range                               Allowance  Predicted (cal map)                 Measured
=====================================================  =========  ==================================  ================
supply, 1.08 V to 1.32 V (tt, 27 C)                    0.4 dB     0.32 dB                             not run
NMOS process with skew (1.2 V, 27 C)                   0.4 dB     0.74 dB, 0.59 dB less the ss aim    not run
temperature, -20 C to 85 C (tt, 1.2 V)                 0.3 dB     0.18 dB                             not run
rppd, +-10 % alone (tt, 1.2 V, 27 C)                   0.3 dB     1.35 dB                             not run
cap_cmim, +-10 % alone (tt, 1.2 V, 27 C)               0.3 dB     0.19 dB                             not run
mismatch, 10 samples                                   0.5 dB     see Mismatch                        0.86 dB
extraction of pa_core                                  0.4 dB     0.6 dB at ss, aimed for             not run
locked corners and samples together                    2.6 dB     0.96 dB, 1.56 dB less the ss aim    1.22 dB
=====================================================  =========  ==================================  ================

The predicted figures are the span of the first-order error (held bias less needed bias, times the slope) over the points of each term, from the cal map of the law as built on the schematic. The fit aims every ss point 0.6 dB high for the extracted core's loss there, so the spans are given with and without that aim where ss is among the points. The rppd term is the ring's residue, because t1 goes as about Rd to the power 0.65 while Rv + Rth cancels Rd to first order. It is the largest term, and it is the one that sets the worst points of the map. The measured column is from the sign-off run (``signoff run signoff/regcpa.toml`` in a clean clone of commit dbe1ad6, tx bench, extracted core): the ten samples span 0.86 dB, and the locked corners at three temperatures with the samples span 1.22 dB, from -12.83 dBm (ss, 85 C) to -11.61 dBm (ff, 27 C). The terms alone were not measured on the extracted core, and the crossings' span (-13.33 dBm to -11.15 dBm, signoff/crossings.toml) lies outside the spread goal, which covers the locked corners and the samples.
