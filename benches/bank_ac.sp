bank_ac: differential capacitance and Q of the capacitor bank at 1.9 GHz

.param fmeas=1.9e9
.csparam vdd_c={vdd}
.param b0=0 b1=0 b2=0 b3=0 b4=0 b5=0 b6=0

* SUPPLY
Vvdd vdd 0 {vdd}

* CODE BITS THROUGH 1 KOHM
Vb0 cs0 0 {b0*vdd}
Vb1 cs1 0 {b1*vdd}
Vb2 cs2 0 {b2*vdd}
Vb3 cs3 0 {b3*vdd}
Vb4 cs4 0 {b4*vdd}
Vb5 cs5 0 {b5*vdd}
Vb6 cs6 0 {b6*vdd}
Rb0 cs0 c0 1k
Rb1 cs1 c1 1k
Rb2 cs2 c2 1k
Rb3 cs3 c3 1k
Rb4 cs4 c4 1k
Rb5 cs5 c5 1k
Rb6 cs6 c6 1k

* DIFFERENTIAL DRIVE AT THE TANK COMMON MODE
Vp sp 0 dc {vpo} ac 0.5
Vn sn 0 dc {vpo} ac -0.5
Rp sp rfp 1
Rn sn rfn 1

xbank vdd 0 rfp rfn c6 c5 c4 c3 c2 c1 c0 bank

* SETTLING OF ONE SLICE
* ctl and ctlb swap at 2 ns, turning the slice off, so a rises through its rhigh. ctlb rises to
* about the bank's off-state bias (0.79 V at typical).
Vctl sctl 0 pulse({vdd} 0 2n 50p 50p 1 2)
Vctlb sctlb 0 pulse(0 {0.66*vdd} 2n 50p 50p 1 2)
Rctl sctl ctl 50
Rctlb sctlb ctlb 50
xslice rfp rfn ctl ctlb 0 bank_slice

.option method=gear reltol=1e-4

.control
set num_threads=1
save i(vp) v(rfp) v(rfn) v(xslice.a)
let omega = 2*pi*1.9e9

let codes = vector(6)
let codes[0] = 0
let codes[1] = 1
let codes[2] = 2
let codes[3] = 63
let codes[4] = 64
let codes[5] = 127
let cap_ff = vector(6)
let quality = vector(6)
let power_uw = vector(6)

let index = 0
repeat 6
  let code = codes[index]
  let bit0 = code - 2*floor(code/2)
  let bit1 = floor(code/2) - 2*floor(code/4)
  let bit2 = floor(code/4) - 2*floor(code/8)
  let bit3 = floor(code/8) - 2*floor(code/16)
  let bit4 = floor(code/16) - 2*floor(code/32)
  let bit5 = floor(code/32) - 2*floor(code/64)
  let bit6 = floor(code/64) - 2*floor(code/128)
  alterparam b0 = $&bit0
  alterparam b1 = $&bit1
  alterparam b2 = $&bit2
  alterparam b3 = $&bit3
  alterparam b4 = $&bit4
  alterparam b5 = $&bit5
  alterparam b6 = $&bit6
  reset
  ac lin 1 1.9e9 1.9e9
  let admittance = -i(vp)/(v(rfp) - v(rfn))
  let cval = imag(admittance)/const.omega*1e15
  let qval = imag(admittance)/real(admittance)
  set cstring = $&cval
  set qstring = $&qval
  echo "code $&const.code: c = $cstring fF, q = $qstring"
  op
  let pvalue = -i(vvdd)*vdd_c*1e6
  set pstring = $&pvalue
  setplot const
  let cap_ff[index] = $cstring
  let quality[index] = $qstring
  let power_uw[index] = $pstring
  destroy all
  let index = index + 1
end

let c0_ff = cap_ff[0]
let c1_ff = cap_ff[1]
let c2_ff = cap_ff[2]
let c63_ff = cap_ff[3]
let c64_ff = cap_ff[4]
let c127_ff = cap_ff[5]
let cstep_ff = (c127_ff - c0_ff)/127
let step_63_64_ff = c64_ff - c63_ff
let q_min = vecmin(quality)
let q_off = quality[0]
let q_on = quality[5]
echo "c0_ff = $&c0_ff"
echo "c1_ff = $&c1_ff"
echo "c2_ff = $&c2_ff"
echo "c63_ff = $&c63_ff"
echo "c64_ff = $&c64_ff"
echo "c127_ff = $&c127_ff"
echo "cstep_ff = $&cstep_ff"
echo "step_63_64_ff = $&step_63_64_ff"
echo "q_min = $&q_min"
echo "q_off = $&q_off"
echo "q_on = $&q_on"
let supply_uw = vecmax(power_uw)
echo "supply_uw = $&supply_uw"

* SLICE SETTLING, ON TO OFF
tran 20p 60n 0 100p
meas tran a_final find v(xslice.a) at=60n
let a_target = 0.632*a_final
meas tran t_cross when v(xslice.a)=a_target rise=1
let tau_ns = (t_cross - 2.025e-9)*1e9
echo "tau_ns = $&tau_ns"

rusage time
.endc
.end
