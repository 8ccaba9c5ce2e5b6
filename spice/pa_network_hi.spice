.subckt pa_network_hi drainp drainn tapp tapn ant vddpa vss

* tank
Ltankp drainp tankp 60n
Rtankp tankp vddpa 5.071
Ltankn drainn tankn 60n
Rtankn tankn vddpa 5.071
XCtankp drainp vss cap_cmim w=15.19e-6 l=15.19e-6
XCtankn drainn vss cap_cmim w=15.19e-6 l=15.19e-6

* lattice balun
Lbalp tapp balp 30.04n
Rbalp balp ant 2.539
XCbaln1 tapn ant cap_cmim w=24.55e-6 l=24.55e-6
XCbaln2 tapn ant cap_cmim w=24.55e-6 l=24.55e-6
XCbaln3 tapn ant cap_cmim w=24.55e-6 l=24.55e-6
XCbalp tapp vss cap_cmim w=15.84e-6 l=15.84e-6
Lbaln tapn baln 45.63n
Rbaln baln vss 3.856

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
