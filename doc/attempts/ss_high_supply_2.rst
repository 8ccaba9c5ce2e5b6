Crossing ss_high_supply, attempt 2
==================================

Point: slow MOS, wcs passives, 1.32 V, -20 C (signoff/crossings.toml, row pout, -12 dBm within 1.5 dB).

Design: the present law. An rppd-loaded NMOS ring, and Rv returned to a tap at 0.17 of vddpa less a diode's gate voltage, so the converter carries the supply gain and part of the NMOS process gain (doc/calibration.rst). The tap ratio was raised from 0.16 to 0.17 for the locked corners, and the level set for the extracted core's need at tt.

Run: ``signoff run signoff/crossings.toml`` at commit 0f3d509, with pa_core extracted.

Result: -14.35 dBm, with 0.255 V held against 0.298 V needed, the best figure of the three attempts. The other three crossings gave -12.40 dBm to -10.90 dBm. The same run at commit 234e490, after the ring's clock buffer was resized, gave -14.39 dBm.
