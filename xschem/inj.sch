v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=rfp}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=rfn}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=vss}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=vbias}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=xin}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=xout}
C {ipin.sym} -400 -160 0 0 {name=p7 lab=foot}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MIP l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=rfp}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=si}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=gp}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {8% of the PO current at 0.3 V drive} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MIN l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=rfn}
C {lab_pin.sym} 220 30 0 0 {name=l6 lab=si}
C {lab_pin.sym} 180 0 0 0 {name=l7 lab=gn}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 200 0 0 {name=MFI l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 170 0 0 {name=l9 lab=si}
C {lab_pin.sym} 120 230 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 80 200 0 0 {name=l11 lab=foot}
C {lab_pin.sym} 120 200 0 0 {name=l12 lab=vss}
T {foot switch, 2x pair width} 140 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 -300 0 0 {name=CIP model=cap_cmim w=5.8u l=5.8u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -330 0 0 {name=l13 lab=xin}
C {lab_pin.sym} 0 -270 0 0 {name=l14 lab=gp}
T {50 fF, 5x the gate} 30 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 -300 0 0 {name=CIN model=cap_cmim w=5.8u l=5.8u m=1 spiceprefix=X}
C {lab_pin.sym} 200 -330 0 0 {name=l15 lab=xout}
C {lab_pin.sym} 200 -270 0 0 {name=l16 lab=gn}
C {sg13g2_pr/rhigh.sym} 400 -300 0 0 {name=RIP model=rhigh w=0.5u l=7u m=1 b=0 body=vss spiceprefix=X}
C {lab_pin.sym} 400 -330 0 0 {name=l17 lab=vbias}
C {lab_pin.sym} 400 -270 0 0 {name=l18 lab=gp}
T {20 kohm bias feed} 430 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 600 -300 0 0 {name=RIN model=rhigh w=0.5u l=7u m=1 b=0 body=vss spiceprefix=X}
C {lab_pin.sym} 600 -330 0 0 {name=l19 lab=vbias}
C {lab_pin.sym} 600 -270 0 0 {name=l20 lab=gn}
