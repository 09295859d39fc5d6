# Drawn core cannot reach 1.9 GHz at slow_cold

With the layout extracted, the core's free-running frequency at code 0 is 1886.6 MHz at slow_cold, so no code reaches the carrier there. The bank still spans 1934.5 to 1655.4 MHz at typical (1.9 GHz at code 13) and 1983.3 to 1722.7 MHz at fast_hot (code 35).

The same bench on the schematic netlist without its wire estimates read 2016.1 MHz at code 0 and 1658.6 MHz at code 127 at slow_cold, against 1886.6 and 1590.7 MHz extracted. With the 5 nH coil that is about 175 fF of differential tank capacitance added by the wiring at code 0 and 160 fF at code 127, where the wire estimates held about 25 fF. Most of it is the fringe of the bank's TopMetal1 bars to the substrate (Magic's extraction gives 37 aF per um of edge, and each side's bars run 1.2 mm) and their overlap with the bottom plates. The rest is the TopMetal2 spines and the PO's drain bars.

The fixed tank MIM must give up about 150 fF so that code 0 sits above 1.9 GHz again at slow_cold. CFIX at about 19 um square instead of 21.5 um square does that and keeps more than the 0.35 pF of fixed cap_cmim asked for the bank's corner tracking. This belongs to the core's schematic, which is not changed here, so the row stays met only because core_power takes the nearest code.

Runs: `signoff sim signoff/core.toml core_power --corner slow_cold` (code 0, 1886.59 MHz, 0.02 dBm), the same with `--schematic`, and the typical and fast_hot runs of the same bench.
