v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -40 0 0 {name=p1 lab=in}
C {iopin.sym} -300 0 0 0 {name=p2 lab=fb}
C {opin.sym} -200 -40 0 0 {name=p3 lab=out}
C {ipin.sym} -300 40 0 0 {name=p16 lab=en}
C {iopin.sym} -300 80 0 0 {name=p4 lab=vdd}
C {iopin.sym} -300 120 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -180 0 0 {name=M3 l=0.13u w=120u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -180 0 0 {name=p17 sig_type=std_logic lab=off}
C {lab_pin.sym} 20 -210 0 1 {name=p18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -180 0 1 {name=p19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -150 0 1 {name=p20 sig_type=std_logic lab=rail}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=M2 l=0.3u w=60u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -60 0 0 {name=p6 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 -90 0 1 {name=p7 sig_type=std_logic lab=rail}
C {lab_pin.sym} 20 -60 0 1 {name=p8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -30 0 1 {name=p9 sig_type=std_logic lab=out}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=M1 l=0.3u w=24u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 60 0 0 {name=p10 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 30 0 1 {name=p11 sig_type=std_logic lab=out}
C {lab_pin.sym} 20 60 0 1 {name=p12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 90 0 1 {name=p13 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 140 0 0 0 {name=R1 w=5e-6 l=120e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 140 -30 0 0 {name=p14 sig_type=std_logic lab=out}
C {lab_pin.sym} 140 30 0 0 {name=p15 sig_type=std_logic lab=fb}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 60 0 0 {name=M4 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 60 0 0 {name=p21 sig_type=std_logic lab=off}
C {lab_pin.sym} 320 30 0 1 {name=p22 sig_type=std_logic lab=out}
C {lab_pin.sym} 320 60 0 1 {name=p23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 90 0 1 {name=p24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -60 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -60 0 0 {name=p25 sig_type=std_logic lab=en}
C {lab_pin.sym} 520 -90 0 1 {name=p26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 -60 0 1 {name=p27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 -30 0 1 {name=p28 sig_type=std_logic lab=off}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 60 0 0 {name=M6 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 60 0 0 {name=p29 sig_type=std_logic lab=en}
C {lab_pin.sym} 520 30 0 1 {name=p30 sig_type=std_logic lab=off}
C {lab_pin.sym} 520 60 0 1 {name=p31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 90 0 1 {name=p32 sig_type=std_logic lab=vss}
T {pa_driver scaled ten times in width and current, each device drawn as wide fingers so the extracted core stays small} 40 -300 0 0 0.2 0.2 {}
T {header, the only device in series; 10 um fingers} 40 -250 0 0 0.2 0.2 {}
T {l = 0.3u as in pa_driver, for vthn + |vthp| at ss, -20 C} 40 -130 0 0 0.2 0.2 {}
T {a tenth of pa_driver's 62k, so the loop and its settling match} 170 -10 0 0 0.2 0.2 {}
T {parks out at vss when off} 340 100 0 0 0.2 0.2 {}
T {local complement of en, four times pa_driver's for the wider header and park gates} 540 -120 0 0 0.2 0.2 {}
