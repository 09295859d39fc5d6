# PO's free-running frequency at 14 ps misses a 2 ps run at the corners

The keyed benches read f0 from a free-running run at a fixed 14 ps step, corrected for the step. Against the same run at 2 ps it read 0.02 MHz high at typical, but 0.42 MHz high at slow_cold and 0.29 MHz low at fast_hot, against the 0.1 MHz asked. The tx offsets at those corners therefore carried up to 0.4 MHz of method error. The bank bench met the same remainder and takes it out with codes 0 and 127 run at half the step.

The keyed benches now repeat the chosen code's 12 ns search run at 7 ps and add 4/3 of the difference to f0, which costs about 50 CPU seconds a run. On the extracted core f0 then lies 0.09 MHz low at typical, 0.13 MHz low at slow_cold and 0.03 MHz low at fast_hot, where it lay 0.003, 0.45 and 0.32 MHz off without the remainder. The short run reads the remainder while the PO's swing and gate bias still settle, so it differs from the settled remainder by about 0.1 MHz either way. A remainder read late in the long run would need that run repeated at 7 ps, about 4 CPU minutes more for each tx and function run.

Still open against 0.1 MHz, as `l1_free_running` in `signoff/pending`.

Runs: `make l1-free-record` (runs/l1_free_method.txt), before and after the remainder.
