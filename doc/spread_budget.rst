=====================================================  =========  ==========================  =====================================
Contribution, full range                               Allowance  Predicted (cal map)         Measured
=====================================================  =========  ==========================  =====================================
supply, 1.08 V to 1.32 V (tt, 27 C)                    0.4 dB     1.49 dB                     not run apart
NMOS process with skew (1.2 V, 27 C)                   0.4 dB     1.59 dB (fs to sf)          not run apart
temperature, -20 C to 85 C (tt, 1.2 V)                 0.3 dB     0.35 dB                     0.19 dB (tx, tt)
rppd, +-10 % alone (tt, 1.2 V, 27 C)                   0.3 dB     1.02 dB                     not run apart
cap_cmim, +-10 % alone (tt, 1.2 V, 27 C)               0.3 dB     0.13 dB, 0.11 dB in the     not run apart
                                                                  stage at a fixed bias
mismatch, 10 samples                                   0.5 dB                                 0.45 dB (tx, tt)
extraction of pa_core                                  0.4 dB                                 0.36 dB at tt, 0.85 dB at ss,
                                                                                              0.08 dB at ff (core bench, 0.295 V)
locked corners and samples together                    2.6 dB     1.01 dB (locked corners)    0.88 dB (pout_spread_db)
=====================================================  =========  ==========================  =====================================

The measured figures are from the sign-off run at commit 234e490, and the predicted ones from the cal map before the ring's clock buffer was resized. The predicted figures are the span of the first-order error (held bias less needed bias, times the slope) over the points of each term, on the schematic. The locked corners pair the slow process with low supply and wcs passives, and the fast process with high supply and bcs passives, so the supply, process and rppd terms partly cancel there: the law was fitted to those corners, and the sum of the allowances does not describe them. Away from them the terms add, and the crossing at ss, 1.32 V, -20 C with wcs passives reads -14.39 dBm in the tx bench (out of reach, see Crossings and the tap ratio). The supply and process terms are each larger than their allowance because the one supply share that the locked corners need is too large for the slow process at high supply and too small for the fast process at low supply, and the rppd term is the residual of DR24.
