# Bank slice off-state capacitance set by the rhigh bias resistors

The slice's switch nodes are biased through rhigh, and the kit's rhigh model places half of the resistor's area and perimeter capacitance at each terminal (about 0.048 fF per um of length at w = 0.5 um, 4.8 fF per end for l = 100 um). That end capacitance sits on the switch node in the off state, in series with the 12.9 fF MIM plate. The off-state Q of a slice is set by the same resistor, so the two pull against each other.

A first cut with l = 20 um (about 54 kohm) gave an off-state Q of 5.8 at typical, which would load the tank at code 0 by a few kohm. Lengthening the resistor to 90 um (about 270 kohm) brought the off-state Q to 43, but the off-state capacitance rose to 2.6 fF per slice (332 fF for the bank at code 0, against a budget of 150 fF). No rhigh length meets both a 1.2 fF off-state and a Q of 20.

We kept l = 90 um and enlarged the MIM plates so that the step stays at 4.0 fF. The fixed tank capacitance has to shrink by about 0.18 pF to hold the code-0 tank at 1.18 pF. A lumped model also understates the loss of a long resistor at 1.9 GHz, so the off-state Q must be checked again on the extracted layout.

Runs: scratch slice decks during sizing, then `signoff sim benches/blocks.toml bank_ac` at typical, slow_cold and fast_hot.
