# Off PO prescaler's input device over its gate rating

With en low the prescaler's loads pull o0 and, through the 100 kohm feedback resistor, g0 to vdd. In transmit the PO prescaler is off, but the tank's swing still reaches g0 through the 15 fF tap and the input MIM. At fast_hot, code 0, M1's gate then reaches 1.677 V above its source, against the kit's 1.65 V rating for V_GS. Every other device class of the transmitter stays at or below 1.43 V.

A trial rested g0 at ground with en low, through a weak NMOS, and opened the first stage's load with a PMOS header, so that no current flows. It kept the division at fast_hot, but the input capacitance moved by 1.9 to 2.1 fF between on and off, against 0.8 fF allowed, because g0 at ground presents a different capacitance than g0 at vdd. The trial lost the division at 2.4 GHz at slow_cold as well. It was not kept, and the finding stands in `signoff/pending`.

Runs: `make ratings-record` (runs/l3_ratings.txt), then the trial's `signoff sim signoff/bigilt.toml prescaler --corner fast_hot --samples 0` and `--corner slow_cold` in a scratch worktree (not kept).

## Fix

A PMOS clamp (M9, 2 um by 0.13 um) now sits between in and vdd, with its gate on vdd. While en is high, in rests near 0.65 V and the clamp is off. With en low the tank's swing rides on vdd at in, and the clamp conducts on the peaks. R1 ties g0 to in, so the rectified current pulls g0's mean below vdd, and R2 returns it through R3. The current circulates from vdd back into vdd, so no DC path is added, and the off current stays at 0.09 uA at fast_hot. M1 keeps its gate near vdd and stays inverted while off, which is what keeps the input capacitance close to its on-state value.

With en low and 0.6 V peak around vpo at 2.3 GHz through the 15 fF tap and 100 ohm, the largest device voltages of the prescaler are:

| corner | V_GS (V) | V_GD (V) | V_DS (V) |
|---|---|---|---|
| typical | 1.484 (M1) | 1.484 (M1) | 1.212 (M2) |
| slow_cold | 1.398 (M1) | 1.398 (M1) | 1.091 (M2) |
| fast_hot | 1.555 (M1) | 1.555 (M1) | 1.333 (M2) |

Without the clamp the same source gives 1.634 V at fast_hot. At 1.5 GHz M1 reads 1.555 V as well. The full transmitter gave 43 mV more than this source for the old prescaler (1.677 against 1.634 V), so about 1.60 V is expected there, which must be confirmed by the ratings record.

A clamp on g0 was tried first. At 1 um it only lowered the gate to 1.599 V, because g0 swings less than in. At 12 um it reached 1.496 V but added about 4 fF to the input and moved cin_shift to -0.77 fF.

Runs: a scratch testbench that holds the prescaler with en low and reads every MOS device's V_GS, V_GD and V_DS over 20 to 40 ns, through `signoff sim` on a scratch configuration at each corner.
