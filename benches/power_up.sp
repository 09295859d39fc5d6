* Power-up of the reference side of the IP with the controller, from a supply ramp or an en edge.
* The deck sets ramp (1: vdd ramps over 1 us with en tied to it through 10 kohm; 0: vdd settled and
* en rising at ton) and defines power_up_ctrl, the controller's build in d_cosim. The PO is not in
* this run, so po_div rests low and the run ends before the first window.

* SUPPLY AND ENABLE
vdd vdd 0 pwl(0 {vdd*(1-ramp)} 1u {vdd})
.param tramp = {ramp > 0.5 ? 1u : ton/2}
ven ens 0 pwl(0 0 {tramp} {vdd*ramp} {ton} {vdd*ramp} {ton+100p} {vdd})
ren ens en 10k
vpo vpo 0 pwl(0 {vpo*(1-ramp)} 1u {vpo})
vkey key 0 0
vpo_div po_div 0 0
vpwr2 pwr2 0 {vdd}
vpwr1 pwr1 0 {vdd}
vpwr0 pwr0 0 {vdd}

* REFERENCE
.param fser = 1.874e9
.param cmotion = 26f
.param lmotion = {1/(4*3.14159265*3.14159265*fser*fser*cmotion)}
xbias vdd 0 en vbp vbn vb_po vb_inj bias_ok bias
xref vdd 0 xin xout vbp vbn pierce
c0 xin xout 0.5p
lm xin nm1 {lmotion}
cm nm1 nm2 {cmotion}
rm nm2 xout 3.2

* LOADS AND RELEASE
* Injection off, as in calibration. The detector's ref_ok releases the controller's reset and,
* through the controller's ref_ps_on, the reference prescaler.
xinj vpo vpo 0 vb_inj xin xout inj_on inj
xdet vdd 0 en xout vbp ref_ok refdet
xcref xout ref_tap cap_cmim w=3.65u l=3.65u m=1
xps vdd 0 ref_ps_on ref_tap ref_div prescaler
cref_div ref_div 0 5f

* CONTROLLER
* The bridges of the whole IP: inputs read at half of vdd 50 ps late, outputs with 50 ps edges
* into a sg13g2_buf_1 on vdd.
aread [en bias_ok ref_ok key pwr2 pwr1 pwr0 ref_div po_div]
+ [en_d bias_ok_d ref_ok_d key_d pwr2_d pwr1_d pwr0_d ref_div_d po_div_d] power_up_read
actrl [en_d bias_ok_d ref_ok_d key_d pwr2_d pwr1_d pwr0_d ref_div_d po_div_d]
+ [code6_d code5_d code4_d code3_d code2_d code1_d code0_d ready_d error_d po_on_d inj_on_d po_ps_on_d
+ ref_ps_on_d pwr_held2_d pwr_held1_d pwr_held0_d] power_up_ctrl
adrive [code6_d ready_d error_d po_on_d inj_on_d po_ps_on_d ref_ps_on_d]
+ [code6_a ready_a error_a po_on_a inj_on_a po_ps_on_a ref_ps_on_a] power_up_drive
xcode6 code6 code6_a vdd 0 sg13g2_buf_1
xready ready ready_a vdd 0 sg13g2_buf_1
xerror error error_a vdd 0 sg13g2_buf_1
xpo_on po_on po_on_a vdd 0 sg13g2_buf_1
xinj_on inj_on inj_on_a vdd 0 sg13g2_buf_1
xpo_ps_on po_ps_on po_ps_on_a vdd 0 sg13g2_buf_1
xref_ps_on ref_ps_on ref_ps_on_a vdd 0 sg13g2_buf_1
.model power_up_read adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p
.model power_up_drive dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p
