* The whole IP with its resonator, package and load, keyed through the controller.
* The deck sets: lm, im (motional current released at t = 0), coil_scale and the four key edge
* times key_t1 to key_t4, and defines bigilt_ctrl_logic, the controller's build in d_cosim.

xdut vdd_ip vpo_ip 0 rfp rfn xin xout en key p2 p1 p0 ready error c6 c5 c4 c3 c2 c1 c0
+ bigilt lscale={coil_scale} vsupply={vdd}
rload rfp rfn 200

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
vpwr pwrs 0 {vdd}
rpwr0 pwrs p0 1k
rpwr1 pwrs p1 1k
rpwr2 pwrs p2 1k
vkey keys 0 pwl(0 0 {key_t1} 0 {key_t1+50p} {vdd} {key_t2} {vdd} {key_t2+50p} 0
+ {key_t3} 0 {key_t3+50p} {vdd} {key_t4} {vdd} {key_t4+50p} 0)
rkey keys key 1k
