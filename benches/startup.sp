reference start-up from a supply ramp
* The Pierce runs about 26 MHz above series resonance with its loads, so fser sits below 1.9 GHz.
.param fser = 1.874e9
.param cmotion = 26f
.param lmotion = {1/(4*3.14159265*3.14159265*fser*fser*cmotion)}

* SUPPLY RAMP AND ENABLE
vdd vdd 0 pwl(0 0 1u {vdd})
ren vdd en 10k
vpo vpo 0 {vpo}

* REFERENCE
xbias vdd 0 en vbp vbn vb_po vb_inj bias
xref vdd 0 xin xout vbp vbn pierce

* RESONATOR
c0 xin xout 0.5p
lm xin nm1 {lmotion}
cm nm1 nm2 {cmotion}
rm nm2 xout 3.2

* LOADS
* The injection pair is on, as in transmit. The reference prescaler is held off: its input moves
* by 0.3 fF between on and off (prescaler bench), and a running divider triples the run's CPU.
xinj vpo vpo 0 vb_inj xin xout en inj
xcpre xout npre cap_cmim w=3.65u l=3.65u m=1
xps vdd 0 0 npre ref_div prescaler
cdiv ref_div 0 5f

.option method=trap
.control
set num_threads=1
save v(xout) i(vdd)
tran 25p 10u

* FINAL AMPLITUDE AND FREQUENCY
meas tran vtop max v(xout) from=9.5u to=10u
meas tran vbot min v(xout) from=9.5u to=10u
meas tran vmid avg v(xout) from=9.5u to=10u
let amp_final = (vtop - vbot)/2
let target = 0.9*amp_final
meas tran tfirst when v(xout)=$&vmid rise=10 from=9.5u
meas tran tlast when v(xout)=$&vmid rise=310 from=9.5u
let freq_ghz = 300/(tlast - tfirst)/1e9
meas tran iavg avg i(vdd) from=9.5u to=10u
let idd_ua = -iavg*1e6

* ENVELOPE IN 20 NS WINDOWS
let window = 20n
let count = 0
let tcross = -1
let aprev = 0
while count < 600
  let t0 = count*window
  let t1 = t0 + window
  let hi = 0
  let lo = 0
  meas tran hi max v(xout) from=$&t0 to=$&t1
  meas tran lo min v(xout) from=$&t0 to=$&t1
  let a = (hi - lo)/2
  if a >= target
    let tcross = t0 - window/2 + window*(target - aprev)/(a - aprev)
    break
  end
  let aprev = a
  let count = count + 1
end
let time_us = tcross*1e6
let amp_v = amp_final

echo "time_us = $&time_us"
echo "amp_v = $&amp_v"
echo "freq_ghz = $&freq_ghz"
echo "idd_ua = $&idd_ua"
* ngspice substitutes every $ in a shell line, so the run's CPU time is read from /proc in python.
shell python3 -c "import os;s=lambda p:open('/proc/%d/stat'%p).read().split();a=s(os.getppid());b=a if a[1]=='(ngspice)' else s(int(a[3]));print(chr(10)+'cpu_s'+chr(32)+'='+chr(32)+'%.1f'%((int(b[13])+int(b[14]))/os.sysconf('SC_CLK_TCK')))"
.endc
.end
