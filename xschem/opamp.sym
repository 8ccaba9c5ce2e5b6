v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 -60 60 {}
L 4 -60 -60 60 0 {}
L 4 -60 60 60 0 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 60 0 80 0 {}
L 4 -80 20 -60 20 {}
L 4 -80 40 -60 40 {}
L 4 0 -80 0 -30 {}
L 4 0 30 0 80 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=inp dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=inn dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=out dir=out}
B 5 -82.5 17.5 -77.5 22.5 {name=en dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=enb dir=in}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {+} -55 -50 0 0 0.2 0.2 {}
T {-} -55 -30 0 0 0.2 0.2 {}
T {inp} -100 -55 0 0 0.15 0.15 {}
T {inn} -100 -35 0 0 0.15 0.15 {}
T {out} 65 -15 0 0 0.15 0.15 {}
T {en} -100 5 0 0 0.15 0.15 {}
T {enb} -100 25 0 0 0.15 0.15 {}
T {vdd} 5 -80 0 0 0.15 0.15 {}
T {vss} 5 65 0 0 0.15 0.15 {}
T {@symname} -20 -90 0 0 0.2 0.2 {}
T {@name} -20 85 0 0 0.2 0.2 {}
