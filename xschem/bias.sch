v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=en}
C {opin.sym} -400 -310 0 0 {name=p4 lab=vbp}
C {opin.sym} -400 -280 0 0 {name=p5 lab=vbn}
C {opin.sym} -400 -250 0 0 {name=p6 lab=vb_po}
C {opin.sym} -400 -220 0 0 {name=p7 lab=vb_inj}
C {opin.sym} -400 -190 0 0 {name=p16 lab=bias_ok}
C {bias_core.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -100 0 0 0 {name=p8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -100 20 0 0 {name=p9 sig_type=std_logic lab=vss}
C {lab_pin.sym} -100 40 0 0 {name=p10 sig_type=std_logic lab=en}
C {lab_pin.sym} -100 60 0 0 {name=p11 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 100 0 0 1 {name=p12 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 100 20 0 1 {name=p13 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 100 40 0 1 {name=p14 sig_type=std_logic lab=vb_po}
C {lab_pin.sym} 100 60 0 1 {name=p15 sig_type=std_logic lab=vb_inj}
C {lab_pin.sym} 100 80 0 1 {name=p17 sig_type=std_logic lab=bias_ok}
T {The constant-gm loop closes here at vbn_gate, the gate of the K = 4 device.
The stability testbench instantiates bias_core with this pin driven through
its loop break.} -100 120 0 0 0.3 0.3 {}
