# Bank steps at the carries read up to 0.22 MHz apart from a 60 ns dwell

The recorded R5 run compares each code of the bank bench (2.1 ns from its own operating point at a fixed 14 ps step, read from 0.8 ns on) with the same code at the end of a 60 ns dwell in one continuous sweep at the same step. Every code reads 0.55 to 1.13 MHz higher in the bench, because the PO's amplitude and the rectified levels on its gates settle over tens of ns after the start kick. That offset changes slowly with the code, so the steps between adjacent codes that do not carry agree within 0.021 MHz.

At the carries the dwell reads the higher code low, and the steps 1-2, 7-8, 15-16, 31-32 and 63-64 read 0.16, 0.09, 0.14, 0.22 and 0.21 MHz larger in the dwell than in the bench (0.21 MHz smaller at 64-65), against the 0.1 MHz asked. At a carry the lower bits turn off, and their switch nodes charge from 0 V to vbank through their rhigh from the ctlb inverters, which run from the vbank follower. A lumped check of 63 slices on one inverter at typical left the nodes 20 mV short of vbank 60 ns after the carry (a time constant near 16 ns, against 7.6 ns for one slice driven from a stiff source). A second record reads the 63 to 64 carry over a 150 ns dwell: the dwell's step exceeds the bench's by 2.01 MHz 20 ns after the carry, 0.60 MHz at 40 ns, 0.21 MHz at 60 ns, 0.045 MHz at 90 ns and 0.004 MHz at 120 and 150 ns. So the bench, whose codes start with the nodes settled, gives the settled step, and the 60 ns dwell is too short at the carries. The calibration waits 16 reference cycles (270 ns) before each count.

The carry record now runs each carry that missed (1 to 2, 15 to 16, 31 to 32 and 63 to 64) over a 150 ns dwell on the extracted core. After 150 ns every step lies within 0.053 MHz of the bench's, where 60 ns left them 0.39 to 0.61 MHz apart.

Runs: `make r5-record` (runs/r5_settling.txt), `make r5-carry-record` (runs/r5_carry.txt), the lumped check in a scratch deck under `signoff sim` (not kept).
