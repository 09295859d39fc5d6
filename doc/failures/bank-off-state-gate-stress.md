# Off bank switches saw 1.67 V from drain to gate at fast_hot

In an off slice the switch nodes a and b were pulled through their rhigh to ctlb, which the kit inverters drove to vdd. At fast_hot they rode on 1.32 V plus the tank swing (1.07 to 1.70 V) with the gate at 0 V, so V_GD reached 1.673 V against the kit's rating of 1.65 V for the thin-oxide devices.

The ctlb inverters now run from their own rail, vbank, made by a small follower in the bank: a diode-connected sg13_lv_nmos from vdd (8 um / 1 um), a 60 kohm rhigh to ground and a 1.4 pF MIM. The off-state switch nodes sit at vbank, 0.65 V at slow_cold, 0.79 V at typical and 0.92 V at fast_hot, and the bank draws 15 uW at typical and 29 uW at fast_hot. We did not go lower, because the kit inverters' PMOS then has too little gate drive at slow_cold, and in a scratch check the switch nodes of 63 turning-off slices took over 200 ns to settle with vbank at 0.55 V there. At fast_hot, code 0, the nodes of an off switch now swing from 0.67 to 1.30 V, so they stay 1.30 V at most above the gate.

The lower bias raised the switch junctions' capacitance, so the bank's off-state grew and the span at fast_hot fell from 306.1 to 302.0 MHz, which with the coil 5% high would have been about 295 MHz. We cut the fixed tank MIM (CFIX) from 21.5 um to 20.8 um square rather than narrowing the switch, whose on-state Q at slow_cold is 66 against 60, or enlarging the unit MIM, which would have lowered code 64 further from 1.9 GHz. The span at fast_hot is now 315.5 MHz (307.6 MHz with the coil 5% high), the largest step 3.67 MHz at slow_cold (3.69 MHz at the crossings), and code 64 sits at 1886.6 MHz at typical.

Runs: `make l3-record` (runs/l3_switch_stress.txt), `signoff sim signoff/bigilt.toml bank --corner fast_hot --samples 0` before and after the change of CFIX, `make crossings-bank` (runs/crossings_bank.txt).
