v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -900 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -900 -260 0 0 {name=p2 lab=vss}
C {iopin.sym} -900 -220 0 0 {name=p3 lab=rfp}
C {iopin.sym} -900 -180 0 0 {name=p4 lab=rfn}
C {ipin.sym} -900 -140 0 0 {name=p5 lab=code[6:0]}
C {sg13g2_stdcells/sg13g2_buf_1.sym} -400 0 0 0 {name=xbuf0 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -440 0 0 0 {name=l29 sig_type=std_logic lab=code[0]}
C {lab_pin.sym} -360 0 0 0 {name=l30 sig_type=std_logic lab=ctl0}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -400 60 0 0 {name=xinv0 VDD=vbank VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -440 60 0 0 {name=l31 sig_type=std_logic lab=code[0]}
C {lab_pin.sym} -360 60 0 0 {name=l32 sig_type=std_logic lab=ctlb0}
T {1 slices} -440 -40 0 0 0.2 0.2 {}
C {bank_slice.sym} 100 0 0 0 {name=xs0}
C {lab_pin.sym} 20 0 0 0 {name=l37 sig_type=std_logic lab=rfp}
C {lab_pin.sym} 20 20 0 0 {name=l38 sig_type=std_logic lab=rfn}
C {lab_pin.sym} 20 40 0 0 {name=l39 sig_type=std_logic lab=ctl0}
C {lab_pin.sym} 20 60 0 0 {name=l40 sig_type=std_logic lab=ctlb0}
C {lab_pin.sym} 20 80 0 0 {name=l41 sig_type=std_logic lab=vss}
C {sg13g2_stdcells/sg13g2_buf_1.sym} -400 200 0 0 {name=xbuf1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -440 200 0 0 {name=l42 sig_type=std_logic lab=code[1]}
C {lab_pin.sym} -360 200 0 0 {name=l43 sig_type=std_logic lab=ctl1}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -400 260 0 0 {name=xinv1 VDD=vbank VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -440 260 0 0 {name=l44 sig_type=std_logic lab=code[1]}
C {lab_pin.sym} -360 260 0 0 {name=l45 sig_type=std_logic lab=ctlb1}
T {2 slices} -440 160 0 0 0.2 0.2 {}
C {bank_slice.sym} 100 200 0 0 {name=xs1[1:0]}
C {lab_pin.sym} 20 200 0 0 {name=l50 sig_type=std_logic lab=rfp}
C {lab_pin.sym} 20 220 0 0 {name=l51 sig_type=std_logic lab=rfn}
C {lab_pin.sym} 20 240 0 0 {name=l52 sig_type=std_logic lab=ctl1}
C {lab_pin.sym} 20 260 0 0 {name=l53 sig_type=std_logic lab=ctlb1}
C {lab_pin.sym} 20 280 0 0 {name=l54 sig_type=std_logic lab=vss}
C {sg13g2_stdcells/sg13g2_buf_1.sym} -400 400 0 0 {name=xbuf2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -440 400 0 0 {name=l55 sig_type=std_logic lab=code[2]}
C {lab_pin.sym} -360 400 0 0 {name=l56 sig_type=std_logic lab=ctl2}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -400 460 0 0 {name=xinv2 VDD=vbank VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -440 460 0 0 {name=l57 sig_type=std_logic lab=code[2]}
C {lab_pin.sym} -360 460 0 0 {name=l58 sig_type=std_logic lab=ctlb2}
T {4 slices} -440 360 0 0 0.2 0.2 {}
C {bank_slice.sym} 100 400 0 0 {name=xs2[3:0]}
C {lab_pin.sym} 20 400 0 0 {name=l63 sig_type=std_logic lab=rfp}
C {lab_pin.sym} 20 420 0 0 {name=l64 sig_type=std_logic lab=rfn}
C {lab_pin.sym} 20 440 0 0 {name=l65 sig_type=std_logic lab=ctl2}
C {lab_pin.sym} 20 460 0 0 {name=l66 sig_type=std_logic lab=ctlb2}
C {lab_pin.sym} 20 480 0 0 {name=l67 sig_type=std_logic lab=vss}
C {sg13g2_stdcells/sg13g2_buf_2.sym} -400 600 0 0 {name=xbuf3 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -440 600 0 0 {name=l68 sig_type=std_logic lab=code[3]}
C {lab_pin.sym} -360 600 0 0 {name=l69 sig_type=std_logic lab=ctl3}
C {sg13g2_stdcells/sg13g2_inv_2.sym} -400 660 0 0 {name=xinv3 VDD=vbank VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -440 660 0 0 {name=l70 sig_type=std_logic lab=code[3]}
C {lab_pin.sym} -360 660 0 0 {name=l71 sig_type=std_logic lab=ctlb3}
T {8 slices} -440 560 0 0 0.2 0.2 {}
C {bank_slice.sym} 100 600 0 0 {name=xs3[7:0]}
C {lab_pin.sym} 20 600 0 0 {name=l76 sig_type=std_logic lab=rfp}
C {lab_pin.sym} 20 620 0 0 {name=l77 sig_type=std_logic lab=rfn}
C {lab_pin.sym} 20 640 0 0 {name=l78 sig_type=std_logic lab=ctl3}
C {lab_pin.sym} 20 660 0 0 {name=l79 sig_type=std_logic lab=ctlb3}
C {lab_pin.sym} 20 680 0 0 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_stdcells/sg13g2_buf_2.sym} -400 800 0 0 {name=xbuf4 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -440 800 0 0 {name=l81 sig_type=std_logic lab=code[4]}
C {lab_pin.sym} -360 800 0 0 {name=l82 sig_type=std_logic lab=ctl4}
C {sg13g2_stdcells/sg13g2_inv_2.sym} -400 860 0 0 {name=xinv4 VDD=vbank VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -440 860 0 0 {name=l83 sig_type=std_logic lab=code[4]}
C {lab_pin.sym} -360 860 0 0 {name=l84 sig_type=std_logic lab=ctlb4}
T {16 slices} -440 760 0 0 0.2 0.2 {}
C {bank_slice.sym} 100 800 0 0 {name=xs4[15:0]}
C {lab_pin.sym} 20 800 0 0 {name=l89 sig_type=std_logic lab=rfp}
C {lab_pin.sym} 20 820 0 0 {name=l90 sig_type=std_logic lab=rfn}
C {lab_pin.sym} 20 840 0 0 {name=l91 sig_type=std_logic lab=ctl4}
C {lab_pin.sym} 20 860 0 0 {name=l92 sig_type=std_logic lab=ctlb4}
C {lab_pin.sym} 20 880 0 0 {name=l93 sig_type=std_logic lab=vss}
C {sg13g2_stdcells/sg13g2_buf_4.sym} -400 1000 0 0 {name=xbuf5 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -440 1000 0 0 {name=l94 sig_type=std_logic lab=code[5]}
C {lab_pin.sym} -360 1000 0 0 {name=l95 sig_type=std_logic lab=ctl5}
C {sg13g2_stdcells/sg13g2_inv_4.sym} -400 1060 0 0 {name=xinv5 VDD=vbank VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -440 1060 0 0 {name=l96 sig_type=std_logic lab=code[5]}
C {lab_pin.sym} -360 1060 0 0 {name=l97 sig_type=std_logic lab=ctlb5}
T {32 slices} -440 960 0 0 0.2 0.2 {}
C {bank_slice.sym} 100 1000 0 0 {name=xs5[31:0]}
C {lab_pin.sym} 20 1000 0 0 {name=l102 sig_type=std_logic lab=rfp}
C {lab_pin.sym} 20 1020 0 0 {name=l103 sig_type=std_logic lab=rfn}
C {lab_pin.sym} 20 1040 0 0 {name=l104 sig_type=std_logic lab=ctl5}
C {lab_pin.sym} 20 1060 0 0 {name=l105 sig_type=std_logic lab=ctlb5}
C {lab_pin.sym} 20 1080 0 0 {name=l106 sig_type=std_logic lab=vss}
C {sg13g2_stdcells/sg13g2_buf_8.sym} -400 1200 0 0 {name=xbuf6 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -440 1200 0 0 {name=l107 sig_type=std_logic lab=code[6]}
C {lab_pin.sym} -360 1200 0 0 {name=l108 sig_type=std_logic lab=ctl6}
C {sg13g2_stdcells/sg13g2_inv_8.sym} -400 1260 0 0 {name=xinv6 VDD=vbank VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -440 1260 0 0 {name=l109 sig_type=std_logic lab=code[6]}
C {lab_pin.sym} -360 1260 0 0 {name=l110 sig_type=std_logic lab=ctlb6}
T {64 slices} -440 1160 0 0 0.2 0.2 {}
C {bank_slice.sym} 100 1200 0 0 {name=xs6[63:0]}
C {lab_pin.sym} 20 1200 0 0 {name=l115 sig_type=std_logic lab=rfp}
C {lab_pin.sym} 20 1220 0 0 {name=l116 sig_type=std_logic lab=rfn}
C {lab_pin.sym} 20 1240 0 0 {name=l117 sig_type=std_logic lab=ctl6}
C {lab_pin.sym} 20 1260 0 0 {name=l118 sig_type=std_logic lab=ctlb6}
C {lab_pin.sym} 20 1280 0 0 {name=l119 sig_type=std_logic lab=vss}
T {OFF-STATE BIAS} -900 60 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -820 160 0 0 {name=MB l=1u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -800 130 0 0 {name=l120 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -840 160 0 0 {name=l121 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -800 190 0 0 {name=l122 sig_type=std_logic lab=vbank}
C {lab_pin.sym} -800 160 2 0 {name=l123 sig_type=std_logic lab=vss}
T {diode-connected follower from vdd sets the off-state bias, vbank 0.65, 0.79 and 0.92 V at slow_cold, typical and fast_hot; lower would starve the ctlb inverters' PMOS at slow_cold} -900 220 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -820 320 0 0 {name=RB w=0.5e-6 l=20e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -820 290 0 0 {name=l124 sig_type=std_logic lab=vbank}
C {lab_pin.sym} -820 350 0 0 {name=l125 sig_type=std_logic lab=vss}
T {about 60 kohm; the bank draws 15 uW at typical and 29 uW at fast_hot, against 50 uW for bias and drivers} -900 370 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -820 460 0 0 {name=CB model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -820 430 0 0 {name=l126 sig_type=std_logic lab=vbank}
C {lab_pin.sym} -820 490 0 0 {name=l127 sig_type=std_logic lab=vss}
T {1.4 pF holds vbank while up to 63 slices turn off at once} -900 510 0 0 0.2 0.2 {}
