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
T {en low forces n1 high, so the ring parks with out high} 0 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 sig_type=std_logic lab=vddpa}
C {lab_pin.sym} 420 30 0 1 {name=l6 sig_type=std_logic lab=n1}
C {lab_pin.sym} 420 0 0 1 {name=l7 sig_type=std_logic lab=vddpa}
C {lab_pin.sym} 380 0 0 0 {name=l8 sig_type=std_logic lab=en}
T {small stages so the cmim loads set the delay} 340 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 0 0 0 {name=MP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 -30 0 1 {name=l9 sig_type=std_logic lab=vddpa}
C {lab_pin.sym} 700 30 0 1 {name=l10 sig_type=std_logic lab=n1}
C {lab_pin.sym} 700 0 0 1 {name=l11 sig_type=std_logic lab=vddpa}
C {lab_pin.sym} 660 0 0 0 {name=l12 sig_type=std_logic lab=n3}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=MN1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l13 sig_type=std_logic lab=n1}
C {lab_pin.sym} 980 30 0 1 {name=l14 sig_type=std_logic lab=mid}
C {lab_pin.sym} 980 0 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 0 0 0 {name=l16 sig_type=std_logic lab=en}
T {series pair at twice the inverter width} 900 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 0 0 0 {name=MN2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 -30 0 1 {name=l17 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1260 30 0 1 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 0 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l20 sig_type=std_logic lab=n3}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 0 0 0 {name=MP3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 -30 0 1 {name=l21 sig_type=std_logic lab=vddpa}
C {lab_pin.sym} 1540 30 0 1 {name=l22 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1540 0 0 1 {name=l23 sig_type=std_logic lab=vddpa}
C {lab_pin.sym} 1500 0 0 0 {name=l24 sig_type=std_logic lab=n1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MN3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l25 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1820 30 0 1 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 0 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 0 0 0 {name=l28 sig_type=std_logic lab=n1}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 260 0 0 {name=MP4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 230 0 1 {name=l29 sig_type=std_logic lab=vddpa}
C {lab_pin.sym} 420 290 0 1 {name=l30 sig_type=std_logic lab=n3}
C {lab_pin.sym} 420 260 0 1 {name=l31 sig_type=std_logic lab=vddpa}
C {lab_pin.sym} 380 260 0 0 {name=l32 sig_type=std_logic lab=n2}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 260 0 0 {name=MN4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 230 0 1 {name=l33 sig_type=std_logic lab=n3}
C {lab_pin.sym} 700 290 0 1 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 260 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 260 0 0 {name=l36 sig_type=std_logic lab=n2}
C {sg13g2_pr/cap_cmim.sym} 400 520 0 0 {name=C1 model=cap_cmim w=22e-6 l=22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 490 0 0 {name=l37 sig_type=std_logic lab=n1}
C {lab_pin.sym} 400 550 0 0 {name=l38 sig_type=std_logic lab=vss}
T {22 um square, about 0.73 pF each} 340 570 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 680 520 0 0 {name=C2 model=cap_cmim w=22e-6 l=22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 680 490 0 0 {name=l39 sig_type=std_logic lab=n2}
C {lab_pin.sym} 680 550 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 960 520 0 0 {name=C3 model=cap_cmim w=22e-6 l=22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 490 0 0 {name=l41 sig_type=std_logic lab=n3}
C {lab_pin.sym} 960 550 0 0 {name=l42 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 780 0 0 {name=MP5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 750 0 1 {name=l43 sig_type=std_logic lab=vddpa}
C {lab_pin.sym} 420 810 0 1 {name=l44 sig_type=std_logic lab=nb}
C {lab_pin.sym} 420 780 0 1 {name=l45 sig_type=std_logic lab=vddpa}
C {lab_pin.sym} 380 780 0 0 {name=l46 sig_type=std_logic lab=n3}
T {light first buffer on n3} 340 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 780 0 0 {name=MN5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 750 0 1 {name=l47 sig_type=std_logic lab=nb}
C {lab_pin.sym} 700 810 0 1 {name=l48 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 780 0 1 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 780 0 0 {name=l50 sig_type=std_logic lab=n3}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 780 0 0 {name=MP6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 750 0 1 {name=l51 sig_type=std_logic lab=vddpa}
C {lab_pin.sym} 980 810 0 1 {name=l52 sig_type=std_logic lab=out}
C {lab_pin.sym} 980 780 0 1 {name=l53 sig_type=std_logic lab=vddpa}
C {lab_pin.sym} 940 780 0 0 {name=l54 sig_type=std_logic lab=nb}
T {drives noc_gen clk and one buffer} 900 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 780 0 0 {name=MN6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 750 0 1 {name=l55 sig_type=std_logic lab=out}
C {lab_pin.sym} 1260 810 0 1 {name=l56 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 780 0 1 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 780 0 0 {name=l58 sig_type=std_logic lab=nb}
