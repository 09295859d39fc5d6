* Whole transmitter with its resonator, package and load, shared by the keyed benches.
* The deck sets: lm, im (motional current released at t = 0), code, power_code, coil_scale, kick,
* prescalers, inj_gain and the four foot-switch edge times po_t1 to po_t4.

xdut vdd_ip vpo_ip 0 rfp rfn xin xout en c6 c5 c4 c3 c2 c1 c0 p2 p1 p0
+ po_on inj_on po_ps_on ref_ps_on po_div ref_div bias_ok ref_ok bigilt_analog lscale={coil_scale}
rload rfp rfn 200
cdivp po_div 0 5f
cdivr ref_div 0 5f
crefok ref_ok 0 5f

* PACKAGE
vdd vdd 0 {vdd}
lvdd vdd vdd_bond 1n
rvdd vdd_bond vdd_ip 0.1
vpo vpo 0 {vpo}
lvpo vpo vpo_bond 1n
rvpo vpo_bond vpo_ip 0.1

* CONTROLS, 1 kohm and 50 ps edges
ven ens 0 {vdd}
ren ens en 1k
vp0 p0s 0 {vdd*(floor(power_code/1)-2*floor(power_code/2))}
rp0 p0s p0 1k
vp1 p1s 0 {vdd*(floor(power_code/2)-2*floor(power_code/4))}
rp1 p1s p1 1k
vp2 p2s 0 {vdd*(floor(power_code/4)-2*floor(power_code/8))}
rp2 p2s p2 1k
vc0 c0s 0 {vdd*(floor(code/1)-2*floor(code/2))}
rc0 c0s c0 1k
vc1 c1s 0 {vdd*(floor(code/2)-2*floor(code/4))}
rc1 c1s c1 1k
vc2 c2s 0 {vdd*(floor(code/4)-2*floor(code/8))}
rc2 c2s c2 1k
vc3 c3s 0 {vdd*(floor(code/8)-2*floor(code/16))}
rc3 c3s c3 1k
vc4 c4s 0 {vdd*(floor(code/16)-2*floor(code/32))}
rc4 c4s c4 1k
vc5 c5s 0 {vdd*(floor(code/32)-2*floor(code/64))}
rc5 c5s c5 1k
vc6 c6s 0 {vdd*(floor(code/64)-2*floor(code/128))}
rc6 c6s c6 1k
vpoon pos 0 pwl(0 0 {po_t1} 0 {po_t1+50p} {vdd} {po_t2} {vdd} {po_t2+50p} 0
+ {po_t3} 0 {po_t3+50p} {vdd} {po_t4} {vdd} {po_t4+50p} 0)
rpoon pos po_on 1k
vinjon injs 0 pwl(0 0 {po_t1} 0 {po_t1+50p} {vdd*inj_gain} {po_t2} {vdd*inj_gain} {po_t2+50p} 0
+ {po_t3} 0 {po_t3+50p} {vdd*inj_gain} {po_t4} {vdd*inj_gain} {po_t4+50p} 0)
rinjon injs inj_on 1k

* Prescalers start after the operating point, because a running TSPC chain has none.
vpson pss 0 pwl(0 0 1n 0 1.05n {vdd*prescalers})
rpspo pss po_ps_on 1k
rpsref pss ref_ps_on 1k

* PO START KICK
* A free-running tank has no noise to start from in ngspice.
ikick 0 rfp pwl(0 0 2n 0 2.05n {kick} 2.15n {kick} 2.2n 0)
