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
C {iopin.sym} -600 -60 0 0 {name=p_g0 lab=g0}
C {ipin.sym} -600 -100 0 0 {name=p_gate lab=g0_gate}
C {sg13g2_pr/cap_cmim.sym} -400 0 0 0 {name=C1 model=cap_cmim w=4.5e-6 l=4.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -400 -30 0 0 {name=l1 lab=in}
C {lab_pin.sym} -400 30 0 0 {name=l2 lab=g0}
T {about 30 fF, four times the gate side} -370 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -300 0 0 0 {name=R1 w=0.5e-6 l=7e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 -30 0 0 {name=l3 lab=in}
C {lab_pin.sym} -300 30 0 0 {name=l4 lab=g0}
T {about 20k, kept short so its capacitance stays off in} -270 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -200 0 0 0 {name=R2 w=0.5e-6 l=34e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 -30 0 0 {name=l5 lab=o0}
C {lab_pin.sym} -200 30 0 0 {name=l6 lab=g0}
T {100k drain-gate bias, well above the input reactance} -170 -10 0 0 0.2 0.2 {}
C {capa.sym} -400 200 0 0 {name=C2 m=1 value=0.5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} -400 170 0 0 {name=l7 lab=in}
C {lab_pin.sym} -400 230 0 0 {name=l8 lab=vss}
T {wire estimate} -370 190 0 0 0.2 0.2 {}
C {capa.sym} -300 200 0 0 {name=C3 m=1 value=0.3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} -300 170 0 0 {name=l9 lab=g0}
C {lab_pin.sym} -300 230 0 0 {name=l10 lab=vss}
T {wire estimate} -270 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -200 0 0 {name=R3 w=0.5e-6 l=11e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -230 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 0 -170 0 0 {name=l12 lab=o0}
T {about 6k, gain near 3 at 1.9 GHz} 30 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=M2 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l13 lab=o0}
C {lab_pin.sym} 20 -70 0 0 {name=l14 lab=s1}
C {lab_pin.sym} -20 -100 0 0 {name=l15 lab=en}
C {lab_pin.sym} 20 -100 0 0 {name=l16 lab=vss}
T {cascode and enable, removes the Miller load on g0} 40 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l17 lab=s1}
C {lab_pin.sym} 20 30 0 0 {name=l18 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l19 lab=g0_gate}
C {lab_pin.sym} 20 0 0 0 {name=l20 lab=vss}
T {strong inversion even at slow_cold} 40 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 -200 0 0 {name=R4 w=0.5e-6 l=8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -230 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 300 -170 0 0 {name=l22 lab=o3}
T {about 4.4k, 0.73 of R7. M3 copies the current of M7, so with no input o3 rests
130 to 250 mV above the trip point of x1 and ck1 stays low. Kept well above mismatch,
which moves o3 by about 25 mV (one sigma). At two thirds of R7 the margin was larger,
but the chain missed 0.1 V peak at 2.4 GHz, slow_cold.} 330 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -100 0 0 {name=M4 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -130 0 0 {name=l23 lab=o3}
C {lab_pin.sym} 320 -70 0 0 {name=l24 lab=s2}
C {lab_pin.sym} 280 -100 0 0 {name=l25 lab=en}
C {lab_pin.sym} 320 -100 0 0 {name=l26 lab=vss}
T {cascode and enable} 340 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M3 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l27 lab=s2}
C {lab_pin.sym} 320 30 0 0 {name=l28 lab=vss}
C {lab_pin.sym} 280 0 0 0 {name=l29 lab=o2}
C {lab_pin.sym} 320 0 0 0 {name=l30 lab=vss}
T {equal to M7} 340 -10 0 0 0.2 0.2 {}
C {capa.sym} 0 200 0 0 {name=C5 m=1 value=0.5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 0 170 0 0 {name=l31 lab=o0}
C {lab_pin.sym} 0 230 0 0 {name=l32 lab=vss}
T {wire estimate} 30 190 0 0 0.2 0.2 {}
C {capa.sym} 300 200 0 0 {name=C6 m=1 value=0.5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 300 170 0 0 {name=l33 lab=o1}
C {lab_pin.sym} 300 230 0 0 {name=l34 lab=vss}
T {wire estimate} 330 190 0 0 0.2 0.2 {}
T {With en low every cascode is off and the loads pull o0 to o3, g0 to g2 and in to vdd, so ck1 stays low and no current flows.} -400 300 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 600 0 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 560 0 0 0 {name=l35 lab=o3}
C {lab_pin.sym} 640 0 0 0 {name=l36 lab=ck1}
T {inv_4, an inv_1 left ck1 short of the rail at slow_cold} 560 40 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 600 -300 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 560 -300 0 0 {name=l37 lab=en}
C {lab_pin.sym} 640 -300 0 0 {name=l38 lab=enb}
C {capa.sym} 700 100 0 0 {name=C4 m=1 value=1f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 700 70 0 0 {name=l39 lab=ck1}
C {lab_pin.sym} 700 130 0 0 {name=l40 lab=vss}
T {wire estimate} 730 90 0 0 0.2 0.2 {}
C {tspc_div2.sym} 900 0 0 0 {name=x3}
C {lab_pin.sym} 840 0 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 840 20 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 840 40 0 0 {name=l43 lab=ck1}
C {lab_pin.sym} 840 60 0 0 {name=l44 lab=enb}
C {lab_pin.sym} 960 0 0 0 {name=l45 lab=ck2}
C {tspc_div2.sym} 1100 0 0 0 {name=x4}
C {lab_pin.sym} 1040 0 0 0 {name=l46 lab=vdd}
C {lab_pin.sym} 1040 20 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1040 40 0 0 {name=l48 lab=ck2}
C {lab_pin.sym} 1040 60 0 0 {name=l49 lab=enb}
C {lab_pin.sym} 1160 0 0 0 {name=l50 lab=ck3}
C {tspc_div2.sym} 1300 0 0 0 {name=x5}
C {lab_pin.sym} 1240 0 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 1240 20 0 0 {name=l52 lab=vss}
C {lab_pin.sym} 1240 40 0 0 {name=l53 lab=ck3}
C {lab_pin.sym} 1240 60 0 0 {name=l54 lab=enb}
C {lab_pin.sym} 1360 0 0 0 {name=l55 lab=ck4}
C {tspc_div2.sym} 1500 0 0 0 {name=x6}
C {lab_pin.sym} 1440 0 0 0 {name=l56 lab=vdd}
C {lab_pin.sym} 1440 20 0 0 {name=l57 lab=vss}
C {lab_pin.sym} 1440 40 0 0 {name=l58 lab=ck4}
C {lab_pin.sym} 1440 60 0 0 {name=l59 lab=enb}
C {lab_pin.sym} 1560 0 0 0 {name=l60 lab=ck5}
C {tspc_div2.sym} 1700 0 0 0 {name=x7}
C {lab_pin.sym} 1640 0 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 1640 20 0 0 {name=l62 lab=vss}
C {lab_pin.sym} 1640 40 0 0 {name=l63 lab=ck5}
C {lab_pin.sym} 1640 60 0 0 {name=l64 lab=enb}
C {lab_pin.sym} 1760 0 0 0 {name=l65 lab=q5}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 2000 200 0 0 {name=x8 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1960 200 0 0 {name=l66 lab=q5}
C {lab_pin.sym} 2040 200 0 0 {name=l67 lab=out}
T {all five stages are equal, the later ones run slower} 900 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 400 0 0 {name=M9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 370 0 0 {name=l70 lab=vdd}
C {lab_pin.sym} -280 430 0 0 {name=l71 lab=in}
C {lab_pin.sym} -320 400 0 0 {name=l72 lab=vdd}
C {lab_pin.sym} -280 400 0 0 {name=l73 lab=vdd}
T {Clamp, off while en is high. With en low the tank's swing rides on vdd at in, and M9 clips
its peaks, so in and g0 settle below vdd and M1's gate stays under 1.65 V. At 2 um it adds
about 1.5 fF to in, and 1 um left 20 mV less margin.} -260 390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 400 0 0 {name=C7 model=cap_cmim w=4.5e-6 l=4.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 0 {name=l74 lab=o0}
C {lab_pin.sym} 0 430 0 0 {name=l75 lab=g1}
T {about 30 fF, as C1} 30 390 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 100 400 0 0 {name=R6 w=0.5e-6 l=34e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 370 0 0 {name=l76 lab=o1}
C {lab_pin.sym} 100 430 0 0 {name=l77 lab=g1}
T {as R2} 130 390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 400 0 0 {name=R5 w=0.5e-6 l=11e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 370 0 0 {name=l78 lab=vdd}
C {lab_pin.sym} 200 430 0 0 {name=l79 lab=o1}
T {as R3} 230 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 500 0 0 {name=M6 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 470 0 0 {name=l80 lab=o1}
C {lab_pin.sym} 320 530 0 0 {name=l81 lab=s3}
C {lab_pin.sym} 280 500 0 0 {name=l82 lab=en}
C {lab_pin.sym} 320 500 0 0 {name=l83 lab=vss}
T {cascode and enable} 340 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 600 0 0 {name=M5 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 570 0 0 {name=l84 lab=s3}
C {lab_pin.sym} 320 630 0 0 {name=l85 lab=vss}
C {lab_pin.sym} 280 600 0 0 {name=l86 lab=g1_gate}
C {lab_pin.sym} 320 600 0 0 {name=l87 lab=vss}
T {Gain stage, a copy of the first. AC coupled and biased drain to gate,
so no offset builds up along the chain.} 340 590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 400 0 0 {name=C8 model=cap_cmim w=4.5e-6 l=4.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 370 0 0 {name=l88 lab=o1}
C {lab_pin.sym} 600 430 0 0 {name=l89 lab=g2}
T {as C7} 630 390 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 700 400 0 0 {name=R8 w=0.5e-6 l=34e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 370 0 0 {name=l90 lab=o2}
C {lab_pin.sym} 700 430 0 0 {name=l91 lab=g2}
T {as R2} 730 390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 400 0 0 {name=R7 w=0.5e-6 l=11e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 370 0 0 {name=l92 lab=vdd}
C {lab_pin.sym} 800 430 0 0 {name=l93 lab=o2}
T {as R3} 830 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 500 0 0 {name=M8 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 470 0 0 {name=l94 lab=o2}
C {lab_pin.sym} 920 530 0 0 {name=l95 lab=s4}
C {lab_pin.sym} 880 500 0 0 {name=l96 lab=en}
C {lab_pin.sym} 920 500 0 0 {name=l97 lab=vss}
T {cascode and enable} 940 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 600 0 0 {name=M7 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 570 0 0 {name=l98 lab=s4}
C {lab_pin.sym} 920 630 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 880 600 0 0 {name=l100 lab=g2_gate}
C {lab_pin.sym} 920 600 0 0 {name=l101 lab=vss}
T {Second copy. Two gain stages ahead of the offset stage bring the
threshold from 0.2 to under 0.1 V peak at the tap's source.} 940 590 0 0 0.2 0.2 {}
C {capa.sym} 0 700 0 0 {name=C9 m=1 value=0.3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 0 670 0 0 {name=l102 lab=g1}
C {lab_pin.sym} 0 730 0 0 {name=l103 lab=vss}
T {wire estimate} 30 690 0 0 0.2 0.2 {}
C {capa.sym} 100 700 0 0 {name=C10 m=1 value=0.3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 100 670 0 0 {name=l104 lab=g2}
C {lab_pin.sym} 100 730 0 0 {name=l105 lab=vss}
T {wire estimate} 130 690 0 0 0.2 0.2 {}
C {capa.sym} 200 700 0 0 {name=C11 m=1 value=0.5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 200 670 0 0 {name=l106 lab=o2}
C {lab_pin.sym} 200 730 0 0 {name=l107 lab=vss}
T {wire estimate} 230 690 0 0 0.2 0.2 {}
C {capa.sym} 300 700 0 0 {name=C12 m=1 value=0.5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 300 670 0 0 {name=l108 lab=o3}
C {lab_pin.sym} 300 730 0 0 {name=l109 lab=vss}
T {wire estimate} 330 690 0 0 0.2 0.2 {}
C {iopin.sym} -600 500 0 0 {name=p_g1 lab=g1}
C {ipin.sym} -600 540 0 0 {name=p_g1_gate lab=g1_gate}
C {iopin.sym} -600 580 0 0 {name=p_g2 lab=g2}
C {ipin.sym} -600 620 0 0 {name=p_g2_gate lab=g2_gate}
T {The gain stages' loops close in the wrapper, M5's gate on g1 and M7's on g2, so the stability
testbench can open each one.} -560 660 0 0 0.2 0.2 {}
