v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -90 100 -90 {}
L 4 100 -90 100 90 {}
L 4 100 90 -100 90 {}
L 4 -100 90 -100 -90 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=rfp dir=inout}
L 4 -120 -60 -100 -60 {}
T {rfp} -95 -65 0 0 0.2 0.2 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=rfn dir=inout}
L 4 -120 -40 -100 -40 {}
T {rfn} -95 -45 0 0 0.2 0.2 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=vss dir=inout}
L 4 -120 -20 -100 -20 {}
T {vss} -95 -25 0 0 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=vbias dir=in}
L 4 -120 0 -100 0 {}
T {vbias} -95 -5 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=xin dir=in}
L 4 -120 20 -100 20 {}
T {xin} -95 15 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=xout dir=in}
L 4 -120 40 -100 40 {}
T {xout} -95 35 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=foot dir=in}
L 4 -120 60 -100 60 {}
T {foot} -95 55 0 0 0.2 0.2 {}
T {@symname} -30 -105 0 0 0.25 0.25 {}
T {@name} -30 95 0 0 0.25 0.25 {}
