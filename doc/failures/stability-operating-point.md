# Stability testbench without an operating point at ss, high supply

With the prescaler's input grown to three self-biased gain stages, each opened by its own 1 GH inductor, the stability testbench found no operating point at the crossing of ss devices with the 1.32 V supply at 0 C. Dynamic and true gmin stepping, source stepping and the transient operating point all failed, so both rows read "not measured" there. The three corners of the specification were not affected.

Starting the three gates at 0.7 V with .nodeset lets gmin stepping converge. The margins at the three corners are unchanged (109.09 to 110.38 degrees), and the crossing gives 107.7 degrees and a bias loop gain of -6.14 dB.

Runs: `make crossings-blocks` (runs/crossings_blocks.txt, its stability runs repeated after the fix) and `signoff sim signoff/bigilt.toml stability --corner typical,slow_cold,fast_hot`.
