# Reference amplitude row read the step after the key

The row reference_amplitude_at_key is meant to show that the keyed run starts with a settled reference. It compared the amplitude over 20 ns before the key with the amplitude over the final window, 200 to 260 ns after it. When the injection foot switches on, its gates load the Pierce differently, and the amplitude moves to a new level with the resonator's 168 ns. At fast_hot that step is about 3.8%, so the row missed (2.30% and 3.75% at the landing) although the reference was settled at the key.

The row now compares the amplitude over 20 ns before the key with the settled amplitude of the last pre-run, which runs the reference alone in the same state before the key, over its last 50 ns. The step after the key is printed as its own figure (tx.ref_step_pct), beside the pull (tx.pull_mhz).

| run | before the key against the pre-run | step after the key |
|---|---|---|
| fast_hot, -6 MHz, pwr 7 | 0.33% | +3.80% |
| slow_cold, -6 MHz, pwr 0 | 0.02% | +0.23% |
| typical, +6 MHz, pwr 0 | 0.03% | -0.54% |

Runs: `signoff sim signoff/bigilt.toml tx --corner fast_hot --at offset_mhz=-6` and `signoff sim signoff/bigilt.toml tx_low --corner slow_cold --at offset_mhz=-6` (and typical at +6), extracted core.
