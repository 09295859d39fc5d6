v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -100 100 -100 {}
L 4 100 -100 100 100 {}
L 4 100 100 -100 100 {}
L 4 -100 100 -100 -100 {}
B 5 -122.5 -72.5 -117.5 -67.5 {name=rfp dir=inout}
L 4 -120 -70 -100 -70 {}
T {rfp} -95 -75 0 0 0.2 0.2 {}
B 5 -122.5 -52.5 -117.5 -47.5 {name=rfn dir=inout}
L 4 -120 -50 -100 -50 {}
T {rfn} -95 -55 0 0 0.2 0.2 {}
B 5 -122.5 -32.5 -117.5 -27.5 {name=vss dir=inout}
L 4 -120 -30 -100 -30 {}
T {vss} -95 -35 0 0 0.2 0.2 {}
B 5 -122.5 -12.5 -117.5 -7.5 {name=vbias dir=in}
L 4 -120 -10 -100 -10 {}
T {vbias} -95 -15 0 0 0.2 0.2 {}
B 5 -122.5 7.5 -117.5 12.5 {name=foot_m dir=in}
L 4 -120 10 -100 10 {}
T {foot_m} -95 5 0 0 0.2 0.2 {}
B 5 -122.5 27.5 -117.5 32.5 {name=foot1 dir=in}
L 4 -120 30 -100 30 {}
T {foot1} -95 25 0 0 0.2 0.2 {}
B 5 -122.5 47.5 -117.5 52.5 {name=foot2 dir=in}
L 4 -120 50 -100 50 {}
T {foot2} -95 45 0 0 0.2 0.2 {}
B 5 -122.5 67.5 -117.5 72.5 {name=foot4 dir=in}
L 4 -120 70 -100 70 {}
T {foot4} -95 65 0 0 0.2 0.2 {}
T {@symname} -30 -115 0 0 0.25 0.25 {}
T {@name} -30 105 0 0 0.25 0.25 {}
