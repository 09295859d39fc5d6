bigilt switch stress: voltages across a bank switch, free-running core at pwr 7
* Bit 0's slice (xs0) is off at codes 0 and 64 and on at code 127. An off switch sees its gate at
* 0 V and its nodes on the off-state bias plus the swing; the kit rates V_GS and V_GD at 1.65 V.

.param lscale=1
.include core_fixture.sp
.csparam vdd_c={vdd}

* CODE BITS
vc6 c6s 0 0
vc5 c5s 0 0
vc4 c4s 0 0
vc3 c3s 0 0
vc2 c2s 0 0
vc1 c1s 0 0
vc0 c0s 0 0

.option method=trap trtol=1000 reltol=1e-4
.control
set num_threads=1
save v(rfp) v(rfn) v(xcore.xbank.xs0.a) v(xcore.xbank.xs0.b) v(xcore.xbank.ctl0) v(xcore.xbank.vbank)
foreach code 0 64 127
  let bits = $code
  let bit = 0
  while bit < 7
    let level = vdd_c*(bits - 2*floor(bits/2))
    alter vc$&bit dc = $&level
    let bits = floor(bits/2)
    let bit = bit + 1
  end
  tran 5p 4n 0 5p
  let settled = time ge 1.5n
  let nodea = v(xcore.xbank.xs0.a)
  let nodeb = v(xcore.xbank.xs0.b)
  let gate = v(xcore.xbank.ctl0)
  let drain_gate = vecmax((nodea - gate)*settled)
  let source_gate = vecmax((nodeb - gate)*settled)
  let gate_drain = vecmax((gate - nodea)*settled)
  let gate_source = vecmax((gate - nodeb)*settled)
  let across = vecmax(abs(nodea - nodeb)*settled)
  let lowest = vecmin(nodea*settled + 10*(1 - settled))
  let bias = vecmax(v(xcore.xbank.vbank)*settled)
  let swing = vecmax(abs(v(rfp) - v(rfn))*settled)
  echo "vdg_code$code = $&drain_gate"
  echo "vsg_code$code = $&source_gate"
  echo "vgd_code$code = $&gate_drain"
  echo "vgs_code$code = $&gate_source"
  echo "vds_code$code = $&across"
  echo "vnode_min_code$code = $&lowest"
  echo "vbank_code$code = $&bias"
  echo "vswing_code$code = $&swing"
end
.endc
.end
