* Tank coil: 5 nH differential, centre-tapped, lumped
* Two uncoupled 2.5 nH halves with series loss for Q = 15 at 1.9 GHz. lscale covers the 5% inductance tolerance.
.subckt coil p n ct lscale=1
.param lhalf = {2.5n*lscale}
.param rhalf = {2*3.14159265*1.9e9*lhalf/15}
l1 p a {lhalf}
r1 a ct {rhalf}
l2 n b {lhalf}
r2 b ct {rhalf}
.ends coil
