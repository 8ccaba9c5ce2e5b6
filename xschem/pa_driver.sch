v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=in}
C {iopin.sym} -200 40 0 0 {name=p2 lab=fb}
C {opin.sym} -100 0 0 0 {name=p3 lab=out}
C {iopin.sym} -200 80 0 0 {name=p4 lab=vdd}
C {iopin.sym} -200 120 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=M2 l=0.4u w=7.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -60 0 0 {name=p6 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 -90 0 1 {name=p7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -60 0 1 {name=p8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -30 0 1 {name=p9 sig_type=std_logic lab=out}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=M1 l=0.4u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 60 0 0 {name=p10 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 30 0 1 {name=p11 sig_type=std_logic lab=out}
C {lab_pin.sym} 20 60 0 1 {name=p12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 90 0 1 {name=p13 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 140 0 0 0 {name=R1 w=0.5e-6 l=120e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 140 -30 0 0 {name=p14 sig_type=std_logic lab=out}
C {lab_pin.sym} 140 30 0 0 {name=p15 sig_type=std_logic lab=fb}
T {l = 0.4u keeps vthn + |vthp| low when cold} 40 -130 0 0 0.2 0.2 {}
T {about 70 uA self-biased at tt} 40 110 0 0 0.2 0.2 {}
T {about 62k; a lower value loads the output and ties the swing to the rppd corner} 170 -10 0 0 0.2 0.2 {}
