# PO's free-running frequency at 14 ps misses a 2 ps run at the corners

The keyed benches read f0 from a free-running run at a fixed 14 ps step, corrected for the step. Against the same run at 2 ps it read 0.02 MHz high at typical, but 0.42 MHz high at slow_cold and 0.29 MHz low at fast_hot, against the 0.1 MHz asked. The tx offsets at those corners therefore carry up to 0.4 MHz of method error. The bank bench met the same remainder and takes it out with codes 0 and 127 run at half the step.

Not fixed yet. The keyed benches need the same half-step remainder, or a run at 7 ps, which costs about 3 CPU minutes more for each tx and function run. It stands in `signoff/pending` as `l1_free_running`.

Run: `make l1-free-record` (runs/l1_free_method.txt).
