v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=iin}
C {ipin.sym} 0 50 0 0 {name=p2 lab=phi1}
C {ipin.sym} 0 100 0 0 {name=p3 lab=phi1b}
C {ipin.sym} 0 150 0 0 {name=p4 lab=phi2}
C {ipin.sym} 0 200 0 0 {name=p5 lab=phi2b}
C {ipin.sym} 0 250 0 0 {name=p6 lab=int_rst}
C {ipin.sym} 0 300 0 0 {name=p7 lab=hold}
C {iopin.sym} 0 350 0 0 {name=p8 lab=vhold}
C {iopin.sym} 0 400 0 0 {name=p9 lab=vdd}
C {iopin.sym} 0 450 0 0 {name=p10 lab=vss}
T {in HOLD and DONE the far side is parked at vdd, so the hold switch sees vgs = -vhold} 0 -190 0 0 0.2 0.2 {}
T {its leakage at ff, 85 C passes 100 pA once vhold falls below about 0.11 V} 0 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MN1 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l11 sig_type=std_logic lab=iin}
C {lab_pin.sym} 420 30 0 1 {name=l12 sig_type=std_logic lab=far}
C {lab_pin.sym} 420 0 0 1 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 0 0 0 {name=l14 sig_type=std_logic lab=phi1}
T {charge gate 8 um / 4 um drops 30 mV at 8 ua, ss, 1.08 v, -20 c} 340 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 0 0 0 {name=MP1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 -30 0 1 {name=l15 sig_type=std_logic lab=far}
C {lab_pin.sym} 700 30 0 1 {name=l16 sig_type=std_logic lab=iin}
C {lab_pin.sym} 700 0 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 0 0 0 {name=l18 sig_type=std_logic lab=phi1b}
T {pmos half offsets nmos charge} 620 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=MN2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l19 sig_type=std_logic lab=iin}
C {lab_pin.sym} 980 30 0 1 {name=l20 sig_type=std_logic lab=dump}
C {lab_pin.sym} 980 0 0 1 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 0 0 0 {name=l22 sig_type=std_logic lab=phi2}
T {dump switch, same as charge} 900 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 0 0 0 {name=MP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 -30 0 1 {name=l23 sig_type=std_logic lab=dump}
C {lab_pin.sym} 1260 30 0 1 {name=l24 sig_type=std_logic lab=iin}
C {lab_pin.sym} 1260 0 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 0 0 0 {name=l26 sig_type=std_logic lab=phi2b}
C {sg13g2_pr/rppd.sym} 1520 0 0 0 {name=R1 w=0.5e-6 l=75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1520 -30 0 0 {name=l27 sig_type=std_logic lab=dump}
C {lab_pin.sym} 1520 30 0 0 {name=l28 sig_type=std_logic lab=vss}
T {about 39k, rppd so dump tracks iref} 1460 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 260 0 0 {name=MN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 230 0 1 {name=l29 sig_type=std_logic lab=far}
C {lab_pin.sym} 420 290 0 1 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 260 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 260 0 0 {name=l32 sig_type=std_logic lab=int_rst}
T {reset acts on far side only} 340 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 260 0 0 {name=MN4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 230 0 1 {name=l33 sig_type=std_logic lab=far}
C {lab_pin.sym} 700 290 0 1 {name=l34 sig_type=std_logic lab=vhold}
C {lab_pin.sym} 700 260 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 260 0 0 {name=l36 sig_type=std_logic lab=boost}
T {minimum length leaks least in this kit, gate bootstrapped while charging} 620 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 260 0 0 {name=MP4 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 230 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 290 0 1 {name=l38 sig_type=std_logic lab=far}
C {lab_pin.sym} 980 260 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 260 0 0 {name=l40 sig_type=std_logic lab=park_n}
T {weak so far side rises slowly} 900 310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1240 260 0 0 {name=C1a model=cap_cmim w=29.93e-6 l=29.93e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1240 230 0 0 {name=l41 sig_type=std_logic lab=vhold}
C {lab_pin.sym} 1240 290 0 0 {name=l42 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1360 260 0 0 {name=C1b model=cap_cmim w=29.93e-6 l=29.93e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1360 230 0 0 {name=l202 sig_type=std_logic lab=vhold}
C {lab_pin.sym} 1360 290 0 0 {name=l203 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1480 260 0 0 {name=C1c model=cap_cmim w=29.93e-6 l=29.93e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1480 230 0 0 {name=l204 sig_type=std_logic lab=vhold}
C {lab_pin.sym} 1480 290 0 0 {name=l205 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1600 260 0 0 {name=C1d model=cap_cmim w=29.93e-6 l=29.93e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 230 0 0 {name=l206 sig_type=std_logic lab=vhold}
C {lab_pin.sym} 1600 290 0 0 {name=l207 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1720 260 0 0 {name=C1e model=cap_cmim w=29.93e-6 l=29.93e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1720 230 0 0 {name=l208 sig_type=std_logic lab=vhold}
C {lab_pin.sym} 1720 290 0 0 {name=l209 sig_type=std_logic lab=vss}
T {6.74 pF hold capacitor in five units; both cores' coupling capacitors bring the hold node to 10.45 pF, as the 10 pF capacitor and pa_core alone did} 1180 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 520 0 0 {name=MP5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 490 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 550 0 1 {name=l44 sig_type=std_logic lab=hold_n}
C {lab_pin.sym} 420 520 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 520 0 0 {name=l46 sig_type=std_logic lab=hold}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 520 0 0 {name=MN5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 490 0 1 {name=l47 sig_type=std_logic lab=hold_n}
C {lab_pin.sym} 700 550 0 1 {name=l48 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 520 0 1 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 520 0 0 {name=l50 sig_type=std_logic lab=hold}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 520 0 0 {name=MP6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 490 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 550 0 1 {name=l52 sig_type=std_logic lab=hold_late}
C {lab_pin.sym} 980 520 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 520 0 0 {name=l54 sig_type=std_logic lab=hold_n}
T {pull-up waits two stages after hold_n} 900 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 520 0 0 {name=MN6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 490 0 1 {name=l55 sig_type=std_logic lab=hold_late}
C {lab_pin.sym} 1260 550 0 1 {name=l56 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 520 0 1 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 520 0 0 {name=l58 sig_type=std_logic lab=hold_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 520 0 0 {name=MP7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 490 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1540 550 0 1 {name=l60 sig_type=std_logic lab=park_n}
C {lab_pin.sym} 1540 520 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1500 520 0 0 {name=l62 sig_type=std_logic lab=hold_late}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 520 0 0 {name=MN7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 490 0 1 {name=l63 sig_type=std_logic lab=park_n}
C {lab_pin.sym} 1820 550 0 1 {name=l64 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 520 0 1 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 520 0 0 {name=l66 sig_type=std_logic lab=hold_late}
T {hold switch bootstrap} 0 760 0 0 0.2 0.2 {}
T {the gate rides one vdd above far in RESET and COUNT, so the switch still passes 8 ua into 0.5 v at ss, 1.08 v, -20 c} 0 790 0 0 0.2 0.2 {}
T {RESET keeps the capacitor charged at every wake, so no charge has to survive a standby} 0 815 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 960 0 0 {name=C2 model=cap_cmim w=5.16e-6 l=5.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 930 0 0 {name=l101 sig_type=std_logic lab=boost}
C {lab_pin.sym} 400 990 0 0 {name=l102 sig_type=std_logic lab=far}
T {40 fF across the switch's gate and far} 340 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 680 960 0 0 {name=C3 model=cap_cmim w=4.08e-6 l=4.08e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 680 930 0 0 {name=l103 sig_type=std_logic lab=boost}
C {lab_pin.sym} 680 990 0 0 {name=l104 sig_type=std_logic lab=vss}
T {25 fF load, so the gate follows far by about 0.6} 620 1010 0 0 0.2 0.2 {}
T {and stays under 1.55 v at 1.32 v} 620 1035 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 960 0 0 {name=MP8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 930 0 1 {name=l105 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 960 0 0 {name=l106 sig_type=std_logic lab=charge_n}
C {lab_pin.sym} 980 990 0 1 {name=l107 sig_type=std_logic lab=boost}
C {lab_pin.sym} 980 960 0 1 {name=l108 sig_type=std_logic lab=well}
T {charges the capacitor to vdd in RESET, strong enough to hold boost near vdd while MN3 pulls far down} 900 1010 0 0 0.2 0.2 {}
T {its well follows the higher of vdd and boost} 900 1035 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 960 0 0 {name=MN8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 930 0 1 {name=l109 sig_type=std_logic lab=boost}
C {lab_pin.sym} 1220 960 0 0 {name=l110 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1260 990 0 1 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 960 0 1 {name=l112 sig_type=std_logic lab=vss}
T {gate to vss in HOLD and DONE} 1180 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1200 0 0 {name=MP9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1170 0 1 {name=l113 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 1200 0 0 {name=l114 sig_type=std_logic lab=boost}
C {lab_pin.sym} 420 1230 0 1 {name=l115 sig_type=std_logic lab=well}
C {lab_pin.sym} 420 1200 0 1 {name=l116 sig_type=std_logic lab=well}
T {well to vdd while boost is low} 340 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 1200 0 0 {name=MP10 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 1170 0 1 {name=l117 sig_type=std_logic lab=boost}
C {lab_pin.sym} 660 1200 0 0 {name=l118 sig_type=std_logic lab=far}
C {lab_pin.sym} 700 1230 0 1 {name=l119 sig_type=std_logic lab=well}
C {lab_pin.sym} 700 1200 0 1 {name=l120 sig_type=std_logic lab=well}
T {well to boost while far is low} 620 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1200 0 0 {name=MP11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1170 0 1 {name=l121 sig_type=std_logic lab=well}
C {lab_pin.sym} 940 1200 0 0 {name=l122 sig_type=std_logic lab=int_rst}
C {lab_pin.sym} 980 1230 0 1 {name=l123 sig_type=std_logic lab=charge_n}
C {lab_pin.sym} 980 1200 0 1 {name=l124 sig_type=std_logic lab=well}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 1200 0 0 {name=MN9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 1170 0 1 {name=l125 sig_type=std_logic lab=charge_n}
C {lab_pin.sym} 1220 1200 0 0 {name=l126 sig_type=std_logic lab=int_rst}
C {lab_pin.sym} 1260 1230 0 1 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 1200 0 1 {name=l128 sig_type=std_logic lab=vss}
T {inverter on the well rail, so the off precharge gate sits at boost} 900 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1520 960 0 0 {name=C4 model=cap_cmim w=7.3e-6 l=7.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1520 930 0 0 {name=l190 sig_type=std_logic lab=far}
C {lab_pin.sym} 1520 990 0 0 {name=l191 sig_type=std_logic lab=vss}
T {80 fF keeps far within 0.3 v of vss when boost falls after MN4 has opened} 1460 1010 0 0 0.2 0.2 {}
