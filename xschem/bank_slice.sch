v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -700 -200 0 0 {name=p1 lab=rfp}
C {iopin.sym} -700 -160 0 0 {name=p2 lab=rfn}
C {ipin.sym} -700 -120 0 0 {name=p3 lab=ctl}
C {ipin.sym} -700 -80 0 0 {name=p4 lab=ctlb}
C {iopin.sym} -700 -40 0 0 {name=p5 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -200 -150 0 0 {name=C1 model=cap_cmim w=2.88e-6 l=2.88e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -200 -180 0 0 {name=l1 sig_type=std_logic lab=rfp}
C {lab_pin.sym} -200 -120 0 0 {name=l2 sig_type=std_logic lab=a}
C {sg13g2_pr/cap_cmim.sym} 200 -150 0 0 {name=C2 model=cap_cmim w=2.88e-6 l=2.88e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -180 0 0 {name=l3 sig_type=std_logic lab=rfn}
C {lab_pin.sym} 200 -120 0 0 {name=l4 sig_type=std_logic lab=b}
T {12.9 fF each, 4.0 fF step per slice} -180 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=4.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l5 sig_type=std_logic lab=a}
C {lab_pin.sym} -20 0 0 0 {name=l6 sig_type=std_logic lab=ctl}
C {lab_pin.sym} 20 30 0 0 {name=l7 sig_type=std_logic lab=b}
C {lab_pin.sym} 20 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {on Q 60 at slow_cold} 40 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -400 0 0 0 {name=R1 w=0.5e-6 l=90e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 -30 0 0 {name=l17 sig_type=std_logic lab=a}
C {lab_pin.sym} -400 30 0 0 {name=l18 sig_type=std_logic lab=ctlb}
C {sg13g2_pr/rhigh.sym} 400 0 0 0 {name=R2 w=0.5e-6 l=90e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 0 {name=l19 sig_type=std_logic lab=b}
C {lab_pin.sym} 400 30 0 0 {name=l20 sig_type=std_logic lab=ctlb}
T {about 270 kohm: off Q 43, tau 7 ns; it also discharges a and b at turn-on} -560 60 0 0 0.2 0.2 {}
