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
C {sg13g2_pr/cap_cmim.sym} 0 -300 0 0 {name=Cinp model=cap_cmim w=25.77e-6 l=25.77e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -330 0 0 {name=l1 sig_type=std_logic lab=rfinp}
C {lab_pin.sym} 0 -270 0 0 {name=l2 sig_type=std_logic lab=inp}
C {pa_driver.sym} 150 -300 0 0 {name=xdrvp}
C {lab_pin.sym} 110 -300 0 0 {name=l3 sig_type=std_logic lab=inp}
C {lab_pin.sym} 110 -340 0 0 {name=l4 sig_type=std_logic lab=inp}
C {lab_pin.sym} 210 -300 0 1 {name=l5 sig_type=std_logic lab=drvp}
C {lab_pin.sym} 150 -340 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 150 -260 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 110 -260 0 0 {name=l8 sig_type=std_logic lab=en}
C {sg13g2_pr/cap_cmim.sym} 300 -300 0 0 {name=Ccp model=cap_cmim w=11.9e-6 l=11.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -330 0 0 {name=l9 sig_type=std_logic lab=gatep}
C {lab_pin.sym} 300 -270 0 0 {name=l10 sig_type=std_logic lab=drvp}
C {sg13g2_pr/rppd.sym} 400 -300 0 0 {name=Rbp w=0.5e-6 l=174e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -330 0 0 {name=l11 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 400 -270 0 0 {name=l12 sig_type=std_logic lab=gatep}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -100 0 0 {name=Mp1 l=0.13u w=2.1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -130 0 1 {name=l13 sig_type=std_logic lab=midp}
C {lab_pin.sym} 480 -100 0 0 {name=l14 sig_type=std_logic lab=gatep}
C {lab_pin.sym} 520 -70 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 -100 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -250 0 0 {name=Mp2 l=0.13u w=6.3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -280 0 1 {name=l17 sig_type=std_logic lab=drainp}
C {lab_pin.sym} 480 -250 0 0 {name=l18 sig_type=std_logic lab=casc}
C {lab_pin.sym} 520 -220 0 1 {name=l19 sig_type=std_logic lab=midp}
C {lab_pin.sym} 520 -250 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 650 -300 0 0 {name=C1p model=cap_cmim w=9.1e-6 l=9.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 650 -330 0 0 {name=l21 sig_type=std_logic lab=drainp}
C {lab_pin.sym} 650 -270 0 0 {name=l22 sig_type=std_logic lab=tapp}
C {sg13g2_pr/cap_cmim.sym} 750 -300 0 0 {name=C2p model=cap_cmim w=2.06e-6 l=2.06e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 750 -330 0 0 {name=l23 sig_type=std_logic lab=tapp}
C {lab_pin.sym} 750 -270 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 -300 0 0 {name=Mptap l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 870 -330 0 1 {name=l25 sig_type=std_logic lab=tapp}
C {lab_pin.sym} 830 -300 0 0 {name=l26 sig_type=std_logic lab=range_hi}
C {lab_pin.sym} 870 -270 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 870 -300 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2400 -300 0 0 {name=Cinn model=cap_cmim w=25.77e-6 l=25.77e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2400 -330 0 0 {name=l29 sig_type=std_logic lab=rfinn}
C {lab_pin.sym} 2400 -270 0 0 {name=l30 sig_type=std_logic lab=inn}
C {pa_driver.sym} 2550 -300 0 0 {name=xdrvn}
C {lab_pin.sym} 2510 -300 0 0 {name=l31 sig_type=std_logic lab=inn}
C {lab_pin.sym} 2510 -340 0 0 {name=l32 sig_type=std_logic lab=inn}
C {lab_pin.sym} 2610 -300 0 1 {name=l33 sig_type=std_logic lab=drvn}
C {lab_pin.sym} 2550 -340 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2550 -260 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2510 -260 0 0 {name=l36 sig_type=std_logic lab=en}
C {sg13g2_pr/cap_cmim.sym} 2700 -300 0 0 {name=Ccn model=cap_cmim w=11.9e-6 l=11.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2700 -330 0 0 {name=l37 sig_type=std_logic lab=gaten}
C {lab_pin.sym} 2700 -270 0 0 {name=l38 sig_type=std_logic lab=drvn}
C {sg13g2_pr/rppd.sym} 2800 -300 0 0 {name=Rbn w=0.5e-6 l=174e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 -330 0 0 {name=l39 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 2800 -270 0 0 {name=l40 sig_type=std_logic lab=gaten}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 -100 0 0 {name=Mn1 l=0.13u w=2.1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 -130 0 1 {name=l41 sig_type=std_logic lab=midn}
C {lab_pin.sym} 2880 -100 0 0 {name=l42 sig_type=std_logic lab=gaten}
C {lab_pin.sym} 2920 -70 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2920 -100 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 -250 0 0 {name=Mn2 l=0.13u w=6.3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 -280 0 1 {name=l45 sig_type=std_logic lab=drainn}
C {lab_pin.sym} 2880 -250 0 0 {name=l46 sig_type=std_logic lab=casc}
C {lab_pin.sym} 2920 -220 0 1 {name=l47 sig_type=std_logic lab=midn}
C {lab_pin.sym} 2920 -250 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3050 -300 0 0 {name=C1n model=cap_cmim w=9.1e-6 l=9.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3050 -330 0 0 {name=l49 sig_type=std_logic lab=drainn}
C {lab_pin.sym} 3050 -270 0 0 {name=l50 sig_type=std_logic lab=tapn}
C {sg13g2_pr/cap_cmim.sym} 3150 -300 0 0 {name=C2n model=cap_cmim w=2.06e-6 l=2.06e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3150 -330 0 0 {name=l51 sig_type=std_logic lab=tapn}
C {lab_pin.sym} 3150 -270 0 0 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3250 -300 0 0 {name=Mntap l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3270 -330 0 1 {name=l53 sig_type=std_logic lab=tapn}
C {lab_pin.sym} 3230 -300 0 0 {name=l54 sig_type=std_logic lab=range_hi}
C {lab_pin.sym} 3270 -270 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3270 -300 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=Msel_p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 600 0 0 {name=l58 sig_type=std_logic lab=range_hi}
C {lab_pin.sym} 20 630 0 1 {name=l59 sig_type=std_logic lab=select}
C {lab_pin.sym} 20 600 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 720 0 0 {name=Msel_n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 690 0 1 {name=l61 sig_type=std_logic lab=select}
C {lab_pin.sym} -20 720 0 0 {name=l62 sig_type=std_logic lab=range_hi}
C {lab_pin.sym} 20 750 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 720 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 600 0 0 {name=Mnand_pa l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 300 570 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 260 600 0 0 {name=l66 sig_type=std_logic lab=tx_en}
C {lab_pin.sym} 300 630 0 1 {name=l67 sig_type=std_logic lab=en_n}
C {lab_pin.sym} 300 600 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 600 0 0 {name=Mnand_pb l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 570 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 600 0 0 {name=l70 sig_type=std_logic lab=select}
C {lab_pin.sym} 580 630 0 1 {name=l71 sig_type=std_logic lab=en_n}
C {lab_pin.sym} 580 600 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 720 0 0 {name=Mnand_na l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 300 690 0 1 {name=l73 sig_type=std_logic lab=en_n}
C {lab_pin.sym} 260 720 0 0 {name=l74 sig_type=std_logic lab=tx_en}
C {lab_pin.sym} 300 750 0 1 {name=l75 sig_type=std_logic lab=stack}
C {lab_pin.sym} 300 720 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 720 0 0 {name=Mnand_nb l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 690 0 1 {name=l77 sig_type=std_logic lab=stack}
C {lab_pin.sym} 540 720 0 0 {name=l78 sig_type=std_logic lab=select}
C {lab_pin.sym} 580 750 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 720 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 600 0 0 {name=Men_p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 570 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 600 0 0 {name=l82 sig_type=std_logic lab=en_n}
C {lab_pin.sym} 860 630 0 1 {name=l83 sig_type=std_logic lab=en}
C {lab_pin.sym} 860 600 0 1 {name=l84 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 720 0 0 {name=Men_n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 690 0 1 {name=l85 sig_type=std_logic lab=en}
C {lab_pin.sym} 820 720 0 0 {name=l86 sig_type=std_logic lab=en_n}
C {lab_pin.sym} 860 750 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 720 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 600 0 0 {name=Mcasc_np l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 570 0 1 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1100 600 0 0 {name=l90 sig_type=std_logic lab=en}
C {lab_pin.sym} 1140 630 0 1 {name=l91 sig_type=std_logic lab=casc_n}
C {lab_pin.sym} 1140 600 0 1 {name=l92 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 720 0 0 {name=Mcasc_nn l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 690 0 1 {name=l93 sig_type=std_logic lab=casc_n}
C {lab_pin.sym} 1100 720 0 0 {name=l94 sig_type=std_logic lab=en}
C {lab_pin.sym} 1140 750 0 1 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1140 720 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 600 0 0 {name=Mcasc_p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 570 0 1 {name=l97 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 600 0 0 {name=l98 sig_type=std_logic lab=casc_n}
C {lab_pin.sym} 1420 630 0 1 {name=l99 sig_type=std_logic lab=casc}
C {lab_pin.sym} 1420 600 0 1 {name=l100 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 720 0 0 {name=Mcasc_n l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 690 0 1 {name=l101 sig_type=std_logic lab=casc}
C {lab_pin.sym} 1380 720 0 0 {name=l102 sig_type=std_logic lab=casc_n}
C {lab_pin.sym} 1420 750 0 1 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 720 0 1 {name=l104 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1680 660 0 0 {name=Ccasc model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1680 630 0 0 {name=l105 sig_type=std_logic lab=casc}
C {lab_pin.sym} 1680 690 0 0 {name=l106 sig_type=std_logic lab=vss}
T {each driver makes its own complement of en. with en low both drivers draw no static current and park their output at vss, and the gates follow vbias through Rb} 60 -520 0 0 0.2 0.2 {}
T {cc about twenty times the pair gate, so the capacitor corner hardly moves the gate swing; top plate on the gate, so the bottom plate's capacitance to the substrate loads the driver output instead} 280 -440 0 0 0.2 0.2 {}
T {90k: through cc it loads the driver output, and a lower value ties the gate swing to the rppd corner} 380 -220 0 0 0.2 0.2 {}
T {2.1 um reaches -12 dBm near 0.3 V of bias; the 0.1 um over the first pair makes up what the idle high range's balun takes from ant} 560 -80 0 0 0.2 0.2 {}
T {cascode splits the drain peak; its gate is casc} 560 -230 0 0 0.2 0.2 {}
T {tapped capacitors, tuned with pa_network; C2 is the first pair's 15 fF less the tap switch's 8 fF} 630 -400 0 0 0.2 0.2 {}
T {12 um: the high range's loss in this idle balun falls with width and the low range's loss in the off switch rises with it, about 12 % together at ff; wider would also ring the idle drains less} 830 -380 0 0 0.2 0.2 {}
T {en is tx_en and not range_hi, at minimum size because it drives only the drivers' enable inverters} 0 740 0 0 0.2 0.2 {}
T {casc rises through 1 um within a few ns; the 0.15/1 pull-down takes about 30 ns at ff, so the upper device never sees the ringing tank with its gate low} 1120 760 0 0 0.2 0.2 {}
T {0.95 pF keeps casc within 1 % of vdd at ff} 1400 520 0 0 0.2 0.2 {}
