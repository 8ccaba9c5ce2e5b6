Crossing ss_high_supply, attempt 1
==================================

Point: slow MOS, wcs passives, 1.32 V, -20 C, a crossing of the ranges that the locked corners leave out (signoff/crossings.toml, row pout, -12 dBm within 1.5 dB).

Design: the first law. The ring was three plain CMOS inverter stages, the hold capacitor reset to vss, and Iref was vbg/3 over Rv with no supply term, so the held bias followed the ring's charge phase alone.

Run: the tx bench of signoff/crossings.toml on the schematic at commit 2bfa3ea, where the configuration was added.

Result: -14.46 dBm, with 0.269 V held. The plain ring's supply gain over-corrected at slow silicon and high supply (doc/failures.rst, Slow corner at high supply read low with the first law). This led to the revised law, which carries the supply term in the converter's tap.
