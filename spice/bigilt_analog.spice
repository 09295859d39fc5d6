* bigilt_analog: every analog block, the coil and the drivers, no logic
.subckt bigilt_analog vdd vpo vss rfp rfn xin xout en
+ code[6] code[5] code[4] code[3] code[2] code[1] code[0] pwr[2] pwr[1] pwr[0]
+ po_on inj_on po_ps_on ref_ps_on po_div ref_div bias_ok ref_ok lscale=1

* TANK
xcoil rfp rfn vpo coil lscale={lscale}
xcore vdd vss rfp rfn vb_po vb_inj xin xout foot_m foot1 foot2 foot4 foot_inj
+ code[6] code[5] code[4] code[3] code[2] code[1] code[0] po_tap core

* SUPPLY DECOUPLING
* vpo: 101 pF holds the centre tap through the keying step and the PO's second-harmonic current.
* vdd: 19 pF for the reference, bias and foot-switch drivers.
xdecpo vpo vss cap_cmim w=50u l=50u m=27
xdecdd vdd vss cap_cmim w=50u l=50u m=5

* REFERENCE AND BIAS
xbias vdd vss en vbp vbn vb_po vb_inj bias_ok bias
xpierce vdd vss xin xout vbp vbn pierce
xrefdet vdd vss en xout vbp ref_ok refdet

* PRESCALERS
* The reference prescaler sees xout through 20 fF, the PO one sees rfp through the core's tap.
xcref xout ref_tap cap_cmim w=3.65u l=3.65u m=1
xps_po vdd vss po_ps_on po_tap po_div prescaler
xps_ref vdd vss ref_ps_on ref_tap ref_div prescaler

* FOOT SWITCH DRIVERS
* Each pair's foot gate is a 48 to 96 um NMOS, so a 16x buffer keeps the keying edge near 100 ps.
xand1 pwr_on1 po_on pwr[0] vdd vss sg13g2_and2_1
xand2 pwr_on2 po_on pwr[1] vdd vss sg13g2_and2_1
xand4 pwr_on4 po_on pwr[2] vdd vss sg13g2_and2_1
xbufm foot_m po_on vdd vss sg13g2_buf_16
xbuf1 foot1 pwr_on1 vdd vss sg13g2_buf_4
xbuf2 foot2 pwr_on2 vdd vss sg13g2_buf_8
xbuf4 foot4 pwr_on4 vdd vss sg13g2_buf_16
xbufi foot_inj inj_on vdd vss sg13g2_buf_2
.ends bigilt_analog
