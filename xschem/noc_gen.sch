v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=clk}
C {ipin.sym} 0 50 0 0 {name=p2 lab=charge_en}
C {opin.sym} 0 100 0 0 {name=p3 lab=phi1}
C {opin.sym} 0 150 0 0 {name=p4 lab=phi1b}
C {opin.sym} 0 200 0 0 {name=p5 lab=phi2}
C {opin.sym} 0 250 0 0 {name=p6 lab=phi2b}
C {iopin.sym} 0 300 0 0 {name=p7 lab=vdd}
C {iopin.sym} 0 350 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 30 0 1 {name=l10 sig_type=std_logic lab=request_n}
C {lab_pin.sym} 420 0 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l12 sig_type=std_logic lab=clk}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 0 0 0 {name=MP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 -30 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 30 0 1 {name=l14 sig_type=std_logic lab=request_n}
C {lab_pin.sym} 700 0 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 0 0 0 {name=l16 sig_type=std_logic lab=charge_en}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=MN1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l17 sig_type=std_logic lab=request_n}
C {lab_pin.sym} 980 30 0 1 {name=l18 sig_type=std_logic lab=stack}
C {lab_pin.sym} 980 0 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 0 0 0 {name=l20 sig_type=std_logic lab=clk}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 0 0 0 {name=MN2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 -30 0 1 {name=l21 sig_type=std_logic lab=stack}
C {lab_pin.sym} 1260 30 0 1 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 0 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l24 sig_type=std_logic lab=charge_en}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 0 0 0 {name=MP3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 -30 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1540 30 0 1 {name=l26 sig_type=std_logic lab=request}
C {lab_pin.sym} 1540 0 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1500 0 0 0 {name=l28 sig_type=std_logic lab=request_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MN3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l29 sig_type=std_logic lab=request}
C {lab_pin.sym} 1820 30 0 1 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 0 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 0 0 0 {name=l32 sig_type=std_logic lab=request_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 260 0 0 {name=MP10 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 230 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 290 0 1 {name=l34 sig_type=std_logic lab=top1}
C {lab_pin.sym} 420 260 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 260 0 0 {name=l36 sig_type=std_logic lab=request_n}
T {series pull-up of the nor} 340 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 260 0 0 {name=MP11 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 230 0 1 {name=l37 sig_type=std_logic lab=top1}
C {lab_pin.sym} 700 290 0 1 {name=l38 sig_type=std_logic lab=set1}
C {lab_pin.sym} 700 260 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 260 0 0 {name=l40 sig_type=std_logic lab=late2}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 260 0 0 {name=MN10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 230 0 1 {name=l41 sig_type=std_logic lab=set1}
C {lab_pin.sym} 980 290 0 1 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 260 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 260 0 0 {name=l44 sig_type=std_logic lab=request_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 260 0 0 {name=MN11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 230 0 1 {name=l45 sig_type=std_logic lab=set1}
C {lab_pin.sym} 1260 290 0 1 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 260 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 260 0 0 {name=l48 sig_type=std_logic lab=late2}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 520 0 0 {name=MP12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 490 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 550 0 1 {name=l50 sig_type=std_logic lab=phi1b}
C {lab_pin.sym} 420 520 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 520 0 0 {name=l52 sig_type=std_logic lab=set1}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 520 0 0 {name=MN12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 490 0 1 {name=l53 sig_type=std_logic lab=phi1b}
C {lab_pin.sym} 700 550 0 1 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 520 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 520 0 0 {name=l56 sig_type=std_logic lab=set1}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 520 0 0 {name=MP13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 490 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 550 0 1 {name=l58 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 980 520 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 520 0 0 {name=l60 sig_type=std_logic lab=phi1b}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 520 0 0 {name=MN13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 490 0 1 {name=l61 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 1260 550 0 1 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 520 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 520 0 0 {name=l64 sig_type=std_logic lab=phi1b}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 520 0 0 {name=MP14 l=0.7u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 490 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1540 550 0 1 {name=l66 sig_type=std_logic lab=slow1}
C {lab_pin.sym} 1540 520 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1500 520 0 0 {name=l68 sig_type=std_logic lab=phi1}
T {long channel sets the gap} 1460 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 520 0 0 {name=MN14 l=0.7u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 490 0 1 {name=l69 sig_type=std_logic lab=slow1}
C {lab_pin.sym} 1820 550 0 1 {name=l70 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 520 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 520 0 0 {name=l72 sig_type=std_logic lab=phi1}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 780 0 0 {name=MP15 l=0.7u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 750 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 810 0 1 {name=l74 sig_type=std_logic lab=late1}
C {lab_pin.sym} 420 780 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 780 0 0 {name=l76 sig_type=std_logic lab=slow1}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 780 0 0 {name=MN15 l=0.7u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 750 0 1 {name=l77 sig_type=std_logic lab=late1}
C {lab_pin.sym} 700 810 0 1 {name=l78 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 780 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 780 0 0 {name=l80 sig_type=std_logic lab=slow1}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1040 0 0 {name=MP20 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1010 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 1070 0 1 {name=l82 sig_type=std_logic lab=top2}
C {lab_pin.sym} 420 1040 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 1040 0 0 {name=l84 sig_type=std_logic lab=request}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 1040 0 0 {name=MP21 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 1010 0 1 {name=l85 sig_type=std_logic lab=top2}
C {lab_pin.sym} 700 1070 0 1 {name=l86 sig_type=std_logic lab=set2}
C {lab_pin.sym} 700 1040 0 1 {name=l87 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 1040 0 0 {name=l88 sig_type=std_logic lab=late1}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1040 0 0 {name=MN20 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1010 0 1 {name=l89 sig_type=std_logic lab=set2}
C {lab_pin.sym} 980 1070 0 1 {name=l90 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 1040 0 1 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 1040 0 0 {name=l92 sig_type=std_logic lab=request}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 1040 0 0 {name=MN21 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 1010 0 1 {name=l93 sig_type=std_logic lab=set2}
C {lab_pin.sym} 1260 1070 0 1 {name=l94 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 1040 0 1 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 1040 0 0 {name=l96 sig_type=std_logic lab=late1}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1300 0 0 {name=MP22 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1270 0 1 {name=l97 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 1330 0 1 {name=l98 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} 420 1300 0 1 {name=l99 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 1300 0 0 {name=l100 sig_type=std_logic lab=set2}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 1300 0 0 {name=MN22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 1270 0 1 {name=l101 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} 700 1330 0 1 {name=l102 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 1300 0 1 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 1300 0 0 {name=l104 sig_type=std_logic lab=set2}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1300 0 0 {name=MP23 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1270 0 1 {name=l105 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 1330 0 1 {name=l106 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 980 1300 0 1 {name=l107 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 1300 0 0 {name=l108 sig_type=std_logic lab=phi2b}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 1300 0 0 {name=MN23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 1270 0 1 {name=l109 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 1260 1330 0 1 {name=l110 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 1300 0 1 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 1300 0 0 {name=l112 sig_type=std_logic lab=phi2b}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 1300 0 0 {name=MP24 l=0.7u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 1270 0 1 {name=l113 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1540 1330 0 1 {name=l114 sig_type=std_logic lab=slow2}
C {lab_pin.sym} 1540 1300 0 1 {name=l115 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1500 1300 0 0 {name=l116 sig_type=std_logic lab=phi2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1300 0 0 {name=MN24 l=0.7u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1270 0 1 {name=l117 sig_type=std_logic lab=slow2}
C {lab_pin.sym} 1820 1330 0 1 {name=l118 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 1300 0 1 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 1300 0 0 {name=l120 sig_type=std_logic lab=phi2}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1560 0 0 {name=MP25 l=0.7u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1530 0 1 {name=l121 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 1590 0 1 {name=l122 sig_type=std_logic lab=late2}
C {lab_pin.sym} 420 1560 0 1 {name=l123 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 1560 0 0 {name=l124 sig_type=std_logic lab=slow2}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 1560 0 0 {name=MN25 l=0.7u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 1530 0 1 {name=l125 sig_type=std_logic lab=late2}
C {lab_pin.sym} 700 1590 0 1 {name=l126 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 1560 0 1 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 1560 0 0 {name=l128 sig_type=std_logic lab=slow2}
