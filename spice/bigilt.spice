* bigilt: the transmitter IP, bigilt_analog with the calibration controller bigilt_ctrl
.subckt bigilt vdd vpo vss rfp rfn xin xout en key pwr[2] pwr[1] pwr[0] ready error
+ code[6] code[5] code[4] code[3] code[2] code[1] code[0] lscale=1 vsupply=1.2

xanalog vdd vpo vss rfp rfn xin xout en code[6] code[5] code[4] code[3] code[2] code[1] code[0]
+ pwr_held2 pwr_held1 pwr_held0 po_on inj_on po_ps_on ref_ps_on po_div ref_div bias_ok ref_ok
+ bigilt_analog lscale={lscale}

* CONTROLLER
* bigilt_ctrl runs in Icarus through d_cosim. Each bridge stands for a kit cell of the
* controller: an input read at half of vsupply 50 ps late, and an output with 50 ps edges into
* a sg13g2_buf_1 that drives the pin from the IP's own rails.
cpo_div po_div vss 5f
cref_div ref_div vss 5f
* An XSPICE vector takes no node name with brackets, so each pwr pin reaches its bridge through
* a 0 V source.
vpwr2 pwr[2] pwr2 0
vpwr1 pwr[1] pwr1 0
vpwr0 pwr[0] pwr0 0
aread [en bias_ok ref_ok key pwr2 pwr1 pwr0 ref_div po_div]
+ [en_d bias_ok_d ref_ok_d key_d pwr2_d pwr1_d pwr0_d ref_div_d po_div_d] bigilt_read
actrl [en_d bias_ok_d ref_ok_d key_d pwr2_d pwr1_d pwr0_d ref_div_d po_div_d]
+ [code6_d code5_d code4_d code3_d code2_d code1_d code0_d ready_d error_d po_on_d inj_on_d po_ps_on_d
+ ref_ps_on_d pwr_held2_d pwr_held1_d pwr_held0_d] bigilt_ctrl_logic
adrive [code6_d code5_d code4_d code3_d code2_d code1_d code0_d ready_d error_d po_on_d inj_on_d po_ps_on_d
+ ref_ps_on_d pwr_held2_d pwr_held1_d pwr_held0_d]
+ [code6_a code5_a code4_a code3_a code2_a code1_a code0_a ready_a error_a po_on_a inj_on_a po_ps_on_a
+ ref_ps_on_a pwr_held2_a pwr_held1_a pwr_held0_a] bigilt_drive
.model bigilt_read adc_bridge in_low={vsupply/2} in_high={vsupply/2} rise_delay=50p fall_delay=50p
.model bigilt_drive dac_bridge out_low=0 out_high={vsupply} t_rise=50p t_fall=50p

* OUTPUT CELLS
xdrive_code6 code[6] code6_a vdd vss sg13g2_buf_1
xdrive_code5 code[5] code5_a vdd vss sg13g2_buf_1
xdrive_code4 code[4] code4_a vdd vss sg13g2_buf_1
xdrive_code3 code[3] code3_a vdd vss sg13g2_buf_1
xdrive_code2 code[2] code2_a vdd vss sg13g2_buf_1
xdrive_code1 code[1] code1_a vdd vss sg13g2_buf_1
xdrive_code0 code[0] code0_a vdd vss sg13g2_buf_1
xdrive_ready ready ready_a vdd vss sg13g2_buf_1
xdrive_error error error_a vdd vss sg13g2_buf_1
xdrive_po_on po_on po_on_a vdd vss sg13g2_buf_1
xdrive_inj_on inj_on inj_on_a vdd vss sg13g2_buf_1
xdrive_po_ps_on po_ps_on po_ps_on_a vdd vss sg13g2_buf_1
xdrive_ref_ps_on ref_ps_on ref_ps_on_a vdd vss sg13g2_buf_1
xdrive_pwr_held2 pwr_held2 pwr_held2_a vdd vss sg13g2_buf_1
xdrive_pwr_held1 pwr_held1 pwr_held1_a vdd vss sg13g2_buf_1
xdrive_pwr_held0 pwr_held0 pwr_held0_a vdd vss sg13g2_buf_1
.ends bigilt

* The controller as built by make cosim, found in the simulation's folder. A deck that defines
* bigilt_ctrl_logic before this file runs its own build instead, since ngspice keeps the first.
.model bigilt_ctrl_logic d_cosim simulation="ivlng" sim_args=["bigilt_ctrl.vvp"] delay=10p
