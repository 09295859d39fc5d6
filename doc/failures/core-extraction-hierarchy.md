# Magic's hierarchical extraction read the tank 16 MHz low

The first extraction script read build/layout/core.gds with its subcells and extracted it hierarchically. At typical, code 30, the free-running core ran at 1957.9 MHz, against 1974.0 MHz on the extraction that signoff makes. The hierarchical one put 8,311 fF on all nets against 7,210 fF, 1.1 pF more on vss, and left rfp and rfn 12 fF apart (178 and 190 fF).

`layout/extract.tcl` now flattens the core before it extracts. Its capacitance then matches signoff's to the last digit (7,209.6 fF, rfp 183.3 fF, rfn 186.7 fF), and the devices are the same.

Runs: scratch extractions of the same GDS and 16 ns core_power decks at typical, code 30 (not kept).
