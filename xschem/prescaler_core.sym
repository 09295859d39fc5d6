v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -40 -20 40 -20 40 120 -40 120 -40 -20 {}
T {@symname} -35 125 0 0 0.2 0.2 {}
T {@name} -35 -35 0 0 0.2 0.2 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=vdd dir=inout}
L 4 -60 0 -40 0 {}
T {vdd} -35 -6 0 0 0.15 0.15 {}
B 5 -62.5 17.5 -57.5 22.5 {name=vss dir=inout}
L 4 -60 20 -40 20 {}
T {vss} -35 14 0 0 0.15 0.15 {}
B 5 -62.5 37.5 -57.5 42.5 {name=en dir=in}
L 4 -60 40 -40 40 {}
T {en} -35 34 0 0 0.15 0.15 {}
B 5 -62.5 57.5 -57.5 62.5 {name=in dir=in}
L 4 -60 60 -40 60 {}
T {in} -35 54 0 0 0.15 0.15 {}
B 5 -62.5 97.5 -57.5 102.5 {name=g0 dir=inout}
L 4 -60 100 -40 100 {}
T {g0} -35 94 0 0 0.15 0.15 {}
B 5 -62.5 77.5 -57.5 82.5 {name=g0_gate dir=in}
L 4 -60 80 -40 80 {}
T {g0_gate} -35 74 0 0 0.15 0.15 {}
B 5 57.5 -2.5 62.5 2.5 {name=out dir=out}
L 4 40 0 60 0 {}
T {out} 35 -6 0 1 0.15 0.15 {}
B 5 57.5 37.5 62.5 42.5 {name=g1 dir=inout}
L 4 40 40 60 40 {}
T {g1} 35 34 0 1 0.15 0.15 {}
B 5 57.5 57.5 62.5 62.5 {name=g1_gate dir=in}
L 4 40 60 60 60 {}
T {g1_gate} 35 54 0 1 0.15 0.15 {}
B 5 57.5 77.5 62.5 82.5 {name=g2 dir=inout}
L 4 40 80 60 80 {}
T {g2} 35 74 0 1 0.15 0.15 {}
B 5 57.5 97.5 62.5 102.5 {name=g2_gate dir=in}
L 4 40 100 60 100 {}
T {g2_gate} 35 94 0 1 0.15 0.15 {}
