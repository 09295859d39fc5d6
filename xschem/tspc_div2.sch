v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -200 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -300 -160 0 0 {name=p_vss lab=vss}
C {ipin.sym} -300 -120 0 0 {name=p_clk lab=clk}
C {ipin.sym} -300 -80 0 0 {name=p_clr lab=clr}
C {opin.sym} -300 -40 0 0 {name=p_q lab=q}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=M1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -70 0 0 {name=l1 lab=n1}
C {lab_pin.sym} 20 -130 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} -20 -100 0 0 {name=l3 lab=q}
C {lab_pin.sym} 20 -100 0 0 {name=l4 lab=vdd}
T {data pull-up} 40 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l5 lab=x}
C {lab_pin.sym} 20 -30 0 0 {name=l6 lab=n1}
C {lab_pin.sym} -20 0 0 0 {name=l7 lab=clk}
C {lab_pin.sym} 20 0 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l9 lab=x}
C {lab_pin.sym} 20 130 0 0 {name=l10 lab=vss}
C {lab_pin.sym} -20 100 0 0 {name=l11 lab=q}
C {lab_pin.sym} 20 100 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -100 0 0 {name=M4 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -70 0 0 {name=l13 lab=y}
C {lab_pin.sym} 320 -130 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 280 -100 0 0 {name=l15 lab=clk}
C {lab_pin.sym} 320 -100 0 0 {name=l16 lab=vdd}
T {precharge, sized for 2.4 GHz at slow_cold} 340 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M5 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l17 lab=y}
C {lab_pin.sym} 320 30 0 0 {name=l18 lab=n2}
C {lab_pin.sym} 280 0 0 0 {name=l19 lab=x}
C {lab_pin.sym} 320 0 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=M6 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 70 0 0 {name=l21 lab=n2}
C {lab_pin.sym} 320 130 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 280 100 0 0 {name=l23 lab=clk}
C {lab_pin.sym} 320 100 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=M7 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -70 0 0 {name=l25 lab=q}
C {lab_pin.sym} 620 -130 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 580 -100 0 0 {name=l27 lab=y}
C {lab_pin.sym} 620 -100 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M8 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l29 lab=q}
C {lab_pin.sym} 620 30 0 0 {name=l30 lab=n3}
C {lab_pin.sym} 580 0 0 0 {name=l31 lab=clk}
C {lab_pin.sym} 620 0 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=M9 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 0 {name=l33 lab=n3}
C {lab_pin.sym} 620 130 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 580 100 0 0 {name=l35 lab=y}
C {lab_pin.sym} 620 100 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=M10 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l37 lab=q}
C {lab_pin.sym} 920 30 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 880 0 0 0 {name=l39 lab=clr}
C {lab_pin.sym} 920 0 0 0 {name=l40 lab=vss}
T {clears q while disabled, minimum size} 940 -10 0 0 0.2 0.2 {}
T {q feeds back as data, so q toggles on every rising clk edge} -300 250 0 0 0.2 0.2 {}
