v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -20 -30 -20 30 {}
L 4 -20 -30 30 0 {}
L 4 -20 30 30 0 {}
L 4 -40 0 -20 0 {}
L 4 30 0 60 0 {}
L 4 -40 -40 -40 -20 {}
L 4 0 -40 0 -20 {}
L 4 0 20 0 40 {}
L 4 -40 20 -40 40 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=in dir=in}
B 5 -42.5 -42.5 -37.5 -37.5 {name=fb dir=inout}
B 5 57.5 -2.5 62.5 2.5 {name=out dir=out}
B 5 -42.5 37.5 -37.5 42.5 {name=en dir=in}
B 5 -2.5 -42.5 2.5 -37.5 {name=vdd dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=vss dir=inout}
T {in} -35 -14 0 0 0.2 0.2 {}
T {fb} -35 -54 0 0 0.2 0.2 {}
T {out} 40 -14 0 0 0.2 0.2 {}
T {en} -35 26 0 0 0.2 0.2 {}
T {vdd} 5 -54 0 0 0.2 0.2 {}
T {vss} 5 34 0 0 0.2 0.2 {}
T {@name} 10 10 0 0 0.2 0.2 {}
T {@symname} -20 40 0 0 0.2 0.2 {}
