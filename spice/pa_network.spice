.subckt pa_network drainp drainn tapp tapn ant vddpa vss

* inductor loss is a series R of wL/30 at 403.5 MHz
* the capacitor corner moves every cap_cmim here and in pa_core by 10 %, so the tank, the
* match and the balun are staggered to hold the antenna power within 0.1 dB over that range

* tank
Ltankp drainp tankp 600n
Rtankp tankp vddpa 50.71
Ltankn drainn tankn 600n
Rtankn tankn vddpa 50.71

* lattice balun, centred 6 % above the carrier
Lbalp tapp balp 145n
Rbalp balp ant 12.25
XCbaln tapn ant cap_cmim w=25.1e-6 l=25.1e-6
XCbalp tapp vss cap_cmim w=25.1e-6 l=25.1e-6
Lbaln tapn baln 145n
Rbaln baln vss 12.25

* third-harmonic traps
* small capacitors at the drains, because every femtofarad added there raises the tank's loaded Q
Lh3p drainp h3p 295n
Rh3p h3p h3cp 24.93
XCh3p h3cp vss cap_cmim w=6.2e-6 l=6.2e-6
Lh3n drainn h3n 295n
Rh3n h3n h3cn 24.93
XCh3n h3cn vss cap_cmim w=6.2e-6 l=6.2e-6

* common-mode trap
* node cm is a virtual ground for the differential carrier, so only the even harmonics see lcm
XCcmp drainp cm cap_cmim w=5.8e-6 l=5.8e-6
XCcmn drainn cm cap_cmim w=5.8e-6 l=5.8e-6
Lcm cm cml 378n
Rcm cml vss 31.94

.ends
