v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -400 0 0 {name=p1 lab=rfinp}
C {ipin.sym} -300 -360 0 0 {name=p2 lab=rfinn}
C {ipin.sym} -300 -320 0 0 {name=p3 lab=vbias}
C {iopin.sym} -300 -280 0 0 {name=p4 lab=drainp}
C {iopin.sym} -300 -240 0 0 {name=p5 lab=drainn}
C {iopin.sym} -300 -200 0 0 {name=p6 lab=tapp}
C {iopin.sym} -300 -160 0 0 {name=p7 lab=tapn}
C {ipin.sym} -300 -120 0 0 {name=p10 lab=tx_en}
C {iopin.sym} -300 -80 0 0 {name=p8 lab=vdd}
C {iopin.sym} -300 -40 0 0 {name=p9 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 -300 0 0 {name=Cinp model=cap_cmim w=25.77e-6 l=25.77e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -330 0 0 {name=l1 sig_type=std_logic lab=rfinp}
C {lab_pin.sym} 0 -270 0 0 {name=l2 sig_type=std_logic lab=inp}
C {pa_driver.sym} 150 -300 0 0 {name=xdrvp}
C {lab_pin.sym} 110 -300 0 0 {name=l3 sig_type=std_logic lab=inp}
C {lab_pin.sym} 110 -340 0 0 {name=l4 sig_type=std_logic lab=inp}
C {lab_pin.sym} 210 -300 0 1 {name=l5 sig_type=std_logic lab=drvp}
C {lab_pin.sym} 150 -340 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 150 -260 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 110 -260 0 0 {name=l47 sig_type=std_logic lab=tx_en}
C {sg13g2_pr/cap_cmim.sym} 300 -300 0 0 {name=Ccp model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -330 0 0 {name=l8 sig_type=std_logic lab=gatep}
C {lab_pin.sym} 300 -270 0 0 {name=l9 sig_type=std_logic lab=drvp}
C {sg13g2_pr/rppd.sym} 400 -300 0 0 {name=Rbp w=0.5e-6 l=174e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -330 0 0 {name=l10 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 400 -270 0 0 {name=l11 sig_type=std_logic lab=gatep}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -100 0 0 {name=Mp1 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -130 0 1 {name=l12 sig_type=std_logic lab=midp}
C {lab_pin.sym} 480 -100 0 0 {name=l13 sig_type=std_logic lab=gatep}
C {lab_pin.sym} 520 -70 0 1 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 -100 0 1 {name=l15 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -250 0 0 {name=Mp2 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -280 0 1 {name=l16 sig_type=std_logic lab=drainp}
C {lab_pin.sym} 480 -250 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 -220 0 1 {name=l18 sig_type=std_logic lab=midp}
C {lab_pin.sym} 520 -250 0 1 {name=l19 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 650 -300 0 0 {name=C1p model=cap_cmim w=9.1e-6 l=9.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 650 -330 0 0 {name=l20 sig_type=std_logic lab=drainp}
C {lab_pin.sym} 650 -270 0 0 {name=l21 sig_type=std_logic lab=tapp}
C {sg13g2_pr/cap_cmim.sym} 750 -300 0 0 {name=C2p model=cap_cmim w=3.1e-6 l=3.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 750 -330 0 0 {name=l22 sig_type=std_logic lab=tapp}
C {lab_pin.sym} 750 -270 0 0 {name=l23 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1000 -300 0 0 {name=Cinn model=cap_cmim w=25.77e-6 l=25.77e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -330 0 0 {name=l24 sig_type=std_logic lab=rfinn}
C {lab_pin.sym} 1000 -270 0 0 {name=l25 sig_type=std_logic lab=inn}
C {pa_driver.sym} 1150 -300 0 0 {name=xdrvn}
C {lab_pin.sym} 1110 -300 0 0 {name=l26 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1110 -340 0 0 {name=l27 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1210 -300 0 1 {name=l28 sig_type=std_logic lab=drvn}
C {lab_pin.sym} 1150 -340 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1150 -260 0 1 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1110 -260 0 0 {name=l48 sig_type=std_logic lab=tx_en}
C {sg13g2_pr/cap_cmim.sym} 1300 -300 0 0 {name=Ccn model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 -330 0 0 {name=l31 sig_type=std_logic lab=gaten}
C {lab_pin.sym} 1300 -270 0 0 {name=l32 sig_type=std_logic lab=drvn}
C {sg13g2_pr/rppd.sym} 1400 -300 0 0 {name=Rbn w=0.5e-6 l=174e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -330 0 0 {name=l33 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 1400 -270 0 0 {name=l34 sig_type=std_logic lab=gaten}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -100 0 0 {name=Mn1 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -130 0 1 {name=l35 sig_type=std_logic lab=midn}
C {lab_pin.sym} 1480 -100 0 0 {name=l36 sig_type=std_logic lab=gaten}
C {lab_pin.sym} 1520 -70 0 1 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 -100 0 1 {name=l38 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -250 0 0 {name=Mn2 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -280 0 1 {name=l39 sig_type=std_logic lab=drainn}
C {lab_pin.sym} 1480 -250 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 -220 0 1 {name=l41 sig_type=std_logic lab=midn}
C {lab_pin.sym} 1520 -250 0 1 {name=l42 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1650 -300 0 0 {name=C1n model=cap_cmim w=9.1e-6 l=9.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1650 -330 0 0 {name=l43 sig_type=std_logic lab=drainn}
C {lab_pin.sym} 1650 -270 0 0 {name=l44 sig_type=std_logic lab=tapn}
C {sg13g2_pr/cap_cmim.sym} 1750 -300 0 0 {name=C2n model=cap_cmim w=3.1e-6 l=3.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1750 -330 0 0 {name=l45 sig_type=std_logic lab=tapn}
C {lab_pin.sym} 1750 -270 0 0 {name=l46 sig_type=std_logic lab=vss}
T {cc about twenty times the pair gate, so the capacitor corner hardly moves the gate swing; top plate on the gate, so the bottom plate's capacitance to the substrate loads the driver output instead} 280 -420 0 0 0.2 0.2 {}
T {90k: through cc it loads the driver output, and a lower value ties the gate swing to the rppd corner} 380 -220 0 0 0.2 0.2 {}
T {2 um pair reaches -12 dBm near 0.3 V of bias with the full driver swing} 560 -80 0 0 0.2 0.2 {}
T {cascode splits the drain peak, gate at vdd} 560 -230 0 0 0.2 0.2 {}
T {tapped capacitors, tuned with pa_network; C2 stays small because tap capacitance raises the match's loaded Q} 630 -380 0 0 0.2 0.2 {}
T {each driver makes its own complement of tx_en. with tx_en low both drivers draw no static current and park their output at vss, and the gates follow vbias through Rb} 60 -480 0 0 0.2 0.2 {}
