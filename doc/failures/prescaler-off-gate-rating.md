# Off PO prescaler's input device over its gate rating

With en low the prescaler's loads pull o0 and, through the 100 kohm feedback resistor, g0 to vdd. In transmit the PO prescaler is off, but the tank's swing still reaches g0 through the 15 fF tap and the input MIM. At fast_hot, code 0, M1's gate then reaches 1.677 V above its source, against the kit's 1.65 V rating for V_GS. Every other device class of the transmitter stays at or below 1.43 V.

A trial rested g0 at ground with en low, through a weak NMOS, and opened the first stage's load with a PMOS header, so that no current flows. It kept the division at fast_hot, but the input capacitance moved by 1.9 to 2.1 fF between on and off, against 0.8 fF allowed, because g0 at ground presents a different capacitance than g0 at vdd. The trial lost the division at 2.4 GHz at slow_cold as well. It was not kept, and the finding stands in `signoff/pending`.

Runs: `make ratings-record` (runs/l3_ratings.txt), then the trial's `signoff sim signoff/bigilt.toml prescaler --corner fast_hot --samples 0` and `--corner slow_cold` in a scratch worktree (not kept).
