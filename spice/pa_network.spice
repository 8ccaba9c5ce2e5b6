.subckt pa_network drainp drainn tapp tapn ant vddpa vss

* inductor loss is a series R of wL/30 at 403.5 MHz

* tank
Ltankp drainp tankp 400n
Rtankp tankp vddpa 33.8
Ltankn drainn tankn 400n
Rtankn tankn vddpa 33.8

* lattice balun
Lbalp tapp balp 88.2n
Rbalp balp ant 7.45
XCbaln tapn ant cap_cmim w=34.24e-6 l=34.24e-6
XCbalp tapp vss cap_cmim w=34.24e-6 l=34.24e-6
Lbaln tapn baln 88.2n
Rbaln baln vss 7.45

* third-harmonic traps
Lh3p tapp h3p 43.2n
Rh3p h3p h3cp 3.65
XCh3p h3cp vss cap_cmim w=16.28e-6 l=16.28e-6
Lh3n tapn h3n 43.2n
Rh3n h3n h3cn 3.65
XCh3n h3cn vss cap_cmim w=16.28e-6 l=16.28e-6

* common-mode trap
* node cm is a virtual ground for the differential carrier, so only the even harmonics see lcm
XCcmp tapp cm cap_cmim w=19.95e-6 l=19.95e-6
XCcmn tapn cm cap_cmim w=19.95e-6 l=19.95e-6
Lcm cm cml 32.4n
Rcm cml vss 2.74

.ends
