# Trim missed 3 MHz from the injection pair's shift

The first trim bench run aimed the search at f0 = f1, as the plan had it, and read a worst trim error of 3.31 MHz at typical and 4.14 MHz at fast_hot. The tuning table and the model were right. The error came from the calibration-to-transmit shift of f0 at the operating code, which the plan budgeted at 0.3 MHz and the bench measured at -1.11 MHz (slow_cold), -1.86 MHz (typical) and -2.77 MHz (fast_hot).

We split the shift at fast_hot, code 90, with the core alone in two more states. Turning the PO prescaler off moved f0 by -0.29 MHz, and turning the injection foot on moved it by -3.15 MHz. The injection pair's drains sit on the tank, and at each trough of the swing a conducting device enters triode, where its gate-drain capacitance grows to half the channel's. The pair is off through calibration, because with it on the PO would lock to the reference and every count would equal 2N. The reference moved by -0.04 to +0.13 MHz between its two states.

The shift is systematic, so the search now aims OFFSET = 3 half-counts (1.5 MHz) above f1: a count above 2N + 3 keeps the trial bit. Over the three corners, 3 gave the smallest worst error of the values tried (2.61 MHz at fast_hot; 2.84 MHz at slow_cold with 4; 3.30 MHz with 5). The controller, the calibration model and the logic bench carry the same value. A dummy pair switched against the injection pair would remove the shift instead, at the cost of a drawn change and about 5 fF more on the tank.

Runs: `signoff sim signoff/bigilt.toml trim --corner NAME` at the three corners, before the change, and the core-alone states at fast_hot by hand.

The fixture's shift itself was later found to be four to fifty times the IP's; see the note "Trim aimed at the fixture's injection shift".
