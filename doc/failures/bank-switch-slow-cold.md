# Bank switch Q below 60 at slow_cold

With the differential switch at w = 3.5 um the on-state Q was 74 at typical but 56 at slow_cold, where the ss devices and vdd = 1.08 V raise the on-resistance. The switch was widened to 4.2 um, which gives 68 at slow_cold and 90 at typical. The wider switch adds junction capacitance to the off state (0.11 fF per slice at typical).

Run: `signoff sim benches/blocks.toml bank_ac --corner slow_cold`, before and after the change.
