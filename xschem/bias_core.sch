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
C {ipin.sym} -400 -190 0 0 {name=p200 lab=vbn_gate}
C {opin.sym} -400 -160 0 0 {name=p205 lab=bias_ok}
T {CONSTANT GM CORE} -400 -480 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MP3 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=p8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -270 0 0 {name=p9 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -20 -300 0 0 {name=p10 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 -300 0 0 {name=p11 sig_type=std_logic lab=vdd}
T {unit PMOS, 6 uA, long for matching} 40 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -300 0 0 {name=MP4 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -330 0 0 {name=p12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 -270 0 0 {name=p13 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 280 -300 0 0 {name=p14 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 320 -300 0 0 {name=p15 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -150 0 0 {name=MN2 l=1u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -180 0 0 {name=p16 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 -120 0 0 {name=p17 sig_type=std_logic lab=nr}
C {lab_pin.sym} -20 -150 0 0 {name=p18 sig_type=std_logic lab=vbn_gate}
C {lab_pin.sym} 20 -150 0 0 {name=p19 sig_type=std_logic lab=vss}
T {K = 4} 40 -170 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -150 0 0 {name=MN1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -180 0 0 {name=p20 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 320 -120 0 0 {name=p21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 -150 0 0 {name=p22 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 320 -150 0 0 {name=p23 sig_type=std_logic lab=vss}
T {unit NMOS, weak inversion} 340 -170 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 0 0 0 0 {name=R1 w=0.5u l=29u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=p24 sig_type=std_logic lab=nr}
C {lab_pin.sym} 0 30 0 0 {name=p25 sig_type=std_logic lab=vss}
T {rppd, 15 kohm, 5.9 uA unit current; spread 0.71x to 1.5x over corners against 0.56x to 2.3x with rhigh} 30 -10 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 600 -300 0 0 {name=C1 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 600 -330 0 0 {name=p26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 -270 0 0 {name=p27 sig_type=std_logic lab=vbp}
T {vbp decoupling} 630 -310 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 600 -150 0 0 {name=C2 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 600 -180 0 0 {name=p28 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 600 -120 0 0 {name=p29 sig_type=std_logic lab=vss}
T {vbn decoupling} 630 -160 0 0 0.3 0.3 {}
T {START-UP} 900 -480 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -300 0 0 {name=MS1 l=20u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -330 0 0 {name=p30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 -270 0 0 {name=p31 sig_type=std_logic lab=nst}
C {lab_pin.sym} 880 -300 0 0 {name=p32 sig_type=std_logic lab=enb}
C {lab_pin.sym} 920 -300 0 0 {name=p33 sig_type=std_logic lab=vdd}
T {weak pull-up, long channel} 940 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -150 0 0 {name=MS2 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -180 0 0 {name=p34 sig_type=std_logic lab=nst}
C {lab_pin.sym} 920 -120 0 0 {name=p35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 -150 0 0 {name=p36 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 920 -150 0 0 {name=p37 sig_type=std_logic lab=vss}
T {weak, so the kick lasts until vbn is near its final value} 940 -170 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -150 0 0 {name=MS3 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -180 0 0 {name=p38 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1220 -120 0 0 {name=p39 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1180 -150 0 0 {name=p40 sig_type=std_logic lab=nst}
C {lab_pin.sym} 1220 -150 0 0 {name=p41 sig_type=std_logic lab=vss}
T {kicks both rails out of zero current} 1240 -170 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MS4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=p42 sig_type=std_logic lab=nst}
C {lab_pin.sym} 1220 30 0 0 {name=p43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 0 0 0 {name=p44 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1220 0 0 0 {name=p45 sig_type=std_logic lab=vss}
T {POWER-DOWN} 1500 -480 0 0 0.4 0.4 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1600 -300 0 0 {name=X1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1560 -300 0 0 {name=p46 sig_type=std_logic lab=en}
C {lab_pin.sym} 1640 -300 0 0 {name=p47 sig_type=std_logic lab=enb}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -150 0 0 {name=MD1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -180 0 0 {name=p48 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 -120 0 0 {name=p49 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1480 -150 0 0 {name=p50 sig_type=std_logic lab=en}
C {lab_pin.sym} 1520 -150 0 0 {name=p51 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -150 0 0 {name=MD2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -180 0 0 {name=p52 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1820 -120 0 0 {name=p53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 -150 0 0 {name=p54 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1820 -150 0 0 {name=p55 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MD3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=p56 sig_type=std_logic lab=vb_po}
C {lab_pin.sym} 1520 30 0 0 {name=p57 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 0 0 0 {name=p58 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1520 0 0 0 {name=p59 sig_type=std_logic lab=vss}
T {gate biases low when off} 1540 -20 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MD4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=p60 sig_type=std_logic lab=vb_inj}
C {lab_pin.sym} 1820 30 0 0 {name=p61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 0 0 0 {name=p62 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1820 0 0 0 {name=p63 sig_type=std_logic lab=vss}
T {PO AND INJECTION REPLICAS} 0 150 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MP5 l=1u w=80u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=p64 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 330 0 0 {name=p65 sig_type=std_logic lab=vb_po}
C {lab_pin.sym} -20 300 0 0 {name=p66 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 300 0 0 {name=p67 sig_type=std_logic lab=vdd}
T {20 units, 120 uA} 40 280 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 450 0 0 {name=MN5 l=0.13u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 420 0 0 {name=p68 sig_type=std_logic lab=dpo}
C {lab_pin.sym} 20 480 0 0 {name=p69 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 450 0 0 {name=p70 sig_type=std_logic lab=dpo}
C {lab_pin.sym} 20 450 0 0 {name=p71 sig_type=std_logic lab=vss}
T {with RS5, 0.70 to 0.74 V over corners, the gate bias the PO pairs are sized on} 40 430 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=MP6 l=1u w=40u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=p72 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 330 0 0 {name=p73 sig_type=std_logic lab=vb_inj}
C {lab_pin.sym} 380 300 0 0 {name=p74 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 420 300 0 0 {name=p75 sig_type=std_logic lab=vdd}
T {10 units, 60 uA} 440 280 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 450 0 0 {name=MN6 l=0.13u w=14u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 420 0 0 {name=p76 sig_type=std_logic lab=dinj}
C {lab_pin.sym} 420 480 0 0 {name=p77 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 450 0 0 {name=p78 sig_type=std_logic lab=dinj}
C {lab_pin.sym} 420 450 0 0 {name=p79 sig_type=std_logic lab=vss}
T {with RS6, 0.62 to 0.64 V, the injection pair gate bias} 440 430 0 0 0.3 0.3 {}
C {capa.sym} 800 300 0 0 {name=C3 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 800 270 0 0 {name=p80 sig_type=std_logic lab=vb_po}
C {lab_pin.sym} 800 330 0 0 {name=p81 sig_type=std_logic lab=vss}
T {wire estimate} 830 290 0 0 0.3 0.3 {}
C {capa.sym} 800 450 0 0 {name=C4 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 800 420 0 0 {name=p82 sig_type=std_logic lab=vb_inj}
C {lab_pin.sym} 800 480 0 0 {name=p83 sig_type=std_logic lab=vss}
T {wire estimate} 830 440 0 0 0.3 0.3 {}
C {capa.sym} 1000 300 0 0 {name=C5 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1000 270 0 0 {name=p84 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1000 330 0 0 {name=p85 sig_type=std_logic lab=vdd}
T {wire estimate} 1030 290 0 0 0.3 0.3 {}
C {capa.sym} 1000 450 0 0 {name=C6 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1000 420 0 0 {name=p86 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1000 480 0 0 {name=p87 sig_type=std_logic lab=vss}
T {wire estimate} 1030 440 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 200 450 0 0 {name=RS5 w=0.5u l=3.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 420 0 0 {name=p201 sig_type=std_logic lab=vb_po}
C {lab_pin.sym} 200 480 0 0 {name=p202 sig_type=std_logic lab=dpo}
T {The rhigh bias current rose 2.3x from slow_cold to fast_hot, and the
PO was sized on the diode voltage that gave. The rppd current rises
only 1.5x, so 2 kohm in series restores that rise with temperature.} 40 520 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 600 450 0 0 {name=RS6 w=0.5u l=5.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 420 0 0 {name=p203 sig_type=std_logic lab=vb_inj}
C {lab_pin.sym} 600 480 0 0 {name=p204 sig_type=std_logic lab=dinj}
T {3 kohm, as RS5} 630 440 0 0 0.3 0.3 {}
T {BIAS DETECTOR} 2100 -480 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -300 0 0 {name=MP7 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -330 0 0 {name=p206 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 -270 0 0 {name=p207 sig_type=std_logic lab=nok}
C {lab_pin.sym} 2080 -300 0 0 {name=p208 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2120 -300 0 0 {name=p209 sig_type=std_logic lab=vdd}
T {2 units, twice what MN7 sinks, so nok rises once the loop runs} 2140 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -150 0 0 {name=MN7 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -180 0 0 {name=p210 sig_type=std_logic lab=nok}
C {lab_pin.sym} 2120 -120 0 0 {name=p211 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2080 -150 0 0 {name=p212 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2120 -150 0 0 {name=p213 sig_type=std_logic lab=vss}
T {1 unit, so nok stays low unless vbp carries over half of the current of vbn} 2140 -170 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 2100 0 0 0 {name=RB1 w=0.5e-6 l=100e-6 model=rhigh body=vss spiceprefix=X b=1 m=1}
C {lab_pin.sym} 2100 -30 0 0 {name=p214 sig_type=std_logic lab=nok}
C {lab_pin.sym} 2100 30 0 0 {name=p215 sig_type=std_logic lab=vss}
T {always-on pull-down, 0.43 to 0.86 Mohm over corners, 1.2 to 2.8 uA with nok high,
under a third of a unit. A resistor holds nok low from the start of a supply
ramp, where a pull-down gated by vdd is still off and nok follows vdd.} 2130 -10 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2400 -300 0 0 {name=X2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2360 -300 0 0 {name=p218 sig_type=std_logic lab=nok}
C {lab_pin.sym} 2440 -300 0 0 {name=p219 sig_type=std_logic lab=okb}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2600 -300 0 0 {name=X3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2560 -300 0 0 {name=p220 sig_type=std_logic lab=okb}
C {lab_pin.sym} 2640 -300 0 0 {name=p221 sig_type=std_logic lab=bias_ok}
T {kit inverters square up the slow edge of nok} 2400 -260 0 0 0.3 0.3 {}
