Crossing ss_high_supply, attempt 3
==================================

Point: slow MOS, wcs passives, 1.32 V, -20 C (signoff/crossings.toml, row pout, -12 dBm within 1.5 dB).

Design: the present law with the tap ratio k lowered, so that the converter's supply gain falls. Rv was lengthened to keep Iref at tt (6.27 uA into 0.3 V). k = 0.14 used R5 283 um, R6 184.6 um and Rv 345.2 um, and k = 0.12 used R5 330 um, R6 180 um and Rv 409.0 um.

Run: the cal bench at seven points (the two locked extremes, tt at three supplies, and the two supply crossings), on the schematic, in scratch configurations at commit 012fa93 that were not kept. doc/calibration.rst (Crossings and the tap ratio) has the table.

Result: lowering k lifts this crossing by about 0.3 dB for each 0.01 of k and widens the locked span by about 0.36 dB for each 0.01. Counted with the extracted core's offsets seen at k = 0.17, k = 0.14 would give about -13.8 dBm here with a locked span of about 2.5 dB, and a level raised by 0.3 dB would reach about -13.5 dBm with no room for mismatch. k = 0.12 reaches about -13.5 dBm and takes the locked span past 3 dB. No tap ratio holds both the crossing and the specification's spread, so the row is out of reach for this law. A law that separates the process gain from the supply gain would be needed.
