v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=vbg}
C {ipin.sym} -400 50 0 0 {name=p2 lab=vi_en}
C {opin.sym} -400 100 0 0 {name=p3 lab=iout}
C {opin.sym} -400 150 0 0 {name=p4 lab=amp}
C {ipin.sym} -400 200 0 0 {name=p5 lab=gate}
C {iopin.sym} -400 250 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 300 0 0 {name=p7 lab=vss}
C {iopin.sym} -400 350 0 0 {name=p8 lab=vddpa}
T {enable} -100 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -300 0 0 {name=l9 sig_type=std_logic lab=vi_en}
C {lab_pin.sym} 20 -270 0 1 {name=l10 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 -300 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -120 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -150 0 1 {name=l12 sig_type=std_logic lab=enb}
C {lab_pin.sym} -20 -120 0 0 {name=l13 sig_type=std_logic lab=vi_en}
C {lab_pin.sym} 20 -90 0 1 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -120 0 1 {name=l15 sig_type=std_logic lab=vss}
T {reference summing} -100 0 0 0 0.2 0.2 {}
T {regulation loop} 500 -460 0 0 0.2 0.2 {}
T {amp and gate are joined one level up so the loop can be probed} 500 -420 0 0 0.2 0.2 {}
C {opamp.sym} 600 -200 0 0 {name=x1}
C {lab_pin.sym} 520 -240 0 0 {name=l22 sig_type=std_logic lab=vref}
C {lab_pin.sym} 520 -220 0 0 {name=l23 sig_type=std_logic lab=feedback}
C {lab_pin.sym} 520 -180 0 0 {name=l24 sig_type=std_logic lab=vi_en}
C {lab_pin.sym} 520 -160 0 0 {name=l25 sig_type=std_logic lab=enb}
C {lab_pin.sym} 680 -200 0 1 {name=l26 sig_type=std_logic lab=amp}
C {lab_pin.sym} 600 -280 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 -120 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=M3 l=1u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=l29 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 580 100 0 0 {name=l30 sig_type=std_logic lab=gate}
C {lab_pin.sym} 620 130 0 1 {name=l31 sig_type=std_logic lab=feedback}
C {lab_pin.sym} 620 100 0 1 {name=l32 sig_type=std_logic lab=vss}
T {wide so the gate stays low at ss} 660 90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 620 300 0 0 {name=R4 w=2e-6 l=552.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 270 0 0 {name=l33 sig_type=std_logic lab=feedback}
C {lab_pin.sym} 620 330 0 0 {name=l34 sig_type=std_logic lab=tap}
T {rv near 72 kohm in series with the tap's 31.5 kohm sets the level} 710 290 0 0 0.2 0.2 {}
T {carries 1.55 ua at 1.2 v, so iout is 6.2 ua} 710 315 0 0 0.2 0.2 {}
T {output mirror} 1100 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -300 0 0 {name=M4 l=6u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -330 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 -300 0 0 {name=l36 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1220 -270 0 1 {name=l37 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1220 -300 0 1 {name=l38 sig_type=std_logic lab=vdd}
T {diode, four output units and one replica unit} 1260 -310 0 0 0.2 0.2 {}
T {6 um squares give about 0.3 % a unit, larger gates slow the start-up} 1260 -285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -120 0 0 {name=M5 l=6u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -150 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 -120 0 0 {name=l40 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1220 -90 0 1 {name=l41 sig_type=std_logic lab=iout}
C {lab_pin.sym} 1220 -120 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 60 0 0 {name=M6 l=6u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 60 0 0 {name=l44 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1220 90 0 1 {name=l45 sig_type=std_logic lab=iout}
C {lab_pin.sym} 1220 60 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 240 0 0 {name=M7 l=6u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 210 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 240 0 0 {name=l48 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1220 270 0 1 {name=l49 sig_type=std_logic lab=iout}
C {lab_pin.sym} 1220 240 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 420 0 0 {name=M8 l=6u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 390 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 420 0 0 {name=l52 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1220 450 0 1 {name=l53 sig_type=std_logic lab=iout}
C {lab_pin.sym} 1220 420 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -300 0 0 {name=M9 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -330 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 -300 0 0 {name=l56 sig_type=std_logic lab=vi_en}
C {lab_pin.sym} 1620 -270 0 1 {name=l57 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1620 -300 0 1 {name=l58 sig_type=std_logic lab=vdd}
T {turns iout firmly off} 1660 -310 0 0 0.2 0.2 {}
T {supply divider} 2000 -460 0 0 0.2 0.2 {}
T {rv returns to a tap of vddpa less an nmos gate voltage, so iref falls with the supply and rises for a slow nmos} 2000 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -300 0 0 {name=M10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -330 0 1 {name=l59 sig_type=std_logic lab=vddpa}
C {lab_pin.sym} 2080 -300 0 0 {name=l60 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2120 -270 0 1 {name=l61 sig_type=std_logic lab=switched}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 -300 0 0 {name=M11 l=8u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 -330 0 1 {name=l80 sig_type=std_logic lab=switched}
C {lab_pin.sym} 2480 -300 0 0 {name=l81 sig_type=std_logic lab=switched}
C {lab_pin.sym} 2520 -270 0 1 {name=l82 sig_type=std_logic lab=tap_top}
C {lab_pin.sym} 2520 -300 0 1 {name=l83 sig_type=std_logic lab=vss}
T {diode above its zero-temperature-coefficient current, about 3 ua at tt, so its rising gate voltage offsets the replica's fall} 2560 -310 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 -300 0 1 {name=l62 sig_type=std_logic lab=vddpa}
T {on-resistance under 1 % of ra} 2160 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2120 -120 0 0 {name=R5 w=0.5e-6 l=192.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2120 -150 0 0 {name=l63 sig_type=std_logic lab=tap_top}
C {lab_pin.sym} 2120 -90 0 0 {name=l64 sig_type=std_logic lab=tap}
T {ra near 100 kohm} 2210 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2120 60 0 0 {name=R6 w=2e-6 l=353.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2120 30 0 0 {name=l65 sig_type=std_logic lab=tap}
C {lab_pin.sym} 2120 90 0 0 {name=l66 sig_type=std_logic lab=vss}
T {rb near 46 kohm, wide because the tap follows its mismatch} 2210 50 0 0 0.2 0.2 {}
T {rb / (ra + rb) is the supply share k = 0.315, and the divider draws 3.4 ua at 1.2 v} 2000 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 100 0 0 {name=R1 w=1e-6 l=792.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 70 0 0 {name=l201 sig_type=std_logic lab=vbg}
C {lab_pin.sym} 0 130 0 0 {name=l202 sig_type=std_logic lab=vref}
T {vbg share 1/3, about 206 kohm} 90 90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 220 0 0 {name=R2 w=1e-6 l=1026.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 190 0 0 {name=l203 sig_type=std_logic lab=replica}
C {lab_pin.sym} 0 250 0 0 {name=l204 sig_type=std_logic lab=vref}
T {replica share b = 0.2575, about 267 kohm} 90 210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 340 0 0 {name=R3 w=1e-6 l=645.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 310 0 0 {name=l205 sig_type=std_logic lab=vref}
C {lab_pin.sym} 0 370 0 0 {name=l206 sig_type=std_logic lab=ground}
T {vss share 0.409, about 168 kohm} 90 330 0 0 0.2 0.2 {}
T {all 1 um wide, since an error in vref counts twice in iref} 90 355 0 0 0.2 0.2 {}
T {vref = vbg / 3 + b vgs,r, 68.7 kohm into the opamp's gate} -100 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 560 0 0 {name=M16 l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 530 0 1 {name=l207 sig_type=std_logic lab=ground}
C {lab_pin.sym} -20 560 0 0 {name=l208 sig_type=std_logic lab=vi_en}
C {lab_pin.sym} 20 590 0 1 {name=l209 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 560 0 1 {name=l210 sig_type=std_logic lab=vss}
T {cuts the divider and the replica, so vbg sees no load in standby} 60 550 0 0 0.2 0.2 {}
T {about 1 mV at 8 ua, and it lifts vref by less than 1 mV} 60 575 0 0 0.2 0.2 {}
T {replica} 500 1200 0 0 0.2 0.2 {}
T {four diodes at the pair's length see the pair's corner, as separate instances for their mismatch} 500 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1400 0 0 {name=M17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1370 0 1 {name=l211 sig_type=std_logic lab=replica}
C {lab_pin.sym} 580 1400 0 0 {name=l212 sig_type=std_logic lab=replica}
C {lab_pin.sym} 620 1430 0 1 {name=l213 sig_type=std_logic lab=ground}
C {lab_pin.sym} 620 1400 0 1 {name=l214 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 1400 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 1370 0 1 {name=l215 sig_type=std_logic lab=replica}
C {lab_pin.sym} 860 1400 0 0 {name=l216 sig_type=std_logic lab=replica}
C {lab_pin.sym} 900 1430 0 1 {name=l217 sig_type=std_logic lab=ground}
C {lab_pin.sym} 900 1400 0 1 {name=l218 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 1400 0 0 {name=M19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1370 0 1 {name=l219 sig_type=std_logic lab=replica}
C {lab_pin.sym} 1140 1400 0 0 {name=l220 sig_type=std_logic lab=replica}
C {lab_pin.sym} 1180 1430 0 1 {name=l221 sig_type=std_logic lab=ground}
C {lab_pin.sym} 1180 1400 0 1 {name=l222 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1400 0 0 {name=M20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 1370 0 1 {name=l223 sig_type=std_logic lab=replica}
C {lab_pin.sym} 1420 1400 0 0 {name=l224 sig_type=std_logic lab=replica}
C {lab_pin.sym} 1460 1430 0 1 {name=l225 sig_type=std_logic lab=ground}
C {lab_pin.sym} 1460 1400 0 1 {name=l226 sig_type=std_logic lab=vss}
T {about 0.37 ua/um, sigma(vgs,r) near 4.5 mV for the four} 500 1460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=M12 l=6u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l227 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 600 0 0 {name=l228 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1220 630 0 1 {name=l229 sig_type=std_logic lab=replica}
C {lab_pin.sym} 1220 600 0 1 {name=l230 sig_type=std_logic lab=vdd}
T {one more unit feeds the replica, since each unit on the gate slows the start-up} 1260 610 0 0 0.2 0.2 {}
