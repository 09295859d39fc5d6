# Reference prescaler runs fast while the reference starts

## Failure

The reference prescaler is enabled from en, so it runs while the reference is still small. Its input stage then sat at its self-bias point, and the second stage, a copy of the first, put o1 on the level of o0. That level lay within about 60 mV of the trip point of the inverter that makes ck1, and at fast_hot it lay below it, so ck1 parked at about 1.07 V. The TSPC stages behind a mid-rail clock self-oscillate, and ref_div toggled in bursts at up to 362 MHz (four consecutive periods, edges counted between 30% and 70% of vdd, first 1.1 us of the supply ramp at a fixed 25 ps trapezoidal step). The same interval at 50 ps read 2222 MHz, so the start-up testbench's 50 ps figure could not be used. The controller's wait was planned for at most 150 MHz (1500 cycles for 10 us).

## Fix

The second stage's load (R4) is now about two thirds of the first stage's load (R3). M3 still copies the current of M1, because its gate sits at o0, which equals g0 at rest. With no input o1 therefore rests above the trip point of the inv_4, and ck1 stays at ground. Only an input that pulls o1 down by more than this offset clocks the divider. The offset is a ratio of two equal-width rppd resistors, so it tracks resistor corners, and it is well above the mismatch of M1 and M3, which moves o1 by about 25 mV (one sigma).

The first stage, its feedback loop and the enable are unchanged. With en low both cascodes are off, R3 and R4 pull o0 and o1 to vdd, ck1 is low and no current flows.

| corner | trip point of the inv_4 (V) | o1 at rest before (V) | o1 at rest now (V) | margin now (mV) | ck1 at rest now (V) |
|---|---|---|---|---|---|
| typical | 0.606 | 0.666 | 0.829 | 223 | 0.001 |
| slow_cold | 0.543 | 0.693 | 0.812 | 270 | 0.000 |
| fast_hot | 0.663 | 0.627 | 0.826 | 164 | 0.038 |

The cost is input sensitivity. The second stage's gain drops by about a third, and the input must overcome the offset.

## Runs

Each signoff bench below was run once per corner on the fixed schematic. CPU is the bench's own cpu_s, except where noted.

Prescaler testbench (`signoff sim signoff/bigilt.toml prescaler --corner NAME --samples 0`, 15 fF tap, 0.3 V peak):

| corner | ratio at 1.5, 1.9, 2.4 GHz | idd at 1.9 GHz (uA) | idd_off (uA) | cin_shift (fF) | cpu (s) |
|---|---|---|---|---|---|
| typical | 32, 32, 32 | 313 | 0.0014 | -0.34 | 57, 66, 72 |
| slow_cold | 32, 32, 32 | 240 | 0.000025 | -0.23 | 61, 56, 60 |
| fast_hot | 32, 32, 32 | 411 | 0.077 | 0.13 | 57, 54, 61 |

At slow_cold signoff reports the off-current row as not measured, because 25 pA looks to it like a wrong unit. The value is printed in uA and meets the limit. The bench's configuration needs `as_printed = ["idd_off_ua"]` for this row, which is outside this change.

Input loop (`signoff sim signoff/bigilt.toml stability --corner NAME`), unchanged by the fix as expected:

| corner | prescaler_phase_margin_deg | crossover (MHz) | cpu (s) |
|---|---|---|---|
| typical | 107.6 | 308 | 10.7 |
| slow_cold | 113.0 | 184 | 12.6 |
| fast_hot | 105.4 | 452 | 6.8 |

Smallest input that still divides by 32 at 1.9 GHz, from a scratch copy of the prescaler testbench (same tap and source, 72 ns, ratio from two output periods after 15 ns), at slow_cold only:

| source amplitude (V peak) | result |
|---|---|
| 0.2 | divides by 32 |
| 0.1 | one output edge in 57 ns, does not divide |
| 0.06 | does not divide |
| 0.04 | does not divide |

The threshold at slow_cold therefore lies between 0.1 and 0.2 V peak at the source, against 0.3 V from the PO through its 15 fF tap and 0.33 V of reference swing on xout (amp_v at slow_cold) through its 20 fF tap. That is a margin of only 1.5 to 3 in amplitude, which must be narrowed down (0.15 V was not run) and checked at typical and fast_hot, which were not run either. The runs below 0.2 V show one output edge near 60 ns and nothing more.

Start-up testbench (`signoff sim signoff/bigilt.toml startup --corner NAME --samples 0`):

| corner | time_us | amp_v (V) | ref_div_max_mhz (50 ps step) | cpu (s) |
|---|---|---|---|---|
| typical | 2.09 | 0.303 | 94.4 | 265 |
| slow_cold | 2.29 | 0.332 | 57.9 | 252 |
| fast_hot | 2.41 | 0.221 | 880 | 346 (wall, cpu_s not kept) |

At typical the 94.4 MHz is above the reference divided by 32 (about 58.6 MHz), so ref_div probably toggles there too before the reference has grown. The earlier runs of this testbench took about 1130 s of CPU per corner with the prescaler oscillating.

The fast_hot figure of 880 MHz comes from the 50 ps step. A scratch copy of the start-up testbench at fast_hot (supply ramp only, first 1.5 us at a fixed 5 ps trapezoidal step, same edge rule, 800 s of CPU) shows that the fix is not enough:

- ref_div still toggles, 170 edges from 0.66 us on, while the supply is still ramping (vdd about 0.87 V).
- The fastest rate over four consecutive periods is 242 MHz, above the 150 MHz planned for the controller's wait.
- The reference is still small over that interval (xout 0.6 mV peak to peak at 1.45 us), so these edges are not division of the reference.

The 50 ps figure (880 MHz) and the 5 ps figure (242 MHz) disagree by far more than a few percent, so the testbench's ref_div_max_mhz must still not be used to size the wait. The offset holds ck1 low at full supply, but the toggling during the ramp is not explained yet. Candidates are the offset shrinking with vdd, and the TSPC stages' dynamic nodes, which float while their clock is static and can leak to mid-rail and clock the next stage. Neither was checked. The runs at slow_cold (57.9 MHz, the reference's own rate divided by 32) show no such burst.

Divide testbench at slow_cold (`signoff sim signoff/bigilt.toml divide --corner slow_cold --samples 0 --at code=N`):

| code | po_ratio | ref_ratio | f (MHz) | cpu (s) |
|---|---|---|---|---|
| 127 | 31.9994 | 32.0005 | 1669.9 | 233 |
| 0 | 32.002 | 31.9995 | 2021.0 | 256 |
