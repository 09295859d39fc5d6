* BVD resonator between xin and xout. The deck sets lm and im; the current source holds the
* motional current im in Lm at the operating point and lets go at t = 0, so the reference starts
* at its running amplitude.
c0res xin xout 0.5p
cmres xin m1 26f
lmres m1 m2 {lm}
rmres m2 xout 3.2
ires m1 m2 pwl(0 {im} 10p 0)
