v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -300 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -600 -260 0 0 {name=p_vss lab=vss}
C {ipin.sym} -600 -220 0 0 {name=p_en lab=en}
C {ipin.sym} -600 -180 0 0 {name=p_in lab=in}
C {opin.sym} -600 -140 0 0 {name=p_out lab=out}
C {prescaler_core.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -60 0 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -60 20 0 0 {name=l2 lab=vss}
C {lab_pin.sym} -60 40 0 0 {name=l3 lab=en}
C {lab_pin.sym} -60 60 0 0 {name=l4 lab=in}
C {lab_pin.sym} -60 80 0 0 {name=l5 lab=g0}
C {lab_pin.sym} -60 100 0 0 {name=l7 lab=g0}
C {lab_pin.sym} 60 0 0 1 {name=l6 lab=out}
C {lab_pin.sym} 60 40 0 1 {name=l8 lab=g1}
C {lab_pin.sym} 60 60 0 1 {name=l9 lab=g1}
C {lab_pin.sym} 60 80 0 1 {name=l10 lab=g2}
C {lab_pin.sym} 60 100 0 1 {name=l11 lab=g2}
T {The input stage's feedback loop closes here, M1's gate on g0. The stability testbench
instantiates prescaler_core with this pin driven through its loop break.} -60 140 0 0 0.2 0.2 {}
