bigilt bank: free-running frequency at every code, calibration state, pwr 7
* Every code starts from its own operating point, so the rhigh-biased switch nodes of the bank
* are settled before the PO starts (design review R5). The reference is held quiet here. The PO
* prescaler is in place as the tap's load but held off: its input moves by 0.3 fF between on and
* off (prescaler bench), under 0.1 MHz here, and a running divider costs 35% more CPU in all runs.

.csparam vdd_c={vdd}

xcore vdd 0 rfp rfn vb_po vb_inj xin xout fm f1 f2 f4 fi c6 c5 c4 c3 c2 c1 c0 po_tap core
xbias vdd 0 en vbp vbn vb_po vb_inj bias
xps vdd 0 ps_on po_tap po_div prescaler
xcoil rfp rfn vpo coil lscale=1
rload rfp rfn 200
cdiv po_div 0 5f

* SUPPLIES AND CONTROLS, 1 kohm source impedance
vdd vdd 0 {vdd}
vpo vpo 0 {vpo}
ven ens 0 {vdd}
ren ens en 1k
vps pss 0 0
rps pss ps_on 1k
vfoot foots 0 {vdd}
rfm foots fm 1k
rf1 foots f1 1k
rf2 foots f2 1k
rf4 foots f4 1k
rfi fi 0 1k
vx xs 0 0.6
rxin xs xin 1k
rxout xs xout 1k
vc6 c6s 0 0
rc6 c6s c6 1k
vc5 c5s 0 0
rc5 c5s c5 1k
vc4 c4s 0 0
rc4 c4s c4 1k
vc3 c3s 0 0
rc3 c3s c3 1k
vc2 c2s 0 0
rc2 c2s c2 1k
vc1 c1s 0 0
rc1 c1s c1 1k
vc0 c0s 0 0
rc0 c0s c0 1k

* PO START KICK
ikick 0 rfp pwl(0 0 0.5n 0 0.55n 200u 0.65n 200u 0.7n 0)

.option method=trap reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rfp) v(rfn)
let ci = 0
while ci < 128
  let bits = ci
  let bit = 0
  while bit < 7
    let level = vdd_c*(bits - 2*floor(bits/2))
    alter vc$&bit dc = $&level
    let bits = floor(bits/2)
    let bit = bit + 1
  end
  tran 25p 8n
  let vo = v(rfp) - v(rfn)
  set tag = $&ci
  wrdata code{$tag}.txt vo
  let ci = ci + 1
end
* ngspice substitutes every $ in a shell line, so the run's CPU time is read from /proc in python.
shell python3 -c "import os;s=lambda p:open('/proc/%d/stat'%p).read().split();a=s(os.getppid());b=a if a[1]=='(ngspice)' else s(int(a[3]));print(chr(10)+'cpu_s'+chr(32)+'='+chr(32)+'%.1f'%((int(b[13])+int(b[14]))/os.sysconf('SC_CLK_TCK')))"
.endc
.end
