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
C {sg13g2_pr/rppd.sym} 300 -200 0 0 {name=R4 w=0.5e-6 l=7.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -230 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 300 -170 0 0 {name=l22 lab=o1}
T {about 4k, two thirds of R3. M3 copies the current of M1, so with no input o1 rests
160 to 270 mV above the trip point of x1 and ck1 stays low. Kept well above mismatch,
which moves o1 by about 25 mV (one sigma).} 330 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -100 0 0 {name=M4 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -130 0 0 {name=l23 lab=o1}
C {lab_pin.sym} 320 -70 0 0 {name=l24 lab=s2}
C {lab_pin.sym} 280 -100 0 0 {name=l25 lab=en}
C {lab_pin.sym} 320 -100 0 0 {name=l26 lab=vss}
T {cascode and enable} 340 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M3 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l27 lab=s2}
C {lab_pin.sym} 320 30 0 0 {name=l28 lab=vss}
C {lab_pin.sym} 280 0 0 0 {name=l29 lab=o0}
C {lab_pin.sym} 320 0 0 0 {name=l30 lab=vss}
T {equal to M1} 340 -10 0 0 0.2 0.2 {}
C {capa.sym} 0 200 0 0 {name=C5 m=1 value=0.5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 0 170 0 0 {name=l31 lab=o0}
C {lab_pin.sym} 0 230 0 0 {name=l32 lab=vss}
T {wire estimate} 30 190 0 0 0.2 0.2 {}
C {capa.sym} 300 200 0 0 {name=C6 m=1 value=0.5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 300 170 0 0 {name=l33 lab=o1}
C {lab_pin.sym} 300 230 0 0 {name=l34 lab=vss}
T {wire estimate} 330 190 0 0 0.2 0.2 {}
T {With en low both cascodes are off and the loads pull o0, g0 and o1 to vdd, so ck1 stays low and no current flows.} -400 300 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 600 0 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 560 0 0 0 {name=l35 lab=o1}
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
