prescaler divide ratio, current and disabled state
.param fin=1.9e9
.param enlevel=1
.param enstart=0
.param amp=0.3
.option method=gear reltol=1e-4

* SUPPLIES
Vdd vdd 0 {vdd}
Vload vdd_load 0 {vdd}
Vmid mid 0 {vdd/2}
Vfin fin_node 0 {fin}
Ven en_source 0 PWL(0 {vdd*enstart} 0.2n {vdd*enstart} 0.25n {vdd*enlevel})
Ren en_source en 50

* RFP STAND-IN THROUGH THE TAP
Vrf rf_source 0 SIN(0.5 {amp} {fin}) AC 1
Rrf rf_source rf 100
Xtap rf in cap_cmim w=3.1e-6 l=3.1e-6

* DEVICE AND LOGIC LOAD
Xdut vdd 0 en in out prescaler
Xload load_out out vdd_load 0 sg13g2_inv_1
Cload out 0 5f

.control
set num_threads=1
save v(out) v(mid) v(xdut.x1.ck1) v(fin_node) v(in) vdd#branch vrf#branch

* RUNNING
tran 10p 190n 0 10p
meas tran fin_hz find v(fin_node) at=1n
meas tran t_first when v(out)=v(mid) rise=1 td=30n
meas tran t_last when v(out)=v(mid) rise=6 td=30n
let ratio = fin_hz * (t_last - t_first) / 5
meas tran idd avg vdd#branch from=$&t_first to=$&t_last
let idd_ua = -idd * 1e6
echo "ratio = $&ratio"
echo "idd_ua = $&idd_ua"

* DISABLED, INPUT STILL RUNNING
alterparam enlevel=0
reset
tran 10p 40n 0 10p
meas tran idd_off avg vdd#branch from=20n to=40n
meas tran out_max max v(out) from=5n to=40n
meas tran out_min min v(out) from=5n to=40n
let idd_off_ua = -idd_off * 1e6
let out_swing_off = out_max - out_min
echo "idd_off_ua = $&idd_off_ua"
echo "out_swing_off = $&out_swing_off"

* INPUT CAPACITANCE, SMALL SIGNAL AT THE BIAS POINT
ac lin 1 1.9e9 1.9e9
let admittance = -vrf#branch / v(in)
let cin_off_ff = imag(admittance) / (2 * pi * 1.9e9) * 1e15
echo "cin_off_ff = $&cin_off_ff"
set cin_off_value = $&cin_off_ff

alterparam enstart=1
alterparam enlevel=1
reset
ac lin 1 1.9e9 1.9e9
let admittance = -vrf#branch / v(in)
let cin_on_ff = imag(admittance) / (2 * pi * 1.9e9) * 1e15
let cin_shift_ff = cin_on_ff - $cin_off_value
echo "cin_on_ff = $&cin_on_ff"
echo "cin_shift_ff = $&cin_shift_ff"

* QUIET, ENABLED WITH NO INPUT
* Edges are counted from 10 ns on, because the AC-coupled stages settle from the enable edge in a few ns.
alterparam amp=0
alterparam enstart=0
reset
tran 20p 50n 0 20p
let out_high = v(out) gt v(mid)
let ck1_high = v(xdut.x1.ck1) gt v(mid)
let last = length(out_high) - 1
let settled = time[1,last] gt 10n
let quiet_edges = mean(abs(out_high[1,last] - out_high[0,last-1]) * settled) * last
let quiet_ck1_edges = mean(abs(ck1_high[1,last] - ck1_high[0,last-1]) * settled) * last
echo "quiet_edges = $&quiet_edges"
echo "quiet_ck1_edges = $&quiet_ck1_edges"

* RUN TIME
shell python3 -c "import os;s=lambda p:open('/proc/%d/stat'%p).read().split();a=s(os.getppid());b=a if a[1]=='(ngspice)' else s(int(a[3]));print(chr(10)+'cpu_s'+chr(32)+'='+chr(32)+'%.1f'%((int(b[13])+int(b[14]))/os.sysconf('SC_CLK_TCK')))"
.endc
.end
