bigilt phase noise estimate, power oscillator: noise current into the tank at its operating point
* ngspice has no periodic noise analysis and its devices are silent in transient, so the noise
* current comes from .noise at the DC operating point. That is not the PO's large-signal state,
* and every figure here feeds an estimate only (bigilt/phase_noise.py). The extracted core at
* pwr 7, injection and prescaler off, at a code near 1.9 GHz that the record gives per corner.

.param lscale=1
.include core_fixture.sp
.csparam vdd_c={vdd}
.csparam step_c=14e-12

* CODE BITS
vc6 c6s 0 {vdd*(floor(code/64)-2*floor(code/128))}
vc5 c5s 0 {vdd*(floor(code/32)-2*floor(code/64))}
vc4 c4s 0 {vdd*(floor(code/16)-2*floor(code/32))}
vc3 c3s 0 {vdd*(floor(code/8)-2*floor(code/16))}
vc2 c2s 0 {vdd*(floor(code/4)-2*floor(code/8))}
vc1 c1s 0 {vdd*(floor(code/2)-2*floor(code/4))}
vc0 c0s 0 {vdd*(floor(code/1)-2*floor(code/2))}

* TANK PORT
* rport is open in the transient and shorts the tank for the small-signal runs. It is noiseless,
* so the current in vport is the short-circuit noise current of everything on the tank, which
* hport reads as volts through 1 ohm.
rport rfp port 1g noisy=0
vport port rfn dc 0 ac 0
hport nport 0 vport 1

* INJECTION DRIVE
* ifoot lifts the injection foot to vdd through the fixture's 1 kohm to ground, and iref drives
* the reference terminals differentially.
ifoot 0 fi dc 0
iref xin xout dc 0 ac 0

* itl1=400 lets the noise run's operating point converge under Sparse without gmin stepping,
* which took three times as long at slow_cold.
.option klu method=trap trtol=1000 reltol=1e-4 itl1=400
.control
set num_threads=1
set numdgt=10

* SWING AND FREQUENCY
* 16 whole periods from 6 ns, the window of the core_power bench. The frequency is corrected for
* the trapezoidal step, the amplitude is the fundamental of the differential tank voltage, and the
* drift between the two halves of the window is printed.
save v(rfp) v(rfn)
tran $&step_c 16n 0 $&step_c
let vo = v(rfp) - v(rfn)
meas tran t_first when vo=0 rise=1 td=6n
meas tran t_middle when vo=0 rise=9 td=6n
meas tran t_last when vo=0 rise=17 td=6n
let f_sim = 16/(t_last - t_first)
let f0 = tan(pi*f_sim*step_c)/(pi*step_c)
let vcos = vo*cos(2*pi*f_sim*time)
let vsin = vo*sin(2*pi*f_sim*time)
meas tran early_cos integ vcos from=$&t_first to=$&t_middle
meas tran early_sin integ vsin from=$&t_first to=$&t_middle
meas tran late_cos integ vcos from=$&t_middle to=$&t_last
meas tran late_sin integ vsin from=$&t_middle to=$&t_last
let early = 2*sqrt(early_cos^2 + early_sin^2)/(t_middle - t_first)
let late = 2*sqrt(late_cos^2 + late_sin^2)/(t_last - t_middle)
let amplitude_v = (early + late)/2
let amplitude_drift_pct = 100*(late - early)/amplitude_v
let f0_mhz = f0/1e6
let coil_nh = 2e9*@l.xcoil.l1[inductance]
let tank_pf = 1e12/((2*pi*f0)^2*coil_nh*1e-9)
let temperature_c = @rload[temp]
print f0_mhz amplitude_v amplitude_drift_pct coil_nh tank_pf temperature_c
set measured = $curplot
setplot const
let carrier = {$measured}.f0
let tank = {$measured}.tank_pf*1e-12
setplot $measured

* NOISE CURRENT, INJECTION OFF
* One sweep across the carrier, because every noise run repeats the operating point, which takes
* most of a minute here with Sparse (noise does not run with KLU). The sweep's 5 MHz steps keep
* its 41 points to about 20 s, and the density moves by under 0.1% over 10 MHz. Offsets between
* grid points are interpolated. These are DC operating point figures, not the large-signal state.
delete all
alter rport = 1m
option sparse
let low = carrier - 100e6
let high = carrier + 100e6
noise v(nport) vport lin 41 $&low $&high
* noise leaves its integrated plot current, and the spectra are in the one before it
setplot previous
let in_carrier_pa = onoise_spectrum[20]*1e12
print in_carrier_pa
foreach offset 5 10 30 100
  let in_above_{$offset}meg_pa = onoise_spectrum[20 + $offset/5]*1e12
  let in_below_{$offset}meg_pa = onoise_spectrum[20 - $offset/5]*1e12
  print in_above_{$offset}meg_pa in_below_{$offset}meg_pa
end
let noise_grid_error_hz = frequency[20] - carrier
print noise_grid_error_hz

* TANK LOSS WITH THE PAIRS OFF
* The tank's conductance at the carrier with every pair's foot off, so the loaded Q holds the
* losses of the coil, load, bank and idle devices but not the pairs' own conductance over the cycle.
option klu
alter vfoot dc = 0
alter vport acmag = 1
ac lin 1 $&carrier $&carrier
let rp_ohm = 1/real(-i(vport))
let q_loaded = rp_ohm*2*pi*carrier*tank
print rp_ohm q_loaded

* INJECTION TRANSFER, FOOT ON
* Short-circuit current into the tank per volt across xin and xout, small-signal at the operating
* point with the pairs and the injection foot on.
alter vfoot dc = $&vdd_c
let foot_current = vdd_c/1k
alter ifoot dc = $&foot_current
alter vport acmag = 0
alter iref acmag = 1
ac lin 1 $&carrier $&carrier
let ginj_ms = 1e3*mag(i(vport))/mag(v(xin) - v(xout))
print ginj_ms
* ngspice substitutes every $ in a shell line, so the run's CPU time is read from /proc in python.
shell python3 -c "import os;s=lambda p:open('/proc/%d/stat'%p).read().split();a=s(os.getppid());b=a if a[1]=='(ngspice)' else s(int(a[3]));print(chr(10)+'cpu_s'+chr(32)+'='+chr(32)+'%.1f'%((int(b[13])+int(b[14]))/os.sysconf('SC_CLK_TCK')))"
.endc
.end
