v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -360 0 0 {name=p2 lab=vss}
C {iopin.sym} -600 -320 0 0 {name=p3 lab=rfp}
C {iopin.sym} -600 -280 0 0 {name=p4 lab=rfn}
C {ipin.sym} -600 -240 0 0 {name=p5 lab=vb_po}
C {ipin.sym} -600 -200 0 0 {name=p6 lab=vb_inj}
C {ipin.sym} -600 -160 0 0 {name=p7 lab=xin}
C {ipin.sym} -600 -120 0 0 {name=p8 lab=xout}
C {ipin.sym} -600 -80 0 0 {name=p9 lab=foot_m}
C {ipin.sym} -600 -40 0 0 {name=p10 lab=foot1}
C {ipin.sym} -600 0 0 0 {name=p11 lab=foot2}
C {ipin.sym} -600 40 0 0 {name=p12 lab=foot4}
C {ipin.sym} -600 80 0 0 {name=p13 lab=foot_inj}
C {ipin.sym} -600 120 0 0 {name=p14 lab=code[6:0]}
C {opin.sym} -600 160 0 0 {name=p15 lab=po_tap}
C {po.sym} 0 0 0 0 {name=xpo}
C {lab_pin.sym} -120 -70 0 0 {name=l1 lab=rfp}
C {lab_pin.sym} -120 -50 0 0 {name=l2 lab=rfn}
C {lab_pin.sym} -120 -30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} -120 -10 0 0 {name=l4 lab=vb_po}
C {lab_pin.sym} -120 10 0 0 {name=l5 lab=foot_m}
C {lab_pin.sym} -120 30 0 0 {name=l6 lab=foot1}
C {lab_pin.sym} -120 50 0 0 {name=l7 lab=foot2}
C {lab_pin.sym} -120 70 0 0 {name=l8 lab=foot4}
C {inj.sym} 0 400 0 0 {name=xinj}
C {lab_pin.sym} -120 340 0 0 {name=l9 lab=rfp}
C {lab_pin.sym} -120 360 0 0 {name=l10 lab=rfn}
C {lab_pin.sym} -120 380 0 0 {name=l11 lab=vss}
C {lab_pin.sym} -120 400 0 0 {name=l12 lab=vb_inj}
C {lab_pin.sym} -120 420 0 0 {name=l13 lab=xin}
C {lab_pin.sym} -120 440 0 0 {name=l14 lab=xout}
C {lab_pin.sym} -120 460 0 0 {name=l15 lab=foot_inj}
C {bank.sym} 0 800 0 0 {name=xbank}
C {lab_pin.sym} -80 800 0 0 {name=l16 lab=vdd}
C {lab_pin.sym} -80 820 0 0 {name=l17 lab=vss}
C {lab_pin.sym} -80 840 0 0 {name=l18 lab=rfp}
C {lab_pin.sym} -80 860 0 0 {name=l19 lab=rfn}
C {lab_pin.sym} -80 880 0 0 {name=l20 lab=code[6:0]}
C {sg13g2_pr/cap_cmim.sym} 400 -300 0 0 {name=CFIX model=cap_cmim w=18.7u l=18.7u m=1 spiceprefix=X}
C {lab_pin.sym} 400 -330 0 0 {name=l21 lab=rfp}
C {lab_pin.sym} 400 -270 0 0 {name=l22 lab=rfn}
T {fixed tank MIM, about 0.55 pF, tracks the bank's MIM corner; 18.7 um keeps the span over 300 MHz at fast_hot with the layout's wiring and the coil 5% high} 430 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 -300 0 0 {name=CTAP model=cap_cmim w=3.2u l=3.2u m=1 spiceprefix=X}
C {lab_pin.sym} 600 -330 0 0 {name=l23 lab=rfp}
C {lab_pin.sym} 600 -270 0 0 {name=l24 lab=po_tap}
T {prescaler tap, 15 fF} 630 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 -300 0 0 {name=CTAPD model=cap_cmim w=3.2u l=3.2u m=1 spiceprefix=X}
C {lab_pin.sym} 800 -330 0 0 {name=l25 lab=rfn}
C {lab_pin.sym} 800 -270 0 0 {name=l26 lab=tap_dummy}
T {dummy tap keeps rfn equal to rfp} 830 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 -150 0 0 {name=CDUM model=cap_cmim w=2.0u l=2.0u m=1 spiceprefix=X}
C {lab_pin.sym} 800 -180 0 0 {name=l27 lab=tap_dummy}
C {lab_pin.sym} 800 -120 0 0 {name=l28 lab=vss}
T {6.7 fF, the prescaler's input} 830 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1000 -150 0 0 {name=RTD model=rhigh w=0.5u l=7u m=1 b=0 body=vss spiceprefix=X}
C {lab_pin.sym} 1000 -180 0 0 {name=l29 lab=tap_dummy}
C {lab_pin.sym} 1000 -120 0 0 {name=l30 lab=vss}
T {20 kohm, as the prescaler's input bias} 1030 -210 0 0 0.2 0.2 {}
