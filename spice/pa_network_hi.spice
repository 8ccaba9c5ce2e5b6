.subckt pa_network_hi drainp drainn tapp tapn ant vddpa vss

* a tenth of pa_network's impedance at the drains; inductor loss is a series R of wL/30 at 403.5 MHz

* tank
* 68.5 nH rather than a tenth of 600 nH, because the drain wiring is 60 fF where a scaled copy would have 300 fF;
* the lower loaded Q also holds more of the power at the capacitor corners
Ltankp drainp tankp 68.5n
Rtankp tankp vddpa 5.789
Ltankn drainn tankn 68.5n
Rtankn tankn vddpa 5.789

* lattice balun, centred on the carrier
* with the antenna fixed at 50 ohm, a tenth of the tap impedance takes arms of 124 ohm, only sqrt(10) below
* pa_network's, so this balun is too broad to be staggered against the tank
Lbalp tapp balp 48.75n
Rbalp balp ant 4.12
XCbaln1 tapn ant cap_cmim w=26.58e-6 l=26.58e-6
XCbaln2 tapn ant cap_cmim w=26.58e-6 l=26.58e-6
XCbaln3 tapn ant cap_cmim w=26.58e-6 l=26.58e-6
XCbalp1 tapp vss cap_cmim w=26.58e-6 l=26.58e-6
XCbalp2 tapp vss cap_cmim w=26.58e-6 l=26.58e-6
XCbalp3 tapp vss cap_cmim w=26.58e-6 l=26.58e-6
Lbaln tapn baln 48.75n
Rbaln baln vss 4.12

* third-harmonic traps
Lh3p drainp h3p 29.5n
Rh3p h3p h3cp 2.493
XCh3p h3cp vss cap_cmim w=19.72e-6 l=19.72e-6
Lh3n drainn h3n 29.5n
Rh3n h3n h3cn 2.493
XCh3n h3cn vss cap_cmim w=19.72e-6 l=19.72e-6

* common-mode trap
XCcmp drainp cm cap_cmim w=18.46e-6 l=18.46e-6
XCcmn drainn cm cap_cmim w=18.46e-6 l=18.46e-6
Lcm cm cml 37.8n
Rcm cml vss 3.194

.ends
