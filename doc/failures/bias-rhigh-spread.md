# Bias current spread with an rhigh resistor

The constant-gm bias set its unit current with an rhigh resistor. The current follows 1/R^2, and rhigh spans 1020 to 1700 ohm/sq over the kit's corners with a temperature coefficient of -2300 ppm/K. The unit current read 2.90 uA at slow_cold, 5.15 uA at typical and 11.78 uA at fast_hot (0.56x to 2.29x), and the Pierce drew 88, 248 and 590 uA.

We moved the resistor to rppd (234 to 286 ohm/sq, +170 ppm/K), 0.5 um by 29 um, about 15 kohm. The unit current now reads 4.19, 5.88 and 8.87 uA (0.71x to 1.51x). What is left of the spread comes from the mobility's temperature dependence, which the constant-gm loop passes through.

The PO and injection pairs were sized on the gate biases that the rhigh current gave, which rise with the current at fast_hot. With the narrower spread the diode replicas alone read 5% to 7% off at the corners. Each replica diode is now wider and has an rppd resistor in series (2 kohm for vb_po, 3 kohm for vb_inj), which restores the rise with current. vb_po and vb_inj stay within 2.2% of their earlier values at every corner.

| figure | slow_cold | typical | fast_hot |
|---|---|---|---|
| unit current before / after (uA) | 2.90 / 4.19 | 5.15 / 5.88 | 11.78 / 8.87 |
| vb_po before / after (V) | 0.693 / 0.705 | 0.696 / 0.708 | 0.753 / 0.736 |
| vb_inj before / after (V) | 0.632 / 0.641 | 0.618 / 0.627 | 0.637 / 0.629 |

Runs: an operating point of bias and pierce at each corner (scratch deck, the currents read as the ids of the bias core's unit NMOS), and `signoff sim benches/blocks.toml ref_osc --corner NAME` for vb_po and vb_inj, before and after the change.
