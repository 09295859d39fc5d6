# Reference detector released during the supply ramp at fast_hot

The first detector compared the rectifier MR with six PMOS units on vbp feeding the node det, and latched det low with an NMOS pair once hit rose. In the startup testbench's supply ramp at fast_hot, ref_ok followed vdd from about 0.15 us and crossed half of the settled vdd at 0.50 us, with 8 mV on xout (release fraction 0.037). The reference prescaler would then have run from the start of the ramp.

## Cause

MR works deep in weak inversion, so at fast_hot its gate sits only about 0.14 V above its source at the operating point. With the bias still off, rb and MR's gate are near 0 V, and MR leaks a few tens of nA. The PMOS units carry nothing until vbp leaves vdd, so only the 30 fF from det to vdd held det up, and at 1.32 V/us that supplies about 40 nA. det fell behind vdd, the first inverter's output rose at a supply where nothing switches cleanly, and the latch pulled det to ground for good. A slower ramp makes this worse, because the capacitive current shrinks while the leakage does not.

## Fix

The comparison current now comes from MNR, a copy of MR at the same gate level, mirrored two to four onto det (two to three once the hysteresis acts). MR's leakage is then matched by twice MNR's leakage at any bias level, including zero, so det stays near vdd through the ramp. The latch was replaced by this hysteresis, which draws on the bias currents and so does nothing before the bias runs. MPR still clears det to vdd while en is low.

| corner | release after the start of the ramp (us) | xout at the release (V) | release fraction |
|---|---|---|---|
| typical | 2.007 | 0.141 | 0.472 |
| slow_cold | 2.176 | 0.132 | 0.402 |
| fast_hot | 2.291 | 0.145 | 0.658 |

Runs: `signoff sim signoff/bigilt.toml startup --corner NAME` with the first detector and with the fix, and a scratch copy of the startup testbench that saves det, hit and ref_ok over the first 2.6 us of the ramp at each corner (not kept).
