# The PO's free-running frequency read early and pulled by its own reference

At typical, code 49, the PO's frequency fell from 1901.1 MHz (5 to 10 ns after the start) to 1898.7 MHz (50 to 60 ns), while its amplitude grew from 0.83 to 0.86 V and the gates' mean level rose by 19 mV to vb_po. The gate bias settles through the rhigh feed and the coupling MIM with a time constant of about 40 ns. A 20 ns run therefore read f0 about 1.5 MHz high, and the offset of the keyed benches would have been taken from it.

A 300 ns run of the same code showed a second fault. From about 90 ns on the frequency wandered by several MHz, because the conducting injection pair coupled the PO back into the resonator, which had Lm set near f0 and rang up until it pulled the PO.

We made two changes:
- f0 is read with the injection foot and the prescalers off and the reference at rest, 70 to 100 ns after the start, at a 14 ps step. The tx bench prints the change from the window before as f0_drift_mhz (0.25 to 0.43 MHz).
- The code search uses 12 ns runs, and their figures are shifted by the settling seen at the chosen code before the nearest code is taken.

Runs: scratch decks of the whole transmitter under `signoff sim` at typical (20 ns, 60 ns and 300 ns, with and without the package and the injection foot; not kept), then `signoff sim signoff/bigilt.toml tx --corner typical --samples 0 --at offset_mhz=-6` (f0_drift_mhz = -0.43).
