v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 50 0 0 {name=p2 lab=inn}
C {opin.sym} -400 100 0 0 {name=p3 lab=out}
C {ipin.sym} -400 150 0 0 {name=p4 lab=en}
C {ipin.sym} -400 200 0 0 {name=p5 lab=enb}
C {iopin.sym} -400 250 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 300 0 0 {name=p7 lab=vss}
T {bias} -100 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=M8 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -300 0 0 {name=l9 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 20 -270 0 1 {name=l10 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 20 -300 0 1 {name=l11 sig_type=std_logic lab=vdd}
T {bias unit near 0.9 ua at tt} 60 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -120 0 0 {name=M9 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -150 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -120 0 0 {name=l13 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 -90 0 1 {name=l14 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 20 -120 0 1 {name=l15 sig_type=std_logic lab=vdd}
T {parks the bias line at vdd when off} 60 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 60 0 0 {name=R1 w=0.5e-6 l=1600e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 30 0 0 {name=l16 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 0 90 0 0 {name=l17 sig_type=std_logic lab=bias_sink}
T {about 4.5 ua for the whole opamp} 90 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=M10 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=l18 sig_type=std_logic lab=bias_sink}
C {lab_pin.sym} -20 240 0 0 {name=l19 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 270 0 1 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 240 0 1 {name=l21 sig_type=std_logic lab=vss}
T {input stage} 500 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -300 0 0 {name=M5 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -330 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 -300 0 0 {name=l23 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 620 -270 0 1 {name=l24 sig_type=std_logic lab=tail}
C {lab_pin.sym} 620 -300 0 1 {name=l25 sig_type=std_logic lab=vdd}
T {tail is two bias units} 660 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -120 0 0 {name=M6 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -150 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 -120 0 0 {name=l27 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 620 -90 0 1 {name=l28 sig_type=std_logic lab=tail}
C {lab_pin.sym} 620 -120 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 60 0 0 {name=M1 l=4u w=64u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 1 {name=l30 sig_type=std_logic lab=tail}
C {lab_pin.sym} 580 60 0 0 {name=l31 sig_type=std_logic lab=inn}
C {lab_pin.sym} 620 90 0 1 {name=l32 sig_type=std_logic lab=load_gate}
C {lab_pin.sym} 620 60 0 1 {name=l33 sig_type=std_logic lab=vdd}
T {wide pair works in weak inversion} 660 50 0 0 0.2 0.2 {}
T {256 um2 a side holds its share of the offset near 0.2 mV} 660 75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 60 0 0 {name=M2 l=4u w=64u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 30 0 1 {name=l34 sig_type=std_logic lab=tail}
C {lab_pin.sym} 980 60 0 0 {name=l35 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1020 90 0 1 {name=l36 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 1020 60 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 240 0 0 {name=M3 l=30u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 210 0 1 {name=l38 sig_type=std_logic lab=load_gate}
C {lab_pin.sym} 580 240 0 0 {name=l39 sig_type=std_logic lab=load_gate}
C {lab_pin.sym} 620 270 0 1 {name=l40 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 240 0 1 {name=l41 sig_type=std_logic lab=vss}
T {long loads in strong inversion, because their share of the offset falls with length} 660 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 240 0 0 {name=M4 l=30u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 210 0 1 {name=l42 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 980 240 0 0 {name=l43 sig_type=std_logic lab=load_gate}
C {lab_pin.sym} 1020 270 0 1 {name=l44 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 240 0 1 {name=l45 sig_type=std_logic lab=vss}
T {output stage} 1500 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -300 0 0 {name=M11 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -330 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 -300 0 0 {name=l47 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1620 -270 0 1 {name=l48 sig_type=std_logic lab=out}
C {lab_pin.sym} 1620 -300 0 1 {name=l49 sig_type=std_logic lab=vdd}
T {two bias units} 1660 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -120 0 0 {name=M12 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -150 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 -120 0 0 {name=l51 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1620 -90 0 1 {name=l52 sig_type=std_logic lab=out}
C {lab_pin.sym} 1620 -120 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 60 0 0 {name=M13 l=6u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 30 0 1 {name=l54 sig_type=std_logic lab=out}
C {lab_pin.sym} 1580 60 0 0 {name=l55 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 1620 90 0 1 {name=l56 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 60 0 1 {name=l57 sig_type=std_logic lab=vss}
T {shorter than the loads to keep the output pole high} 1660 50 0 0 0.2 0.2 {}
T {w/l is set so that stage1 rests at the loads' gate voltage} 1660 75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 240 0 0 {name=M14 l=6u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 210 0 1 {name=l58 sig_type=std_logic lab=out}
C {lab_pin.sym} 1580 240 0 0 {name=l59 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 1620 270 0 1 {name=l60 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 240 0 1 {name=l61 sig_type=std_logic lab=vss}
T {compensation} 2100 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2200 -300 0 0 {name=R2 w=0.5e-6 l=420e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 -330 0 0 {name=l62 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 2200 -270 0 0 {name=l63 sig_type=std_logic lab=miller}
T {nulling resistor near 215 kohm, above 1/gm of the output stage} 2290 -310 0 0 0.2 0.2 {}
T {so its zero adds phase lead near the crossover} 2290 -285 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2200 -120 0 0 {name=C1 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2200 -150 0 0 {name=l64 sig_type=std_logic lab=miller}
C {lab_pin.sym} 2200 -90 0 0 {name=l65 sig_type=std_logic lab=out}
T {600 ff miller cap} 2290 -130 0 0 0.2 0.2 {}
T {power down} 2100 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 120 0 0 {name=M15 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 90 0 1 {name=l66 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 2180 120 0 0 {name=l67 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2220 150 0 1 {name=l68 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 120 0 1 {name=l69 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 300 0 0 {name=M16 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 270 0 1 {name=l70 sig_type=std_logic lab=out}
C {lab_pin.sym} 2180 300 0 0 {name=l71 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2220 330 0 1 {name=l72 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 300 0 1 {name=l73 sig_type=std_logic lab=vss}
T {holds the output low when off} 2260 290 0 0 0.2 0.2 {}
