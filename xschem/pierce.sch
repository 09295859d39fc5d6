v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=xin}
C {iopin.sym} -400 -310 0 0 {name=p4 lab=xout}
C {ipin.sym} -400 -280 0 0 {name=p5 lab=vbp}
C {ipin.sym} -400 -250 0 0 {name=p6 lab=vbn}
T {CURRENT-REUSE INVERTER} 0 -480 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MP2 l=1u w=184u ng=23 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=p7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -270 0 0 {name=p8 sig_type=std_logic lab=np}
C {lab_pin.sym} -20 -300 0 0 {name=p9 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 -300 0 0 {name=p10 sig_type=std_logic lab=vdd}
T {46 units, saturated at slow_cold with the NMOS side} 40 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -150 0 0 {name=MP1 l=0.13u w=120u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -180 0 0 {name=p11 sig_type=std_logic lab=np}
C {lab_pin.sym} 20 -120 0 0 {name=p12 sig_type=std_logic lab=xout}
C {lab_pin.sym} -20 -150 0 0 {name=p13 sig_type=std_logic lab=gp}
C {lab_pin.sym} 20 -150 0 0 {name=p14 sig_type=std_logic lab=vdd}
T {gate shifted down, so it needs less headroom} 40 -170 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 l=0.13u w=60u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=p15 sig_type=std_logic lab=xout}
C {lab_pin.sym} 20 30 0 0 {name=p16 sig_type=std_logic lab=nn}
C {lab_pin.sym} -20 0 0 0 {name=p17 sig_type=std_logic lab=gn}
C {lab_pin.sym} 20 0 0 0 {name=p18 sig_type=std_logic lab=vss}
T {gmn + gmp = 3x critical gm at slow_cold} 40 -20 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=MN2 l=1u w=80u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 120 0 0 {name=p19 sig_type=std_logic lab=nn}
C {lab_pin.sym} 20 180 0 0 {name=p20 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 150 0 0 {name=p21 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 150 0 0 {name=p22 sig_type=std_logic lab=vss}
T {40 units of the bias NMOS, sets the current} 40 130 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 400 -300 0 0 {name=C3 model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 400 -330 0 0 {name=p23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 -270 0 0 {name=p24 sig_type=std_logic lab=np}
T {AC ground at np, 2 pF} 430 -310 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 400 150 0 0 {name=C4 model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 400 120 0 0 {name=p25 sig_type=std_logic lab=nn}
C {lab_pin.sym} 400 180 0 0 {name=p26 sig_type=std_logic lab=vss}
T {AC ground at nn, 2 pF} 430 140 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 400 -75 0 0 {name=R1 w=0.5u l=20u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -105 0 0 {name=p27 sig_type=std_logic lab=xout}
C {lab_pin.sym} 400 -45 0 0 {name=p28 sig_type=std_logic lab=xin}
T {60 kohm, holds xin at the DC level of xout} 430 -85 0 0 0.3 0.3 {}
T {GATE LEVEL SHIFT} 0 320 0 0 0.4 0.4 {}
T {Each gate is AC-coupled to xin and sits a fixed drop from xout, so that both starve devices keep
about 0.2 V at slow_cold. With both gates tied to xout the stack needs 1 V at 1.08 V.} 0 360 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 520 0 0 {name=C9 model=cap_cmim w=32u l=32u m=1 spiceprefix=X}
C {lab_pin.sym} 0 490 0 0 {name=p29 sig_type=std_logic lab=xin}
C {lab_pin.sym} 0 550 0 0 {name=p30 sig_type=std_logic lab=gn}
T {1.5 pF, 10x the gate} 30 510 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 520 0 0 {name=MP3 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 490 0 0 {name=p31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 550 0 0 {name=p32 sig_type=std_logic lab=gn}
C {lab_pin.sym} 380 520 0 0 {name=p33 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 420 520 0 0 {name=p34 sig_type=std_logic lab=vdd}
T {quarter unit into RN} 440 500 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 800 520 0 0 {name=RN w=0.5u l=40u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 490 0 0 {name=p35 sig_type=std_logic lab=gn}
C {lab_pin.sym} 800 550 0 0 {name=p36 sig_type=std_logic lab=xout}
T {gn 0.2 V above xout} 830 510 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 720 0 0 {name=C10 model=cap_cmim w=32u l=32u m=1 spiceprefix=X}
C {lab_pin.sym} 0 690 0 0 {name=p37 sig_type=std_logic lab=xin}
C {lab_pin.sym} 0 750 0 0 {name=p38 sig_type=std_logic lab=gp}
T {1.5 pF, 10x the gate} 30 710 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 720 0 0 {name=MN3 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 690 0 0 {name=p39 sig_type=std_logic lab=gp}
C {lab_pin.sym} 420 750 0 0 {name=p40 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 720 0 0 {name=p41 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 420 720 0 0 {name=p42 sig_type=std_logic lab=vss}
T {quarter unit out of RP} 440 700 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 800 720 0 0 {name=RP w=0.5u l=60u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 690 0 0 {name=p43 sig_type=std_logic lab=xout}
C {lab_pin.sym} 800 750 0 0 {name=p44 sig_type=std_logic lab=gp}
T {gp 0.2 to 0.3 V below xout} 830 710 0 0 0.3 0.3 {}
T {LOAD CAPACITORS} 800 -480 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 800 -300 0 0 {name=C1 model=cap_cmim w=16u l=16u m=1 spiceprefix=X}
C {lab_pin.sym} 800 -330 0 0 {name=p45 sig_type=std_logic lab=xin}
C {lab_pin.sym} 800 -270 0 0 {name=p46 sig_type=std_logic lab=vss}
T {0.38 pF, best start margin with the gate couplings} 830 -310 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 800 -150 0 0 {name=C2 model=cap_cmim w=16u l=16u m=1 spiceprefix=X}
C {lab_pin.sym} 800 -180 0 0 {name=p47 sig_type=std_logic lab=xout}
C {lab_pin.sym} 800 -120 0 0 {name=p48 sig_type=std_logic lab=vss}
T {0.38 pF} 830 -160 0 0 0.3 0.3 {}
C {capa.sym} 1100 -300 0 0 {name=C5 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1100 -330 0 0 {name=p49 sig_type=std_logic lab=xin}
C {lab_pin.sym} 1100 -270 0 0 {name=p50 sig_type=std_logic lab=vss}
T {wire estimate} 1130 -310 0 0 0.3 0.3 {}
C {capa.sym} 1100 -150 0 0 {name=C6 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1100 -180 0 0 {name=p51 sig_type=std_logic lab=xout}
C {lab_pin.sym} 1100 -120 0 0 {name=p52 sig_type=std_logic lab=vss}
T {wire estimate} 1130 -160 0 0 0.3 0.3 {}
C {capa.sym} 1100 0 0 0 {name=C7 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1100 -30 0 0 {name=p53 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1100 30 0 0 {name=p54 sig_type=std_logic lab=vss}
T {wire estimate} 1130 -10 0 0 0.3 0.3 {}
C {capa.sym} 1100 150 0 0 {name=C8 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1100 120 0 0 {name=p55 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1100 180 0 0 {name=p56 sig_type=std_logic lab=vdd}
T {wire estimate} 1130 140 0 0 0.3 0.3 {}
C {capa.sym} 1100 520 0 0 {name=C11 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1100 490 0 0 {name=p57 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1100 550 0 0 {name=p58 sig_type=std_logic lab=vss}
T {wire estimate} 1130 510 0 0 0.3 0.3 {}
C {capa.sym} 1100 720 0 0 {name=C12 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1100 690 0 0 {name=p59 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1100 750 0 0 {name=p60 sig_type=std_logic lab=vss}
T {wire estimate} 1130 710 0 0 0.3 0.3 {}
