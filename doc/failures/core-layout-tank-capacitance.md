# Drawn core barely reaches 1.9 GHz at slow_cold

With the layout extracted, the core's free-running frequency at code 0 is 1899.1 MHz at slow_cold, just below the carrier, so the trim has no code above 1.9 GHz there. At typical the bank spans 1952.1 to 1670.4 MHz (1.9 GHz at code 19) and at fast_hot 2006.8 to 1741.4 MHz (code 45).

The same bench on the schematic netlist without its wire estimates read 2016.1 MHz at code 0 and 1658.6 MHz at code 127 at slow_cold, against 1899.1 and 1602.7 MHz extracted. With the 5 nH coil that is about 160 fF of differential tank capacitance added by the layout at code 0 and 130 fF at code 127, where the wire estimates held about 25 fF. Extraction puts about 185 fF on each side of the tank: about 57 fF to ground, mostly the fringe of the bank's TopMetal1 bars (Magic gives TopMetal1 37 aF per um of edge), about 60 fF from the bar edges into the bottom plates, 25 fF from rfp to rfn, and the rest in the PO's drain wiring.

The fixed tank MIM must give up about 130 fF so that code 0 sits near 1.99 GHz at slow_cold again, close to the schematic. CFIX at about 19.5 um square instead of 21.5 um square does that and keeps more than the 0.35 pF of fixed cap_cmim asked for the bank's corner tracking. This belongs to the core's schematic, which is not changed here.

The core schematic now has CFIX at 20.8 um square, and the drawn CFIX follows it. With it, code 0 runs at 1928.9 MHz at slow_cold and 1.9 GHz falls at code 10.

Runs: `signoff run signoff/core.toml` (code 0 at 1899.08 MHz and 0.14 dBm at slow_cold), and `signoff sim signoff/core.toml core_power --corner slow_cold --schematic` for the schematic.
