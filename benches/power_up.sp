power-up from a supply ramp with en tied high, bias and reference to the controller's first window
* The reference prescaler runs from ref_ps_on and clocks the controller, whose flops start unknown.
* The PO is not in this run, so po_div rests low. A fixed 50 ps step, as in the startup bench: it
* reads the reference 3% low and does not resolve a prescaler stage that toggles on its own.
* ref_ok comes from a source at 3 us, after the slowest start-up of the startup bench (2.39 us),
* until the amplitude detector at xout is placed here.
.param fser = 1.874e9
.param cmotion = 26f
.param lmotion = {1/(4*3.14159265*3.14159265*fser*fser*cmotion)}

* SUPPLY, en tied to it through 10 kohm
vdd vdd 0 pwl(0 0 1u {vdd})
ren vdd en 10k
vpo vpo 0 pwl(0 0 1u {vpo})
vkey key 0 0
vpo_div po_div 0 0
vref_ok ref_ok 0 pwl(0 0 3u 0 3.05u {vdd})
vpwr2 pwr2 0 {vdd}
vpwr1 pwr1 0 0
vpwr0 pwr0 0 {vdd}

* REFERENCE
xbias vdd 0 en vbp vbn vb_po vb_inj bias_ok bias
xref vdd 0 xin xout vbp vbn pierce
c0 xin xout 0.5p
lm xin nm1 {lmotion}
cm nm1 nm2 {cmotion}
rm nm2 xout 3.2

* LOADS, injection off as in calibration
xinj vpo vpo 0 vb_inj xin xout inj_on inj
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
.model power_up_ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/bigilt_ctrl.vvp"] delay=10p

.option method=trap trtol=1000
.control
set num_threads=1
* ngspice cuts trtol to 1 in a circuit with XSPICE devices unless xtrtol is set.
set xtrtol=1000
save v(vdd) v(bias_ok) v(ref_div) v(ref_ps_on) v(po_ps_on) v(code6) v(ready) v(po_on)
tran 50p 30u 0 50p
meas tran vsupply avg v(vdd) from=20u to=30u
let half = vsupply/2
meas tran tok when v(bias_ok)=$&half rise=1
meas tran tpo_ps when v(po_ps_on)=$&half rise=1
meas tran ttrial when v(code6)=$&half rise=1
meas tran ready_max max v(ready) from=1u to=30u
meas tran ref_ps_min min v(ref_ps_on) from=4u to=30u
let bias_ok_us = tok*1e6
let out_of_reset_us = tpo_ps*1e6
let first_trial_us = ttrial*1e6
let wait_us = (ttrial - tpo_ps)*1e6
let ready_max_v = ready_max
let ref_ps_on_min_v = ref_ps_min
print bias_ok_us out_of_reset_us first_trial_us wait_us ready_max_v ref_ps_on_min_v
.endc
.end
