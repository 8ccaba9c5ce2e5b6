.subckt pa_network_hi drainp drainn tapp tapn ant vddpa vss

* a tenth of the low range's impedance at the drains; inductor loss is a series R of wL/30 at 403.5 MHz

* tank
Ltankp drainp tankp 66n
Rtankp tankp vddpa 5.578
Ltankn drainn tankn 66n
Rtankn tankn vddpa 5.578

* lattice balun
Lbalp tapp balp 45.85n
Rbalp balp ant 3.875
XCbaln1 tapn ant cap_cmim w=25.77e-6 l=25.77e-6
XCbaln2 tapn ant cap_cmim w=25.77e-6 l=25.77e-6
XCbaln3 tapn ant cap_cmim w=25.77e-6 l=25.77e-6
XCbalp1 tapp vss cap_cmim w=25.77e-6 l=25.77e-6
XCbalp2 tapp vss cap_cmim w=25.77e-6 l=25.77e-6
XCbalp3 tapp vss cap_cmim w=25.77e-6 l=25.77e-6
Lbaln tapn baln 45.85n
Rbaln baln vss 3.875

* third-harmonic traps
Lh3p drainp h3p 29.5n
Rh3p h3p h3cp 2.493
XCh3p h3cp vss cap_cmim w=19.61e-6 l=19.61e-6
Lh3n drainn h3n 29.5n
Rh3n h3n h3cn 2.493
XCh3n h3cn vss cap_cmim w=19.61e-6 l=19.61e-6

* common-mode trap
XCcmp drainp cm cap_cmim w=18.34e-6 l=18.34e-6
XCcmn drainn cm cap_cmim w=18.34e-6 l=18.34e-6
Lcm cm cml 37.8n
Rcm cml vss 3.194

.ends
