bigilt bank: free-running frequency at the fitted codes, calibration state, pwr 7
* Every code starts from its own operating point, so the rhigh-biased switch nodes of the bank
* are settled before the PO starts (design review R5). The reference is held quiet here. The PO
* prescaler is in place as the tap's load but held off: its input moves by 0.3 fF between on and
* off (prescaler bench), under 0.1 MHz here, and a running divider costs 35% more CPU in all runs.
* Each code runs at a fixed trapezoidal step, and bank_post.py corrects its frequency for that step.
* The 18 codes are those of bigilt/bank_model.py, whose capacitor model gives the other 110.
* KLU, because Sparse 1.3 is many times slower on the extracted core's coupling capacitors.

.param lscale=1
.include core_fixture.sp

.csparam vdd_c={vdd}
.csparam step_c=14e-12
.csparam dwell_c=2.1e-9
.csparam check_c=1

* CODE BITS
vc6 c6s 0 0
vc5 c5s 0 0
vc4 c4s 0 0
vc3 c3s 0 0
vc2 c2s 0 0
vc1 c1s 0 0
vc0 c0s 0 0

.option klu method=trap trtol=1000 reltol=1e-4 itl1=400
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rfp) v(rfn)
foreach code 0 1 2 4 8 16 31 32 63 64 95 96 111 119 123 125 126 127
  let bits = $code
  let bit = 0
  while bit < 7
    let level = vdd_c*(bits - 2*floor(bits/2))
    alter vc$&bit dc = $&level
    let bits = floor(bits/2)
    let bit = bit + 1
  end
  tran $&step_c $&dwell_c 0 $&step_c
  let vo = v(rfp) - v(rfn)
  wrdata code{$code}.txt vo
end

* HALF-STEP CHECK
* What the dispersion correction leaves scales with the step squared and reached 0.5 MHz at
* fast_hot, from the PO's harmonics. Codes 0 and 127 run once more at half the step, and
* bank_post.py takes the remainder out of every code, interpolated between them.
if check_c > 0
  foreach code 0 127
    let bits = $code
    let bit = 0
    while bit < 7
      let level = vdd_c*(bits - 2*floor(bits/2))
      alter vc$&bit dc = $&level
      let bits = floor(bits/2)
      let bit = bit + 1
    end
    let half = step_c/2
    tran $&half $&dwell_c 0 $&half
    let vo = v(rfp) - v(rfn)
    wrdata half{$code}.txt vo
  end
end
* ngspice substitutes every $ in a shell line, so the run's CPU time is read from /proc in python.
shell python3 -c "import os;s=lambda p:open('/proc/%d/stat'%p).read().split();a=s(os.getppid());b=a if a[1]=='(ngspice)' else s(int(a[3]));print(chr(10)+'cpu_s'+chr(32)+'='+chr(32)+'%.1f'%((int(b[13])+int(b[14]))/os.sysconf('SC_CLK_TCK')))"
.endc
.end
