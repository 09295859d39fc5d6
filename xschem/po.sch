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
C {ipin.sym} -400 -240 0 0 {name=p5 lab=foot_m}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=foot1}
C {ipin.sym} -400 -160 0 0 {name=p7 lab=foot2}
C {ipin.sym} -400 -120 0 0 {name=p8 lab=foot4}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MAm l=0.13u w=84u ng=28 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=rfp}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=sm}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=gp}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {main pair, always on while keyed; 84 um starts and holds 0.25 V on rfp at pwr 0, slow_cold, code 127} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MBm l=0.13u w=84u ng=28 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=rfn}
C {lab_pin.sym} 220 30 0 0 {name=l6 lab=sm}
C {lab_pin.sym} 180 0 0 0 {name=l7 lab=gn}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 200 0 0 {name=MFm l=0.13u w=168u ng=56 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 170 0 0 {name=l9 lab=sm}
C {lab_pin.sym} 120 230 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 80 200 0 0 {name=l11 lab=foot_m}
C {lab_pin.sym} 120 200 0 0 {name=l12 lab=vss}
T {foot switch, 2x pair width for under 20 mV drop} 140 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MA1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l13 lab=rfp}
C {lab_pin.sym} 420 30 0 0 {name=l14 lab=s1}
C {lab_pin.sym} 380 0 0 0 {name=l15 lab=gp}
C {lab_pin.sym} 420 0 0 0 {name=l16 lab=vss}
T {1x power pair} 440 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MB1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l17 lab=rfn}
C {lab_pin.sym} 620 30 0 0 {name=l18 lab=s1}
C {lab_pin.sym} 580 0 0 0 {name=l19 lab=gn}
C {lab_pin.sym} 620 0 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 200 0 0 {name=MF1 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 170 0 0 {name=l21 lab=s1}
C {lab_pin.sym} 520 230 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 480 200 0 0 {name=l23 lab=foot1}
C {lab_pin.sym} 520 200 0 0 {name=l24 lab=vss}
T {foot switch, 2x pair width for under 20 mV drop} 540 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MA2 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l25 lab=rfp}
C {lab_pin.sym} 820 30 0 0 {name=l26 lab=s2}
C {lab_pin.sym} 780 0 0 0 {name=l27 lab=gp}
C {lab_pin.sym} 820 0 0 0 {name=l28 lab=vss}
T {2x power pair} 840 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MB2 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l29 lab=rfn}
C {lab_pin.sym} 1020 30 0 0 {name=l30 lab=s2}
C {lab_pin.sym} 980 0 0 0 {name=l31 lab=gn}
C {lab_pin.sym} 1020 0 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 200 0 0 {name=MF2 l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 0 {name=l33 lab=s2}
C {lab_pin.sym} 920 230 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 880 200 0 0 {name=l35 lab=foot2}
C {lab_pin.sym} 920 200 0 0 {name=l36 lab=vss}
T {foot switch, 2x pair width for under 20 mV drop} 940 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MA4 l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l37 lab=rfp}
C {lab_pin.sym} 1220 30 0 0 {name=l38 lab=s4}
C {lab_pin.sym} 1180 0 0 0 {name=l39 lab=gp}
C {lab_pin.sym} 1220 0 0 0 {name=l40 lab=vss}
T {4x power pair} 1240 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MB4 l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l41 lab=rfn}
C {lab_pin.sym} 1420 30 0 0 {name=l42 lab=s4}
C {lab_pin.sym} 1380 0 0 0 {name=l43 lab=gn}
C {lab_pin.sym} 1420 0 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 200 0 0 {name=MF4 l=0.13u w=24u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 170 0 0 {name=l45 lab=s4}
C {lab_pin.sym} 1320 230 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 1280 200 0 0 {name=l47 lab=foot4}
C {lab_pin.sym} 1320 200 0 0 {name=l48 lab=vss}
T {foot switch, 2x pair width for under 20 mV drop} 1340 140 0 0 0.2 0.2 {}
T {Pairs 105 um a side at pwr 7: about 7 mA from vpo for +1 dBm into 200 ohm. The binary pairs only add power:
at 66 um the main pair alone dies out at slow_cold, code 127, and calibration runs at the user's pwr.} 0 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 -300 0 0 {name=CCP model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -330 0 0 {name=l49 lab=rfn}
C {lab_pin.sym} 0 -270 0 0 {name=l50 lab=gp}
T {gate coupling, 5x the gate load} 30 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 -300 0 0 {name=CCN model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 200 -330 0 0 {name=l51 lab=rfp}
C {lab_pin.sym} 200 -270 0 0 {name=l52 lab=gn}
C {sg13g2_pr/rhigh.sym} 400 -300 0 0 {name=RBP model=rhigh w=0.5u l=7u m=1 b=0 body=vss spiceprefix=X}
C {lab_pin.sym} 400 -330 0 0 {name=l53 lab=vbias}
C {lab_pin.sym} 400 -270 0 0 {name=l54 lab=gp}
T {20 kohm, corner 8 MHz below the carrier} 430 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 600 -300 0 0 {name=RBN model=rhigh w=0.5u l=7u m=1 b=0 body=vss spiceprefix=X}
C {lab_pin.sym} 600 -330 0 0 {name=l55 lab=vbias}
C {lab_pin.sym} 600 -270 0 0 {name=l56 lab=gn}
C {sg13g2_pr/cap_cmim.sym} 800 -300 0 0 {name=CD model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {lab_pin.sym} 800 -330 0 0 {name=l57 lab=vbias}
C {lab_pin.sym} 800 -270 0 0 {name=l58 lab=vss}
T {bias decoupling} 830 -360 0 0 0.2 0.2 {}
