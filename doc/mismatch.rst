==========================  ======================  ==============  ============================================
Block figure                Sigma                   Held bias       Run
==========================  ======================  ==============  ============================================
ring charge time t1         0.67 % of 31.3 ns       2.1 mV          scripts/ring_map.py --samples 10 (ring_osc
                                                                    and noc_gen, schematic)
converter Iref              0.55 % of 6.23 uA       1.7 mV          scripts/converter_mismatch.py (vi_conv,
                                                                    schematic, Iref into 0.3 V)
opamp offset                0.27 mV                 (in Iref)       scripts/converter_mismatch.py
sum of the two blocks       0.87 %                  2.7 mV          root sum of squares, not a run
held bias, whole circuit    1.33 % of 0.308 V       4.09 mV         tx bench, 10 samples, extracted core, the
                                                                    sign-off run named in the README
==========================  ======================  ==============  ============================================

The held bias is about 0.31 V at tt, so 1 % is 3.1 mV. The whole circuit's 4.09 mV exceeds the 3.6 mV allowance, while the two block runs account for 2.7 mV; the rest (the integrator's switches, the non-overlap gap, the ring's fourth stage) has not been run apart, and ten samples fix a sigma only to about 25 %. The ring's pull-downs (4 um x 1 um) and its 1 um wide resistors, the opamp's 64 um x 4 um input pair, and the mirror's 6 um squares were sized for these figures. Each matched device is a separate instance.
