v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=en}
C {opin.sym} 0 50 0 0 {name=p2 lab=out}
C {iopin.sym} 0 100 0 0 {name=p3 lab=vddpa}
C {iopin.sym} 0 150 0 0 {name=p4 lab=vss}
T {ring_en low turns every pull-down off, so each node rests at vddpa and the stopped ring draws no current} 0 -190 0 0 0.2 0.2 {}
T {a node rises through rd into c until the next nmos pulls its own node down, so the rise is rd c ln(vddpa / (vddpa - vtrip))} 0 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=R1 w=1e-6 l=36e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 0 {name=l1 sig_type=std_logic lab=vddpa}
C {lab_pin.sym} 400 30 0 0 {name=l2 sig_type=std_logic lab=x1}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=C1a model=cap_cmim w=28.28e-6 l=28.28e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 700 0 0 0 {name=C1b model=cap_cmim w=28.28e-6 l=28.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 -30 0 0 {name=lc1a sig_type=std_logic lab=x1}
C {lab_pin.sym} 700 30 0 0 {name=lc1b sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 -30 0 0 {name=l3 sig_type=std_logic lab=x1}
C {lab_pin.sym} 600 30 0 0 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MN1 l=1.0u w=4.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l5 sig_type=std_logic lab=x1}
C {lab_pin.sym} 820 30 0 1 {name=l6 sig_type=std_logic lab=source1}
C {lab_pin.sym} 820 0 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 0 0 0 {name=l8 sig_type=std_logic lab=x3}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=ME1 l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l9 sig_type=std_logic lab=source1}
C {lab_pin.sym} 820 230 0 1 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 200 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 200 0 0 {name=l12 sig_type=std_logic lab=en_first}
C {sg13g2_pr/rppd.sym} 1400 0 0 0 {name=R2 w=1e-6 l=36e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -30 0 0 {name=l13 sig_type=std_logic lab=vddpa}
C {lab_pin.sym} 1400 30 0 0 {name=l14 sig_type=std_logic lab=x2}
C {sg13g2_pr/cap_cmim.sym} 1600 0 0 0 {name=C2a model=cap_cmim w=28.28e-6 l=28.28e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1700 0 0 0 {name=C2b model=cap_cmim w=28.28e-6 l=28.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 0 {name=lc2a sig_type=std_logic lab=x2}
C {lab_pin.sym} 1700 30 0 0 {name=lc2b sig_type=std_logic lab=vss}
C {lab_pin.sym} 1600 -30 0 0 {name=l15 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1600 30 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MN2 l=1.0u w=4.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l17 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1820 30 0 1 {name=l18 sig_type=std_logic lab=source2}
C {lab_pin.sym} 1820 0 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 0 0 0 {name=l20 sig_type=std_logic lab=x1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 200 0 0 {name=ME2 l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 170 0 1 {name=l21 sig_type=std_logic lab=source2}
C {lab_pin.sym} 1820 230 0 1 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 200 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 200 0 0 {name=l24 sig_type=std_logic lab=en}
C {sg13g2_pr/rppd.sym} 2400 0 0 0 {name=R3 w=1e-6 l=36e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 -30 0 0 {name=l25 sig_type=std_logic lab=vddpa}
C {lab_pin.sym} 2400 30 0 0 {name=l26 sig_type=std_logic lab=x3}
C {sg13g2_pr/cap_cmim.sym} 2600 0 0 0 {name=C3a model=cap_cmim w=28.28e-6 l=28.28e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2700 0 0 0 {name=C3b model=cap_cmim w=28.28e-6 l=28.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2700 -30 0 0 {name=lc3a sig_type=std_logic lab=x3}
C {lab_pin.sym} 2700 30 0 0 {name=lc3b sig_type=std_logic lab=vss}
C {lab_pin.sym} 2600 -30 0 0 {name=l27 sig_type=std_logic lab=x3}
C {lab_pin.sym} 2600 30 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 0 0 0 {name=MN3 l=1.0u w=4.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 1 {name=l29 sig_type=std_logic lab=x3}
C {lab_pin.sym} 2820 30 0 1 {name=l30 sig_type=std_logic lab=source3}
C {lab_pin.sym} 2820 0 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2780 0 0 0 {name=l32 sig_type=std_logic lab=x2}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 200 0 0 {name=ME3 l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 170 0 1 {name=l33 sig_type=std_logic lab=source3}
C {lab_pin.sym} 2820 230 0 1 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2820 200 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2780 200 0 0 {name=l36 sig_type=std_logic lab=en}
C {sg13g2_pr/rppd.sym} 3400 0 0 0 {name=R4 w=1e-6 l=36e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3400 -30 0 0 {name=l37 sig_type=std_logic lab=vddpa}
C {lab_pin.sym} 3400 30 0 0 {name=l38 sig_type=std_logic lab=xb}
C {sg13g2_pr/cap_cmim.sym} 3600 0 0 0 {name=C4 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3600 -30 0 0 {name=l39 sig_type=std_logic lab=xb}
C {lab_pin.sym} 3600 30 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 0 0 0 {name=MN4 l=1.0u w=4.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3820 -30 0 1 {name=l41 sig_type=std_logic lab=xb}
C {lab_pin.sym} 3820 30 0 1 {name=l42 sig_type=std_logic lab=source4}
C {lab_pin.sym} 3820 0 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3780 0 0 0 {name=l44 sig_type=std_logic lab=x3}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 200 0 0 {name=ME4 l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3820 170 0 1 {name=l45 sig_type=std_logic lab=source4}
C {lab_pin.sym} 3820 230 0 1 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3820 200 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3780 200 0 0 {name=l48 sig_type=std_logic lab=en}
T {9.4 kohm rppd against rppd in the converter, 2 x 1.2 pf cmim against ch} 380 80 0 0 0.2 0.2 {}
T {l = 1 um for matching; 4 um wide at about 10 ua/um, near the zero-temperature-coefficient current} 780 80 0 0 0.2 0.2 {}
T {enable switch, wide so it adds little to the trip} 780 280 0 0 0.2 0.2 {}
T {fourth stage copies the trip, light load} 3380 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=MP5 l=1.0u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l49 sig_type=std_logic lab=vddpa}
C {lab_pin.sym} 420 630 0 1 {name=l50 sig_type=std_logic lab=en_late}
C {lab_pin.sym} 420 600 0 1 {name=l51 sig_type=std_logic lab=vddpa}
C {lab_pin.sym} 380 600 0 0 {name=l52 sig_type=std_logic lab=en}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 600 0 0 {name=MN5 l=1.0u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 570 0 1 {name=l53 sig_type=std_logic lab=en_late}
C {lab_pin.sym} 720 630 0 1 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 600 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 600 0 0 {name=l56 sig_type=std_logic lab=en}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 600 0 0 {name=MP6 l=1.0u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 570 0 1 {name=l57 sig_type=std_logic lab=vddpa}
C {lab_pin.sym} 1020 630 0 1 {name=l58 sig_type=std_logic lab=en_first}
C {lab_pin.sym} 1020 600 0 1 {name=l59 sig_type=std_logic lab=vddpa}
C {lab_pin.sym} 980 600 0 0 {name=l60 sig_type=std_logic lab=en_late}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 600 0 0 {name=MN6 l=1.0u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 570 0 1 {name=l61 sig_type=std_logic lab=en_first}
C {lab_pin.sym} 1320 630 0 1 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 600 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 600 0 0 {name=l64 sig_type=std_logic lab=en_late}
T {stage one starts later, so the three stages never fall together} 380 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 600 0 0 {name=MP7 l=1u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 570 0 1 {name=l65 sig_type=std_logic lab=vddpa}
C {lab_pin.sym} 2020 630 0 1 {name=l66 sig_type=std_logic lab=xbn}
C {lab_pin.sym} 2020 600 0 1 {name=l67 sig_type=std_logic lab=vddpa}
C {lab_pin.sym} 1980 600 0 0 {name=l68 sig_type=std_logic lab=xb}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 600 0 0 {name=MN7 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 570 0 1 {name=l69 sig_type=std_logic lab=xbn}
C {lab_pin.sym} 2320 630 0 1 {name=l70 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2320 600 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2280 600 0 0 {name=l72 sig_type=std_logic lab=xb}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 600 0 0 {name=MP8 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 570 0 1 {name=l73 sig_type=std_logic lab=vddpa}
C {lab_pin.sym} 2620 630 0 1 {name=l74 sig_type=std_logic lab=out}
C {lab_pin.sym} 2620 600 0 1 {name=l75 sig_type=std_logic lab=vddpa}
C {lab_pin.sym} 2580 600 0 0 {name=l76 sig_type=std_logic lab=xbn}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 600 0 0 {name=MN8 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 570 0 1 {name=l77 sig_type=std_logic lab=out}
C {lab_pin.sym} 2920 630 0 1 {name=l78 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2920 600 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2880 600 0 0 {name=l80 sig_type=std_logic lab=xbn}
T {out is high while x3 is low, the phase with two rises} 1980 680 0 0 0.2 0.2 {}
T {xb falls slowly, so a small first buffer let its trip mismatch move t1 by about 0.6 %. long, wide devices keep it low} 1980 710 0 0 0.2 0.2 {}
