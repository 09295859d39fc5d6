# bias_ok rose during the supply ramp before the bias had started

## Failure

The first bias detector pulled its node nok down with a long NMOS (0.5 um by 40 um) whose gate sat on vdd. In the startup bench's supply ramp (1 us, en tied to vdd) that device stays off until vdd passes its threshold, and the two mirrors carry no current until the loop starts, so nok was held by nothing and rose with vdd. At slow_cold nok reached 0.54 V while vdd passed 0.36 V, and bias_ok was high from about 0.38 to 0.57 us into the ramp, with vbn still at 9 mV. The controller would have left reset with the bias off. The same device drew 1.7 to 2.2 uA once nok was high.

## Fix

The pull-down is now an rhigh resistor (0.5 um wide, two 100 um legs, 0.43 to 0.86 Mohm over the corners), which holds nok from the first millivolts of the ramp. nok now stays below 7 mV until the loop starts at every corner. Below about 0.4 V of vdd the kit inverters do not switch and bias_ok sits between the rails, at most 0.29 V (slow_cold, vdd 0.37 V), and from there it stays low until the loop runs.

| corner | bias_ok after the start of the ramp (us) | bias_ok after en (us) | bias_ok at the enable edge (V) |
|---|---|---|---|
| typical | 0.789 | 0.107 | 0.000 |
| slow_cold | 0.970 | 0.171 | 0.000 |
| fast_hot | 0.623 | 0.076 | 0.000 |

With nok high the resistor draws 1.2 to 2.8 uA, under a third of the unit current at each corner.

Runs: a scratch deck of bias and pierce with the ramp and with en low for 390 ns, at each corner under `signoff sim`, before and after the change (not kept); the table from `signoff sim signoff/bigilt.toml startup --corner NAME`.
