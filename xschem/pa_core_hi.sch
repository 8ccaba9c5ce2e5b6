v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -440 0 0 {name=p1 lab=rfinp}
C {ipin.sym} -300 -400 0 0 {name=p2 lab=rfinn}
C {ipin.sym} -300 -360 0 0 {name=p3 lab=vbias}
C {iopin.sym} -300 -320 0 0 {name=p4 lab=drainp}
C {iopin.sym} -300 -280 0 0 {name=p5 lab=drainn}
C {iopin.sym} -300 -240 0 0 {name=p6 lab=tapp}
C {iopin.sym} -300 -200 0 0 {name=p7 lab=tapn}
C {ipin.sym} -300 -160 0 0 {name=p8 lab=tx_en}
C {ipin.sym} -300 -120 0 0 {name=p9 lab=range_hi}
C {iopin.sym} -300 -80 0 0 {name=p10 lab=vdd}
C {iopin.sym} -300 -40 0 0 {name=p11 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 -300 0 0 {name=Cinp1 model=cap_cmim w=28.82e-6 l=28.82e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -330 0 0 {name=l1 sig_type=std_logic lab=rfinp}
C {lab_pin.sym} 0 -270 0 0 {name=l2 sig_type=std_logic lab=inp}
C {sg13g2_pr/cap_cmim.sym} 0 -180 0 0 {name=Cinp2 model=cap_cmim w=28.82e-6 l=28.82e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -210 0 0 {name=l3 sig_type=std_logic lab=rfinp}
C {lab_pin.sym} 0 -150 0 0 {name=l4 sig_type=std_logic lab=inp}
C {sg13g2_pr/cap_cmim.sym} 0 -60 0 0 {name=Cinp3 model=cap_cmim w=28.82e-6 l=28.82e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -90 0 0 {name=l5 sig_type=std_logic lab=rfinp}
C {lab_pin.sym} 0 -30 0 0 {name=l6 sig_type=std_logic lab=inp}
C {sg13g2_pr/cap_cmim.sym} 0 60 0 0 {name=Cinp4 model=cap_cmim w=28.82e-6 l=28.82e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 30 0 0 {name=l7 sig_type=std_logic lab=rfinp}
C {lab_pin.sym} 0 90 0 0 {name=l8 sig_type=std_logic lab=inp}
C {sg13g2_pr/cap_cmim.sym} 0 180 0 0 {name=Cinp5 model=cap_cmim w=28.82e-6 l=28.82e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 150 0 0 {name=l9 sig_type=std_logic lab=rfinp}
C {lab_pin.sym} 0 210 0 0 {name=l10 sig_type=std_logic lab=inp}
C {sg13g2_pr/cap_cmim.sym} 0 300 0 0 {name=Cinp6 model=cap_cmim w=28.82e-6 l=28.82e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 270 0 0 {name=l11 sig_type=std_logic lab=rfinp}
C {lab_pin.sym} 0 330 0 0 {name=l12 sig_type=std_logic lab=inp}
C {sg13g2_pr/cap_cmim.sym} 0 420 0 0 {name=Cinp7 model=cap_cmim w=28.82e-6 l=28.82e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 390 0 0 {name=l13 sig_type=std_logic lab=rfinp}
C {lab_pin.sym} 0 450 0 0 {name=l14 sig_type=std_logic lab=inp}
C {sg13g2_pr/cap_cmim.sym} 0 540 0 0 {name=Cinp8 model=cap_cmim w=28.82e-6 l=28.82e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 510 0 0 {name=l15 sig_type=std_logic lab=rfinp}
C {lab_pin.sym} 0 570 0 0 {name=l16 sig_type=std_logic lab=inp}
C {pa_driver.sym} 150 -300 0 0 {name=xdrvp1}
C {lab_pin.sym} 110 -300 0 0 {name=l17 sig_type=std_logic lab=inp}
C {lab_pin.sym} 110 -340 0 0 {name=l18 sig_type=std_logic lab=inp}
C {lab_pin.sym} 210 -300 0 1 {name=l19 sig_type=std_logic lab=drvp}
C {lab_pin.sym} 150 -340 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 150 -260 0 1 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 110 -260 0 0 {name=l22 sig_type=std_logic lab=en}
C {pa_driver.sym} 150 -180 0 0 {name=xdrvp2}
C {lab_pin.sym} 110 -180 0 0 {name=l23 sig_type=std_logic lab=inp}
C {lab_pin.sym} 110 -220 0 0 {name=l24 sig_type=std_logic lab=inp}
C {lab_pin.sym} 210 -180 0 1 {name=l25 sig_type=std_logic lab=drvp}
C {lab_pin.sym} 150 -220 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 150 -140 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 110 -140 0 0 {name=l28 sig_type=std_logic lab=en}
C {pa_driver.sym} 150 -60 0 0 {name=xdrvp3}
C {lab_pin.sym} 110 -60 0 0 {name=l29 sig_type=std_logic lab=inp}
C {lab_pin.sym} 110 -100 0 0 {name=l30 sig_type=std_logic lab=inp}
C {lab_pin.sym} 210 -60 0 1 {name=l31 sig_type=std_logic lab=drvp}
C {lab_pin.sym} 150 -100 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 150 -20 0 1 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 110 -20 0 0 {name=l34 sig_type=std_logic lab=en}
C {pa_driver.sym} 150 60 0 0 {name=xdrvp4}
C {lab_pin.sym} 110 60 0 0 {name=l35 sig_type=std_logic lab=inp}
C {lab_pin.sym} 110 20 0 0 {name=l36 sig_type=std_logic lab=inp}
C {lab_pin.sym} 210 60 0 1 {name=l37 sig_type=std_logic lab=drvp}
C {lab_pin.sym} 150 20 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 150 100 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 110 100 0 0 {name=l40 sig_type=std_logic lab=en}
C {pa_driver.sym} 150 180 0 0 {name=xdrvp5}
C {lab_pin.sym} 110 180 0 0 {name=l41 sig_type=std_logic lab=inp}
C {lab_pin.sym} 110 140 0 0 {name=l42 sig_type=std_logic lab=inp}
C {lab_pin.sym} 210 180 0 1 {name=l43 sig_type=std_logic lab=drvp}
C {lab_pin.sym} 150 140 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 150 220 0 1 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 110 220 0 0 {name=l46 sig_type=std_logic lab=en}
C {pa_driver.sym} 150 300 0 0 {name=xdrvp6}
C {lab_pin.sym} 110 300 0 0 {name=l47 sig_type=std_logic lab=inp}
C {lab_pin.sym} 110 260 0 0 {name=l48 sig_type=std_logic lab=inp}
C {lab_pin.sym} 210 300 0 1 {name=l49 sig_type=std_logic lab=drvp}
C {lab_pin.sym} 150 260 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 150 340 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 110 340 0 0 {name=l52 sig_type=std_logic lab=en}
C {pa_driver.sym} 150 420 0 0 {name=xdrvp7}
C {lab_pin.sym} 110 420 0 0 {name=l53 sig_type=std_logic lab=inp}
C {lab_pin.sym} 110 380 0 0 {name=l54 sig_type=std_logic lab=inp}
C {lab_pin.sym} 210 420 0 1 {name=l55 sig_type=std_logic lab=drvp}
C {lab_pin.sym} 150 380 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 150 460 0 1 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} 110 460 0 0 {name=l58 sig_type=std_logic lab=en}
C {pa_driver.sym} 150 540 0 0 {name=xdrvp8}
C {lab_pin.sym} 110 540 0 0 {name=l59 sig_type=std_logic lab=inp}
C {lab_pin.sym} 110 500 0 0 {name=l60 sig_type=std_logic lab=inp}
C {lab_pin.sym} 210 540 0 1 {name=l61 sig_type=std_logic lab=drvp}
C {lab_pin.sym} 150 500 0 1 {name=l62 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 150 580 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 110 580 0 0 {name=l64 sig_type=std_logic lab=en}
C {pa_driver.sym} 150 660 0 0 {name=xdrvp9}
C {lab_pin.sym} 110 660 0 0 {name=l65 sig_type=std_logic lab=inp}
C {lab_pin.sym} 110 620 0 0 {name=l66 sig_type=std_logic lab=inp}
C {lab_pin.sym} 210 660 0 1 {name=l67 sig_type=std_logic lab=drvp}
C {lab_pin.sym} 150 620 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 150 700 0 1 {name=l69 sig_type=std_logic lab=vss}
C {lab_pin.sym} 110 700 0 0 {name=l70 sig_type=std_logic lab=en}
C {pa_driver.sym} 150 780 0 0 {name=xdrvp10}
C {lab_pin.sym} 110 780 0 0 {name=l71 sig_type=std_logic lab=inp}
C {lab_pin.sym} 110 740 0 0 {name=l72 sig_type=std_logic lab=inp}
C {lab_pin.sym} 210 780 0 1 {name=l73 sig_type=std_logic lab=drvp}
C {lab_pin.sym} 150 740 0 1 {name=l74 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 150 820 0 1 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 110 820 0 0 {name=l76 sig_type=std_logic lab=en}
C {sg13g2_pr/cap_cmim.sym} 300 -300 0 0 {name=Ccp1 model=cap_cmim w=23.06e-6 l=23.06e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -330 0 0 {name=l77 sig_type=std_logic lab=gatep}
C {lab_pin.sym} 300 -270 0 0 {name=l78 sig_type=std_logic lab=drvp}
C {sg13g2_pr/cap_cmim.sym} 300 -180 0 0 {name=Ccp2 model=cap_cmim w=23.06e-6 l=23.06e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -210 0 0 {name=l79 sig_type=std_logic lab=gatep}
C {lab_pin.sym} 300 -150 0 0 {name=l80 sig_type=std_logic lab=drvp}
C {sg13g2_pr/rppd.sym} 400 -300 0 0 {name=Rbp w=0.5e-6 l=23.03e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -330 0 0 {name=l81 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 400 -270 0 0 {name=l82 sig_type=std_logic lab=gatep}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -100 0 0 {name=Mp1 l=0.13u w=16u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -130 0 1 {name=l83 sig_type=std_logic lab=midp}
C {lab_pin.sym} 480 -100 0 0 {name=l84 sig_type=std_logic lab=gatep}
C {lab_pin.sym} 520 -70 0 1 {name=l85 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 -100 0 1 {name=l86 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -250 0 0 {name=Mp2 l=0.13u w=48u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -280 0 1 {name=l87 sig_type=std_logic lab=drainp}
C {lab_pin.sym} 480 -250 0 0 {name=l88 sig_type=std_logic lab=casc}
C {lab_pin.sym} 520 -220 0 1 {name=l89 sig_type=std_logic lab=midp}
C {lab_pin.sym} 520 -250 0 1 {name=l90 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 650 -300 0 0 {name=C1p1 model=cap_cmim w=20.41e-6 l=20.41e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 650 -330 0 0 {name=l91 sig_type=std_logic lab=drainp}
C {lab_pin.sym} 650 -270 0 0 {name=l92 sig_type=std_logic lab=tapp}
C {sg13g2_pr/cap_cmim.sym} 650 -180 0 0 {name=C1p2 model=cap_cmim w=20.41e-6 l=20.41e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 650 -210 0 0 {name=l93 sig_type=std_logic lab=drainp}
C {lab_pin.sym} 650 -150 0 0 {name=l94 sig_type=std_logic lab=tapp}
C {sg13g2_pr/cap_cmim.sym} 750 -300 0 0 {name=C2p1 model=cap_cmim w=9.57e-6 l=9.57e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 750 -330 0 0 {name=l95 sig_type=std_logic lab=tapp}
C {lab_pin.sym} 750 -270 0 0 {name=l96 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 750 -180 0 0 {name=C2p2 model=cap_cmim w=9.57e-6 l=9.57e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 750 -210 0 0 {name=l97 sig_type=std_logic lab=tapp}
C {lab_pin.sym} 750 -150 0 0 {name=l98 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 -300 0 0 {name=Mptap l=0.13u w=75u ng=25 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 870 -330 0 1 {name=l99 sig_type=std_logic lab=tapp}
C {lab_pin.sym} 830 -300 0 0 {name=l100 sig_type=std_logic lab=idle}
C {lab_pin.sym} 870 -270 0 1 {name=l101 sig_type=std_logic lab=vss}
C {lab_pin.sym} 870 -300 0 1 {name=l102 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2400 -300 0 0 {name=Cinn1 model=cap_cmim w=28.82e-6 l=28.82e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2400 -330 0 0 {name=l103 sig_type=std_logic lab=rfinn}
C {lab_pin.sym} 2400 -270 0 0 {name=l104 sig_type=std_logic lab=inn}
C {sg13g2_pr/cap_cmim.sym} 2400 -180 0 0 {name=Cinn2 model=cap_cmim w=28.82e-6 l=28.82e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2400 -210 0 0 {name=l105 sig_type=std_logic lab=rfinn}
C {lab_pin.sym} 2400 -150 0 0 {name=l106 sig_type=std_logic lab=inn}
C {sg13g2_pr/cap_cmim.sym} 2400 -60 0 0 {name=Cinn3 model=cap_cmim w=28.82e-6 l=28.82e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2400 -90 0 0 {name=l107 sig_type=std_logic lab=rfinn}
C {lab_pin.sym} 2400 -30 0 0 {name=l108 sig_type=std_logic lab=inn}
C {sg13g2_pr/cap_cmim.sym} 2400 60 0 0 {name=Cinn4 model=cap_cmim w=28.82e-6 l=28.82e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2400 30 0 0 {name=l109 sig_type=std_logic lab=rfinn}
C {lab_pin.sym} 2400 90 0 0 {name=l110 sig_type=std_logic lab=inn}
C {sg13g2_pr/cap_cmim.sym} 2400 180 0 0 {name=Cinn5 model=cap_cmim w=28.82e-6 l=28.82e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2400 150 0 0 {name=l111 sig_type=std_logic lab=rfinn}
C {lab_pin.sym} 2400 210 0 0 {name=l112 sig_type=std_logic lab=inn}
C {sg13g2_pr/cap_cmim.sym} 2400 300 0 0 {name=Cinn6 model=cap_cmim w=28.82e-6 l=28.82e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2400 270 0 0 {name=l113 sig_type=std_logic lab=rfinn}
C {lab_pin.sym} 2400 330 0 0 {name=l114 sig_type=std_logic lab=inn}
C {sg13g2_pr/cap_cmim.sym} 2400 420 0 0 {name=Cinn7 model=cap_cmim w=28.82e-6 l=28.82e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2400 390 0 0 {name=l115 sig_type=std_logic lab=rfinn}
C {lab_pin.sym} 2400 450 0 0 {name=l116 sig_type=std_logic lab=inn}
C {sg13g2_pr/cap_cmim.sym} 2400 540 0 0 {name=Cinn8 model=cap_cmim w=28.82e-6 l=28.82e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2400 510 0 0 {name=l117 sig_type=std_logic lab=rfinn}
C {lab_pin.sym} 2400 570 0 0 {name=l118 sig_type=std_logic lab=inn}
C {pa_driver.sym} 2550 -300 0 0 {name=xdrvn1}
C {lab_pin.sym} 2510 -300 0 0 {name=l119 sig_type=std_logic lab=inn}
C {lab_pin.sym} 2510 -340 0 0 {name=l120 sig_type=std_logic lab=inn}
C {lab_pin.sym} 2610 -300 0 1 {name=l121 sig_type=std_logic lab=drvn}
C {lab_pin.sym} 2550 -340 0 1 {name=l122 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2550 -260 0 1 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2510 -260 0 0 {name=l124 sig_type=std_logic lab=en}
C {pa_driver.sym} 2550 -180 0 0 {name=xdrvn2}
C {lab_pin.sym} 2510 -180 0 0 {name=l125 sig_type=std_logic lab=inn}
C {lab_pin.sym} 2510 -220 0 0 {name=l126 sig_type=std_logic lab=inn}
C {lab_pin.sym} 2610 -180 0 1 {name=l127 sig_type=std_logic lab=drvn}
C {lab_pin.sym} 2550 -220 0 1 {name=l128 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2550 -140 0 1 {name=l129 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2510 -140 0 0 {name=l130 sig_type=std_logic lab=en}
C {pa_driver.sym} 2550 -60 0 0 {name=xdrvn3}
C {lab_pin.sym} 2510 -60 0 0 {name=l131 sig_type=std_logic lab=inn}
C {lab_pin.sym} 2510 -100 0 0 {name=l132 sig_type=std_logic lab=inn}
C {lab_pin.sym} 2610 -60 0 1 {name=l133 sig_type=std_logic lab=drvn}
C {lab_pin.sym} 2550 -100 0 1 {name=l134 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2550 -20 0 1 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2510 -20 0 0 {name=l136 sig_type=std_logic lab=en}
C {pa_driver.sym} 2550 60 0 0 {name=xdrvn4}
C {lab_pin.sym} 2510 60 0 0 {name=l137 sig_type=std_logic lab=inn}
C {lab_pin.sym} 2510 20 0 0 {name=l138 sig_type=std_logic lab=inn}
C {lab_pin.sym} 2610 60 0 1 {name=l139 sig_type=std_logic lab=drvn}
C {lab_pin.sym} 2550 20 0 1 {name=l140 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2550 100 0 1 {name=l141 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2510 100 0 0 {name=l142 sig_type=std_logic lab=en}
C {pa_driver.sym} 2550 180 0 0 {name=xdrvn5}
C {lab_pin.sym} 2510 180 0 0 {name=l143 sig_type=std_logic lab=inn}
C {lab_pin.sym} 2510 140 0 0 {name=l144 sig_type=std_logic lab=inn}
C {lab_pin.sym} 2610 180 0 1 {name=l145 sig_type=std_logic lab=drvn}
C {lab_pin.sym} 2550 140 0 1 {name=l146 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2550 220 0 1 {name=l147 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2510 220 0 0 {name=l148 sig_type=std_logic lab=en}
C {pa_driver.sym} 2550 300 0 0 {name=xdrvn6}
C {lab_pin.sym} 2510 300 0 0 {name=l149 sig_type=std_logic lab=inn}
C {lab_pin.sym} 2510 260 0 0 {name=l150 sig_type=std_logic lab=inn}
C {lab_pin.sym} 2610 300 0 1 {name=l151 sig_type=std_logic lab=drvn}
C {lab_pin.sym} 2550 260 0 1 {name=l152 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2550 340 0 1 {name=l153 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2510 340 0 0 {name=l154 sig_type=std_logic lab=en}
C {pa_driver.sym} 2550 420 0 0 {name=xdrvn7}
C {lab_pin.sym} 2510 420 0 0 {name=l155 sig_type=std_logic lab=inn}
C {lab_pin.sym} 2510 380 0 0 {name=l156 sig_type=std_logic lab=inn}
C {lab_pin.sym} 2610 420 0 1 {name=l157 sig_type=std_logic lab=drvn}
C {lab_pin.sym} 2550 380 0 1 {name=l158 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2550 460 0 1 {name=l159 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2510 460 0 0 {name=l160 sig_type=std_logic lab=en}
C {pa_driver.sym} 2550 540 0 0 {name=xdrvn8}
C {lab_pin.sym} 2510 540 0 0 {name=l161 sig_type=std_logic lab=inn}
C {lab_pin.sym} 2510 500 0 0 {name=l162 sig_type=std_logic lab=inn}
C {lab_pin.sym} 2610 540 0 1 {name=l163 sig_type=std_logic lab=drvn}
C {lab_pin.sym} 2550 500 0 1 {name=l164 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2550 580 0 1 {name=l165 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2510 580 0 0 {name=l166 sig_type=std_logic lab=en}
C {pa_driver.sym} 2550 660 0 0 {name=xdrvn9}
C {lab_pin.sym} 2510 660 0 0 {name=l167 sig_type=std_logic lab=inn}
C {lab_pin.sym} 2510 620 0 0 {name=l168 sig_type=std_logic lab=inn}
C {lab_pin.sym} 2610 660 0 1 {name=l169 sig_type=std_logic lab=drvn}
C {lab_pin.sym} 2550 620 0 1 {name=l170 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2550 700 0 1 {name=l171 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2510 700 0 0 {name=l172 sig_type=std_logic lab=en}
C {pa_driver.sym} 2550 780 0 0 {name=xdrvn10}
C {lab_pin.sym} 2510 780 0 0 {name=l173 sig_type=std_logic lab=inn}
C {lab_pin.sym} 2510 740 0 0 {name=l174 sig_type=std_logic lab=inn}
C {lab_pin.sym} 2610 780 0 1 {name=l175 sig_type=std_logic lab=drvn}
C {lab_pin.sym} 2550 740 0 1 {name=l176 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2550 820 0 1 {name=l177 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2510 820 0 0 {name=l178 sig_type=std_logic lab=en}
C {sg13g2_pr/cap_cmim.sym} 2700 -300 0 0 {name=Ccn1 model=cap_cmim w=23.06e-6 l=23.06e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2700 -330 0 0 {name=l179 sig_type=std_logic lab=gaten}
C {lab_pin.sym} 2700 -270 0 0 {name=l180 sig_type=std_logic lab=drvn}
C {sg13g2_pr/cap_cmim.sym} 2700 -180 0 0 {name=Ccn2 model=cap_cmim w=23.06e-6 l=23.06e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2700 -210 0 0 {name=l181 sig_type=std_logic lab=gaten}
C {lab_pin.sym} 2700 -150 0 0 {name=l182 sig_type=std_logic lab=drvn}
C {sg13g2_pr/rppd.sym} 2800 -300 0 0 {name=Rbn w=0.5e-6 l=23.03e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 -330 0 0 {name=l183 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 2800 -270 0 0 {name=l184 sig_type=std_logic lab=gaten}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 -100 0 0 {name=Mn1 l=0.13u w=16u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 -130 0 1 {name=l185 sig_type=std_logic lab=midn}
C {lab_pin.sym} 2880 -100 0 0 {name=l186 sig_type=std_logic lab=gaten}
C {lab_pin.sym} 2920 -70 0 1 {name=l187 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2920 -100 0 1 {name=l188 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 -250 0 0 {name=Mn2 l=0.13u w=48u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 -280 0 1 {name=l189 sig_type=std_logic lab=drainn}
C {lab_pin.sym} 2880 -250 0 0 {name=l190 sig_type=std_logic lab=casc}
C {lab_pin.sym} 2920 -220 0 1 {name=l191 sig_type=std_logic lab=midn}
C {lab_pin.sym} 2920 -250 0 1 {name=l192 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3050 -300 0 0 {name=C1n1 model=cap_cmim w=20.41e-6 l=20.41e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3050 -330 0 0 {name=l193 sig_type=std_logic lab=drainn}
C {lab_pin.sym} 3050 -270 0 0 {name=l194 sig_type=std_logic lab=tapn}
C {sg13g2_pr/cap_cmim.sym} 3050 -180 0 0 {name=C1n2 model=cap_cmim w=20.41e-6 l=20.41e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3050 -210 0 0 {name=l195 sig_type=std_logic lab=drainn}
C {lab_pin.sym} 3050 -150 0 0 {name=l196 sig_type=std_logic lab=tapn}
C {sg13g2_pr/cap_cmim.sym} 3150 -300 0 0 {name=C2n1 model=cap_cmim w=9.57e-6 l=9.57e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3150 -330 0 0 {name=l197 sig_type=std_logic lab=tapn}
C {lab_pin.sym} 3150 -270 0 0 {name=l198 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3150 -180 0 0 {name=C2n2 model=cap_cmim w=9.57e-6 l=9.57e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3150 -210 0 0 {name=l199 sig_type=std_logic lab=tapn}
C {lab_pin.sym} 3150 -150 0 0 {name=l200 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3250 -300 0 0 {name=Mntap l=0.13u w=75u ng=25 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3270 -330 0 1 {name=l201 sig_type=std_logic lab=tapn}
C {lab_pin.sym} 3230 -300 0 0 {name=l202 sig_type=std_logic lab=idle}
C {lab_pin.sym} 3270 -270 0 1 {name=l203 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3270 -300 0 1 {name=l204 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=Midle_p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l205 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 600 0 0 {name=l206 sig_type=std_logic lab=range_hi}
C {lab_pin.sym} 20 630 0 1 {name=l207 sig_type=std_logic lab=idle}
C {lab_pin.sym} 20 600 0 1 {name=l208 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 720 0 0 {name=Midle_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 690 0 1 {name=l209 sig_type=std_logic lab=idle}
C {lab_pin.sym} -20 720 0 0 {name=l210 sig_type=std_logic lab=range_hi}
C {lab_pin.sym} 20 750 0 1 {name=l211 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 720 0 1 {name=l212 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 600 0 0 {name=Mnand_pa l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 300 570 0 1 {name=l213 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 260 600 0 0 {name=l214 sig_type=std_logic lab=tx_en}
C {lab_pin.sym} 300 630 0 1 {name=l215 sig_type=std_logic lab=en_n}
C {lab_pin.sym} 300 600 0 1 {name=l216 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 600 0 0 {name=Mnand_pb l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 570 0 1 {name=l217 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 600 0 0 {name=l218 sig_type=std_logic lab=range_hi}
C {lab_pin.sym} 580 630 0 1 {name=l219 sig_type=std_logic lab=en_n}
C {lab_pin.sym} 580 600 0 1 {name=l220 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 720 0 0 {name=Mnand_na l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 300 690 0 1 {name=l221 sig_type=std_logic lab=en_n}
C {lab_pin.sym} 260 720 0 0 {name=l222 sig_type=std_logic lab=tx_en}
C {lab_pin.sym} 300 750 0 1 {name=l223 sig_type=std_logic lab=stack}
C {lab_pin.sym} 300 720 0 1 {name=l224 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 720 0 0 {name=Mnand_nb l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 690 0 1 {name=l225 sig_type=std_logic lab=stack}
C {lab_pin.sym} 540 720 0 0 {name=l226 sig_type=std_logic lab=range_hi}
C {lab_pin.sym} 580 750 0 1 {name=l227 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 720 0 1 {name=l228 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 600 0 0 {name=Men_p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 570 0 1 {name=l229 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 600 0 0 {name=l230 sig_type=std_logic lab=en_n}
C {lab_pin.sym} 860 630 0 1 {name=l231 sig_type=std_logic lab=en}
C {lab_pin.sym} 860 600 0 1 {name=l232 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 720 0 0 {name=Men_n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 690 0 1 {name=l233 sig_type=std_logic lab=en}
C {lab_pin.sym} 820 720 0 0 {name=l234 sig_type=std_logic lab=en_n}
C {lab_pin.sym} 860 750 0 1 {name=l235 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 720 0 1 {name=l236 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 600 0 0 {name=Mcasc_np l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 570 0 1 {name=l237 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1100 600 0 0 {name=l238 sig_type=std_logic lab=en}
C {lab_pin.sym} 1140 630 0 1 {name=l239 sig_type=std_logic lab=casc_n}
C {lab_pin.sym} 1140 600 0 1 {name=l240 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 720 0 0 {name=Mcasc_nn l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 690 0 1 {name=l241 sig_type=std_logic lab=casc_n}
C {lab_pin.sym} 1100 720 0 0 {name=l242 sig_type=std_logic lab=en}
C {lab_pin.sym} 1140 750 0 1 {name=l243 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1140 720 0 1 {name=l244 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 600 0 0 {name=Mcasc_p l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 570 0 1 {name=l245 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 600 0 0 {name=l246 sig_type=std_logic lab=casc_n}
C {lab_pin.sym} 1420 630 0 1 {name=l247 sig_type=std_logic lab=casc}
C {lab_pin.sym} 1420 600 0 1 {name=l248 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 720 0 0 {name=Mcasc_n l=0.35u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 690 0 1 {name=l249 sig_type=std_logic lab=casc}
C {lab_pin.sym} 1380 720 0 0 {name=l250 sig_type=std_logic lab=casc_n}
C {lab_pin.sym} 1420 750 0 1 {name=l251 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 720 0 1 {name=l252 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1680 660 0 0 {name=Ccasc1 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1680 630 0 0 {name=l253 sig_type=std_logic lab=casc}
C {lab_pin.sym} 1680 690 0 0 {name=l254 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1800 660 0 0 {name=Ccasc2 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 630 0 0 {name=l255 sig_type=std_logic lab=casc}
C {lab_pin.sym} 1800 690 0 0 {name=l256 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1920 660 0 0 {name=Ccasc3 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1920 630 0 0 {name=l257 sig_type=std_logic lab=casc}
C {lab_pin.sym} 1920 690 0 0 {name=l258 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2040 660 0 0 {name=Ccasc4 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2040 630 0 0 {name=l259 sig_type=std_logic lab=casc}
C {lab_pin.sym} 2040 690 0 0 {name=l260 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2160 660 0 0 {name=Ccasc5 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2160 630 0 0 {name=l261 sig_type=std_logic lab=casc}
C {lab_pin.sym} 2160 690 0 0 {name=l262 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2280 660 0 0 {name=Ccasc6 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2280 630 0 0 {name=l263 sig_type=std_logic lab=casc}
C {lab_pin.sym} 2280 690 0 0 {name=l264 sig_type=std_logic lab=vss}
T {ten pa_driver cells a side, each loading about what the low range's one driver loads} 60 -520 0 0 0.2 0.2 {}
T {ten times the low range's input capacitor, for ten drivers a side} -60 -600 0 0 0.2 0.2 {}
T {1.6 pF a side, the low range's ratio to the pair gate} 280 -440 0 0 0.2 0.2 {}
T {11.8k, the low range's time constant with cc} 380 -220 0 0 0.2 0.2 {}
T {16 um lands -2 dBm at the low range's needed bias; cascode three times the lower device as in pa_core} 560 -80 0 0 0.2 0.2 {}
T {tapped capacitors, tuned with pa_network_hi; C2 net of the tap switch's 50 fF} 630 -400 0 0 0.2 0.2 {}
T {75 um: the low range's loss in this idle balun and the high range's loss in the off switch come to about 9 % together at ff and at ss} 830 -380 0 0 0.2 0.2 {}
T {en is tx_en and range_hi; idle drives both tap switches} 0 740 0 0 0.2 0.2 {}
T {casc rises through 4 um within a few ns; the 0.3/0.35 pull-down takes tens of ns at ff, so the upper device never sees the ringing tank with its gate low} 1120 760 0 0 0.2 0.2 {}
T {8.1 pF in six units keeps casc within 1 % of vdd at ff} 1400 520 0 0 0.2 0.2 {}
