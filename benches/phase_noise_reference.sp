bigilt phase noise estimate, reference: noise current into the resonator at its operating point
* ngspice has no periodic noise analysis and its devices are silent in transient, so the noise
* current comes from .noise at the DC operating point. That is not the Pierce's large-signal
* state, and every figure here feeds an estimate only (bigilt/phase_noise.py). The reference
* runs alone with its loads in the transmit state: injection foot on, prescaler off.

* Lm for 1.9 GHz as the keyed benches first set it, and their guess of the motional current
.param lm={1/((2*3.14159265358979*1.9e9/1.0175)^2*26f)}
.param im=7m
.param inj_gain=1
.param prescalers=0
.include reference.sp
.include resonator.sp
.csparam step_c=20e-12

* RESONATOR PORT
* rport is open in the transient and shorts xin to xout for the small-signal runs. It is
* noiseless, so the current in vport is the short-circuit noise current of the Pierce, its loads
* and C0, which hport reads as volts through 1 ohm. The motional branch is opened for those runs,
* and the noise of its own loss is added by bigilt/phase_noise.py at the carrier.
rport xin port 1g noisy=0
vport port xout dc 0 ac 0
hport nport 0 vport 1
iport xout xin dc 0 ac 0

.option klu method=trap trtol=1000 reltol=1e-4
.control
set num_threads=1
set numdgt=10

* SWING AND FREQUENCY
* The first run starts from the guessed motional current and the second from the current the
* first ends with, as in the keyed benches' pre-runs, because the amplitude settles with the
* resonator over hundreds of ns. The figures come from 180 whole periods of the second run after
* 50 ns, and the drift between their two halves is printed.
save v(xin) v(xout) lmres#branch
tran $&step_c 300n 0 $&step_c
meas tran motional_end max lmres#branch from=280n to=300n
alterparam im = $&motional_end
reset
tran $&step_c 150n 0 $&step_c
let vr = v(xin) - v(xout)
let im_now = lmres#branch
meas tran t_first when vr=0 rise=1 td=50n
meas tran t_middle when vr=0 rise=91 td=50n
meas tran t_last when vr=0 rise=181 td=50n
let f_sim = 180/(t_last - t_first)
let f1 = tan(pi*f_sim*step_c)/(pi*step_c)
let vcos = vr*cos(2*pi*f_sim*time)
let vsin = vr*sin(2*pi*f_sim*time)
let icos = im_now*cos(2*pi*f_sim*time)
let isin = im_now*sin(2*pi*f_sim*time)
meas tran early_cos integ vcos from=$&t_first to=$&t_middle
meas tran early_sin integ vsin from=$&t_first to=$&t_middle
meas tran late_cos integ vcos from=$&t_middle to=$&t_last
meas tran late_sin integ vsin from=$&t_middle to=$&t_last
meas tran motional_cos integ icos from=$&t_middle to=$&t_last
meas tran motional_sin integ isin from=$&t_middle to=$&t_last
let early = 2*sqrt(early_cos^2 + early_sin^2)/(t_middle - t_first)
let amplitude_v = 2*sqrt(late_cos^2 + late_sin^2)/(t_last - t_middle)
let amplitude_drift_pct = 100*(amplitude_v - early)/amplitude_v
let motional_ma = 2e3*sqrt(motional_cos^2 + motional_sin^2)/(t_last - t_middle)
let f1_mhz = f1/1e6
let lm_nh = @lmres[inductance]*1e9
let cm_ff = @cmres[capacitance]*1e15
let rm_ohm = @rmres[resistance]
let temperature_c = @rmres[temp]
print f1_mhz amplitude_v amplitude_drift_pct motional_ma lm_nh cm_ff rm_ohm temperature_c
set measured = $curplot
setplot const
let carrier = {$measured}.f1
setplot $measured

* NOISE CURRENT
* One sweep of 1 MHz steps across the carrier, because every noise run repeats the operating
* point. The offsets below 1 MHz are interpolated between the carrier and 1 MHz.
* These are DC operating point figures, not the large-signal state.
* The transient's save list would leave the noise analysis with no outputs.
delete all
alter cmres = 1e-21
alter rport = 1m
option sparse
let low = carrier - 100e6
let high = carrier + 100e6
noise v(nport) vport lin 201 $&low $&high
* noise leaves its integrated plot current, and the spectra are in the one before it
setplot previous
let in_carrier_pa = onoise_spectrum[100]*1e12
print in_carrier_pa
foreach step 1 3 10 30 100
  let in_above_{$step}meg_pa = onoise_spectrum[100 + $step]*1e12
  let in_below_{$step}meg_pa = onoise_spectrum[100 - $step]*1e12
  print in_above_{$step}meg_pa in_below_{$step}meg_pa
end
let noise_grid_error_hz = frequency[100] - carrier
print noise_grid_error_hz

* CIRCUIT LOSS WITH THE PIERCE OFF
* The series resistance that the powered-down circuit adds to the motional branch at the carrier,
* so the loaded Q holds the loads and bias resistors but not the inverter's own conductance.
option klu
alter ven dc = 0
alter rport = 1g
alter iport acmag = 1
ac lin 1 $&carrier $&carrier
let circuit_ohm = real(v(xin) - v(xout))
print circuit_ohm
* ngspice substitutes every $ in a shell line, so the run's CPU time is read from /proc in python.
shell python3 -c "import os;s=lambda p:open('/proc/%d/stat'%p).read().split();a=s(os.getppid());b=a if a[1]=='(ngspice)' else s(int(a[3]));print(chr(10)+'cpu_s'+chr(32)+'='+chr(32)+'%.1f'%((int(b[13])+int(b[14]))/os.sysconf('SC_CLK_TCK')))"
.endc
.end
