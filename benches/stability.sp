bias and prescaler gain stage loop gains at the operating point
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

* REFERENCE PRESCALER, GAIN STAGE LOOPS OPENED AT THE GATES OF M1, M5 AND M7
xcref xout ref_tap cap_cmim w=3.65u l=3.65u m=1
xps vdd 0 en ref_tap g0 g0_gate ref_div g1 g1_gate g2 g2_gate prescaler_core
cdiv ref_div 0 5f
lps g0 g0_gate 1e9
cps g0_gate ps_test 1
vps_test ps_test 0 dc 0 ac 0
lps1 g1 g1_gate 1e9
cps1 g1_gate ps1_test 1
vps1_test ps1_test 0 dc 0 ac 0
lps2 g2 g2_gate 1e9
cps2 g2_gate ps2_test 1
vps2_test ps2_test 0 dc 0 ac 0

* The operating point at ss, 1.32 V, 0 C fails every stepping method from zero, so the three
* self-biased gates start from near their rest level.
.nodeset v(g0)=0.7 v(g1)=0.7 v(g2)=0.7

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

* PRESCALER GAIN STAGE LOOPS, INVERTING, ONE AT A TIME
* The row takes the smallest margin of the three.
alter @vbias_test[acmag] = 0
set margin_min = 1000
foreach stage 0 1 2
  alter @vps_test[acmag] = 0
  alter @vps1_test[acmag] = 0
  alter @vps2_test[acmag] = 0
  if $stage = 0
    alter @vps_test[acmag] = 1
  end
  if $stage = 1
    alter @vps1_test[acmag] = 1
  end
  if $stage = 2
    alter @vps2_test[acmag] = 1
  end
  ac dec 20 1 10g
  set opened = "g{$stage}_gate"
  let loop = -v(g$stage)/v($opened)
  let loop_db = db(loop)
  let loop_deg = 180/pi*cph(loop)
  meas ac stage_dc_db find loop_db at=1
  meas ac stage_crossover_hz when loop_db=0 fall=1
  meas ac stage_phase find loop_deg at=$&stage_crossover_hz
  let stage_margin = 180 + stage_phase
  let stage_crossover_mhz = stage_crossover_hz/1e6
  echo "prescaler_stage{$stage}_loop_dc_db = $&stage_dc_db"
  echo "prescaler_stage{$stage}_crossover_mhz = $&stage_crossover_mhz"
  echo "prescaler_stage{$stage}_phase_margin_deg = $&stage_margin"
  if stage_margin < $margin_min
    set margin_min = $&stage_margin
  end
end
echo "prescaler_phase_margin_deg = $margin_min"
* ngspice substitutes every $ in a shell line, so the run's CPU time is read from /proc in python.
shell python3 -c "import os;s=lambda p:open('/proc/%d/stat'%p).read().split();a=s(os.getppid());b=a if a[1]=='(ngspice)' else s(int(a[3]));print(chr(10)+'cpu_s'+chr(32)+'='+chr(32)+'%.1f'%((int(b[13])+int(b[14]))/os.sysconf('SC_CLK_TCK')))"
.endc
.end
