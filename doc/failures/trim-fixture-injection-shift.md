# Trim aimed at the fixture's injection shift

The trim bench took both trim states in the core fixture, which holds xin and xout on 1 kohm to 0.6 V. The injection pair's gates then see 1 kohm where the IP gives them the Pierce's own devices and the resonator, and the injection foot lowered f0 far more than it does in the IP. The controller's OFFSET of 3 half-counts (1.5 MHz) had been fitted to those shifts, so in the IP every trim would have landed about 1.2 MHz high. With the IP's own shifts the landed calibration model gave a worst error of 2.78 MHz at typical and 3.39 MHz at slow_cold.

The states record (`make states-record`, runs/states.txt) reads f0 in both states at each corner's operating code, in the fixture and in bigilt_analog with the resonator detuned to 1.7 GHz and at rest:

| corner | code | fixture, pwr 7 (MHz) | bigilt_analog, pwr 7 (MHz) | bigilt_analog, pwr 0 (MHz) |
|---|---|---|---|---|
| typical | 64 | -1.854 | -0.276 | -0.075 |
| slow_cold | 43 | -1.098 | -0.022 | +0.108 |
| fast_hot | 92 | -2.763 | -0.663 | -0.464 |

The trim bench now runs both states in bigilt_analog, at pwr 7 and pwr 0, and OFFSET was refitted from those shifts. Its scan of OFFSET from -1 to 5 half-counts put the smallest worst error over the three corners at 0, so the search aims at 2N. tx, tx_low and function take f0 for their reference offset from the same kind of run in the keyed state (injection foot on, prescalers off), and print the injection-off f0 of the search window beside it.
