v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=en}
C {iopin.sym} -400 -310 0 0 {name=p4 lab=xout}
C {ipin.sym} -400 -280 0 0 {name=p5 lab=vbp}
C {opin.sym} -400 -250 0 0 {name=p6 lab=ref_ok}
T {REPLICA BIAS} 0 -560 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=MPB l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -370 0 0 {name=l2 sig_type=std_logic lab=rb}
C {lab_pin.sym} -20 -400 0 0 {name=l3 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 -400 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {0.24 uA at typical, 1/25 of the bias unit} 40 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -250 0 0 {name=MNB l=0.25u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -280 0 0 {name=l5 sig_type=std_logic lab=rb}
C {lab_pin.sym} 20 -220 0 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 -250 0 0 {name=l7 sig_type=std_logic lab=rb}
C {lab_pin.sym} 20 -250 0 0 {name=l8 sig_type=std_logic lab=vss}
T {W/L 20 at 0.24 uA keeps this replica of MR deep in weak inversion at every corner, with a small gate} 40 -270 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 -100 0 0 {name=CB model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -130 0 0 {name=l9 sig_type=std_logic lab=rb}
C {lab_pin.sym} 0 -70 0 0 {name=l10 sig_type=std_logic lab=vss}
T {0.1 pF, keeps the ripple fed back through RG off rb} 30 -110 0 0 0.3 0.3 {}
T {RECTIFIER} 0 20 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 0 150 0 0 {name=CC model=cap_cmim w=4.5u l=4.5u m=1 spiceprefix=X}
C {lab_pin.sym} 0 120 0 0 {name=l11 sig_type=std_logic lab=xout}
C {lab_pin.sym} 0 180 0 0 {name=l12 sig_type=std_logic lab=gr}
T {30 fF, about 3/4 of the xout swing reaches the gate} 30 140 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 0 300 0 0 {name=RG w=0.5u l=10u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 270 0 0 {name=l13 sig_type=std_logic lab=rb}
C {lab_pin.sym} 0 330 0 0 {name=l14 sig_type=std_logic lab=gr}
T {30 kohm, gr follows rb within 1 ns, so slow moves of xout do not reach MR} 30 290 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 450 0 0 {name=MR l=0.25u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 420 0 0 {name=l15 sig_type=std_logic lab=det}
C {lab_pin.sym} 20 480 0 0 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 450 0 0 {name=l17 sig_type=std_logic lab=gr}
C {lab_pin.sym} 20 450 0 0 {name=l18 sig_type=std_logic lab=vss}
T {rest current equals MNR's, and its mean current grows with the swing} 40 430 0 0 0.3 0.3 {}
T {REFERENCE CURRENT} 900 -560 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -250 0 0 {name=MNR l=0.25u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -280 0 0 {name=l19 sig_type=std_logic lab=pr}
C {lab_pin.sym} 920 -220 0 0 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 -250 0 0 {name=l21 sig_type=std_logic lab=rb}
C {lab_pin.sym} 920 -250 0 0 {name=l22 sig_type=std_logic lab=vss}
T {copy of MR at the same gate level} 940 -270 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -400 0 0 {name=MPD1 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -430 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 -370 0 0 {name=l24 sig_type=std_logic lab=pr}
C {lab_pin.sym} 880 -400 0 0 {name=l25 sig_type=std_logic lab=pr}
C {lab_pin.sym} 920 -400 0 0 {name=l26 sig_type=std_logic lab=vdd}
T {1 um square units for matching at 0.3 uA, two in the diode} 940 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -400 0 0 {name=MPD2 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -430 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 -370 0 0 {name=l28 sig_type=std_logic lab=pr}
C {lab_pin.sym} 1280 -400 0 0 {name=l29 sig_type=std_logic lab=pr}
C {lab_pin.sym} 1320 -400 0 0 {name=l30 sig_type=std_logic lab=vdd}
T {as MPD1} 1340 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -100 0 0 {name=MPS1 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -130 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 -70 0 0 {name=l32 sig_type=std_logic lab=det}
C {lab_pin.sym} 880 -100 0 0 {name=l33 sig_type=std_logic lab=pr}
C {lab_pin.sym} 920 -100 0 0 {name=l34 sig_type=std_logic lab=vdd}
T {four units into det, so det falls once MR carries twice its rest current} 940 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -100 0 0 {name=MPS2 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -130 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 -70 0 0 {name=l36 sig_type=std_logic lab=det}
C {lab_pin.sym} 1280 -100 0 0 {name=l37 sig_type=std_logic lab=pr}
C {lab_pin.sym} 1320 -100 0 0 {name=l38 sig_type=std_logic lab=vdd}
T {as MPS1} 1340 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -100 0 0 {name=MPS3 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -130 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1720 -70 0 0 {name=l40 sig_type=std_logic lab=det}
C {lab_pin.sym} 1680 -100 0 0 {name=l41 sig_type=std_logic lab=pr}
C {lab_pin.sym} 1720 -100 0 0 {name=l42 sig_type=std_logic lab=vdd}
T {as MPS1} 1740 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -100 0 0 {name=MPS4 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -130 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 -70 0 0 {name=l44 sig_type=std_logic lab=sw}
C {lab_pin.sym} 2080 -100 0 0 {name=l45 sig_type=std_logic lab=pr}
C {lab_pin.sym} 2120 -100 0 0 {name=l46 sig_type=std_logic lab=vdd}
T {as MPS1, switched} 2140 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 50 0 0 {name=MPH l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 20 0 0 {name=l47 sig_type=std_logic lab=sw}
C {lab_pin.sym} 2120 80 0 0 {name=l48 sig_type=std_logic lab=det}
C {lab_pin.sym} 2080 50 0 0 {name=l49 sig_type=std_logic lab=fb}
C {lab_pin.sym} 2120 50 0 0 {name=l50 sig_type=std_logic lab=vdd}
T {drops one unit once fb is high, hold at 1.5 units} 2140 30 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 900 150 0 0 {name=CF model=cap_cmim w=4.5u l=4.5u m=1 spiceprefix=X}
C {lab_pin.sym} 900 120 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 180 0 0 {name=l52 sig_type=std_logic lab=det}
T {30 fF to vdd filters the ripple, and discharged it means no amplitude} 930 140 0 0 0.3 0.3 {}
T {Because MR and MNR are the same device at the same gate level, their leakage keeps the
ratio too. With the bias off (vbp at vdd, rb near 0) the sources still pull det up twice as hard
as MR pulls it down, so det stays at vdd through a supply ramp at any rate. The trip is at 2
units and the hold at 1.5 units, which the running reference exceeds many times over.} 900 260 0 0 0.3 0.3 {}
T {RESET AND OUTPUT} 2600 -560 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -400 0 0 {name=MPR l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -430 0 0 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2620 -370 0 0 {name=l54 sig_type=std_logic lab=det}
C {lab_pin.sym} 2580 -400 0 0 {name=l55 sig_type=std_logic lab=en}
C {lab_pin.sym} 2620 -400 0 0 {name=l56 sig_type=std_logic lab=vdd}
T {minimum size, clears det to vdd while en is low} 2640 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -250 0 0 {name=MPF l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -280 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2220 -220 0 0 {name=l58 sig_type=std_logic lab=fb}
C {lab_pin.sym} 2180 -250 0 0 {name=l59 sig_type=std_logic lab=det}
C {lab_pin.sym} 2220 -250 0 0 {name=l60 sig_type=std_logic lab=vdd}
T {strong, for a high trip point, so the hysteresis} 2240 -270 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -100 0 0 {name=MNF l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -130 0 0 {name=l61 sig_type=std_logic lab=fb}
C {lab_pin.sym} 2220 -70 0 0 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2180 -100 0 0 {name=l63 sig_type=std_logic lab=det}
C {lab_pin.sym} 2220 -100 0 0 {name=l64 sig_type=std_logic lab=vss}
T {weak; acts early and det falls fast} 2240 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -250 0 0 {name=MPX l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -280 0 0 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2620 -220 0 0 {name=l66 sig_type=std_logic lab=hit}
C {lab_pin.sym} 2580 -250 0 0 {name=l67 sig_type=std_logic lab=det}
C {lab_pin.sym} 2620 -250 0 0 {name=l68 sig_type=std_logic lab=vdd}
T {with MNX, a trip point near half of vdd} 2640 -270 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 -100 0 0 {name=MNX l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 -130 0 0 {name=l69 sig_type=std_logic lab=hit}
C {lab_pin.sym} 2620 -70 0 0 {name=l70 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2580 -100 0 0 {name=l71 sig_type=std_logic lab=det}
C {lab_pin.sym} 2620 -100 0 0 {name=l72 sig_type=std_logic lab=vss}
T {with MPX} 2640 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -250 0 0 {name=MPO1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -280 0 0 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3020 -220 0 0 {name=l74 sig_type=std_logic lab=hitb}
C {lab_pin.sym} 2980 -250 0 0 {name=l75 sig_type=std_logic lab=hit}
C {lab_pin.sym} 3020 -250 0 0 {name=l76 sig_type=std_logic lab=vdd}
T {strong, for a high trip point} 3040 -270 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -100 0 0 {name=MNO1 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -130 0 0 {name=l77 sig_type=std_logic lab=hitb}
C {lab_pin.sym} 3020 -70 0 0 {name=l78 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2980 -100 0 0 {name=l79 sig_type=std_logic lab=hit}
C {lab_pin.sym} 3020 -100 0 0 {name=l80 sig_type=std_logic lab=vss}
T {weak} 3040 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 -250 0 0 {name=MPO2 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 -280 0 0 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3420 -220 0 0 {name=l82 sig_type=std_logic lab=ref_ok}
C {lab_pin.sym} 3380 -250 0 0 {name=l83 sig_type=std_logic lab=hitb}
C {lab_pin.sym} 3420 -250 0 0 {name=l84 sig_type=std_logic lab=vdd}
T {weak, for a low trip point} 3440 -270 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 -100 0 0 {name=MNO2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 -130 0 0 {name=l85 sig_type=std_logic lab=ref_ok}
C {lab_pin.sym} 3420 -70 0 0 {name=l86 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3380 -100 0 0 {name=l87 sig_type=std_logic lab=hitb}
C {lab_pin.sym} 3420 -100 0 0 {name=l88 sig_type=std_logic lab=vss}
T {strong} 3440 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 2600 100 0 0 {name=CH model=cap_cmim w=3.65u l=3.65u m=1 spiceprefix=X}
C {lab_pin.sym} 2600 70 0 0 {name=l89 sig_type=std_logic lab=hit}
C {lab_pin.sym} 2600 130 0 0 {name=l90 sig_type=std_logic lab=vss}
T {20 fF each, so that in a fast supply ramp} 2630 90 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 3000 100 0 0 {name=CHB model=cap_cmim w=3.65u l=3.65u m=1 spiceprefix=X}
C {lab_pin.sym} 3000 70 0 0 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3000 130 0 0 {name=l92 sig_type=std_logic lab=hitb}
T {every node follows the rail of no amplitude} 3030 90 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 3400 100 0 0 {name=CO model=cap_cmim w=3.65u l=3.65u m=1 spiceprefix=X}
C {lab_pin.sym} 3400 70 0 0 {name=l93 sig_type=std_logic lab=ref_ok}
C {lab_pin.sym} 3400 130 0 0 {name=l94 sig_type=std_logic lab=vss}
T {before its devices conduct} 3430 90 0 0 0.3 0.3 {}
T {hit's stage trips near half of vdd, hitb's high and ref_ok's low, so that a level between the rails,
as below about 0.4 V of vdd, reads as no amplitude at every stage. det rests at 0.7 to 0.8 of vdd
before the bias runs, so hit's stage is not placed higher.} 2600 220 0 0 0.3 0.3 {}
T {THRESHOLD} 0 700 0 0 0.4 0.4 {}
T {A trip at twice the rest current puts the static threshold at 0.099 V peak on xout at typical,
0.086 V at slow_cold and 0.123 V at fast_hot (0.080 to 0.104 V over eight mismatch samples at typical).
The reference's envelope grows by e in 75 to 105 ns near the release, so det trails it by tens of ns
and ref_ok rises at 0.13 to 0.15 V at every corner. That is at least 1.6 times the 0.08 V the reference
prescaler needs and 1.5 times below the smallest settled swing (0.22 V at fast_hot). With the motional
arm open, the bias start and the supply ramp move MR's gate by less than 3 mV.} 0 740 0 0 0.3 0.3 {}
T {Junction areas and perimeters are left to the kit's model, which computes them from w and ng.} 0 980 0 0 0.3 0.3 {}
