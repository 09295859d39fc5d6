bias and prescaler input loop gains at the operating point
* Loops are opened at a gate by a 1 GH inductor, which closes them at DC, with the test signal behind 1 F.
.param fser = 1.874e9
.param cmotion = 26f
.param lmotion = {1/(4*3.14159265*3.14159265*fser*fser*cmotion)}

* SUPPLIES AND ENABLE
vdd vdd 0 {vdd}
ven en_source 0 {vdd}
ren en_source en 10k
vpo vpo 0 {vpo}

* BIAS, LOOP OPENED AT THE GATE OF THE K = 4 DEVICE
xbias vdd 0 en vbp vbn vb_po vb_inj vbn_gate bias_ok bias_core
lbias vbn vbn_gate 1e9
cbias vbn_gate bias_test 1
vbias_test bias_test 0 dc 0 ac 1

* REFERENCE AND ITS LOADS
xref vdd 0 xin xout vbp vbn pierce
c0 xin xout 0.5p
lm xin nm1 {lmotion}
cm nm1 nm2 {cmotion}
rm nm2 xout 3.2
xinj vpo vpo 0 vb_inj xin xout en inj

* REFERENCE PRESCALER, INPUT LOOP OPENED AT THE GATE OF M1
xcref xout ref_tap cap_cmim w=3.65u l=3.65u m=1
xps vdd 0 en ref_tap g0 g0_gate ref_div prescaler_core
cdiv ref_div 0 5f
lps g0 g0_gate 1e9
cps g0_gate ps_test 1
vps_test ps_test 0 dc 0 ac 0

* NETLISTS OF THE OPENED CORES
* signoff supplies only the cells that a deck instantiates, and bias_core and prescaler_core come
* with bias and prescaler, so one disabled copy of each stands here.
xbias_netlist vdd 0 0 spare_vbp spare_vbn spare_vb_po spare_vb_inj spare_bias_ok bias
xprescaler_netlist vdd 0 0 0 spare_div prescaler

.control
set num_threads=1
op
let vbn_v = v(vbn)
let g0_v = v(g0)
echo "vbn_v = $&vbn_v"
echo "g0_v = $&g0_v"

* BIAS LOOP, POSITIVE FEEDBACK
ac dec 20 1 10g
let loop = v(vbn)/v(vbn_gate)
let loop_db = db(loop)
meas ac bias_loop_gain_db max loop_db
meas ac bias_loop_dc_db find loop_db at=1
echo "bias_loop_gain_db = $&bias_loop_gain_db"
echo "bias_loop_dc_db = $&bias_loop_dc_db"

* PRESCALER INPUT LOOP, INVERTING
alter @vbias_test[acmag] = 0
alter @vps_test[acmag] = 1
ac dec 20 1 10g
let loop = -v(g0)/v(g0_gate)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac prescaler_loop_dc_db find loop_db at=1
meas ac prescaler_crossover_hz when loop_db=0 fall=1
meas ac phase_at_crossover find loop_deg at=$&prescaler_crossover_hz
let prescaler_phase_margin_deg = 180 + phase_at_crossover
let prescaler_crossover_mhz = prescaler_crossover_hz/1e6
echo "prescaler_loop_dc_db = $&prescaler_loop_dc_db"
echo "prescaler_crossover_mhz = $&prescaler_crossover_mhz"
echo "prescaler_phase_margin_deg = $&prescaler_phase_margin_deg"
* ngspice substitutes every $ in a shell line, so the run's CPU time is read from /proc in python.
shell python3 -c "import os;s=lambda p:open('/proc/%d/stat'%p).read().split();a=s(os.getppid());b=a if a[1]=='(ngspice)' else s(int(a[3]));print(chr(10)+'cpu_s'+chr(32)+'='+chr(32)+'%.1f'%((int(b[13])+int(b[14]))/os.sysconf('SC_CLK_TCK')))"
.endc
.end
