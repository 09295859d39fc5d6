# Extracted core cost 2.7 times the schematic's CPU

Magic's extraction splits every multi-finger device into its fingers and every bent rhigh into its two bars, and adds about 9,600 coupling capacitors. The free-running core took 35.7 s against 12.0 s for the schematic (one 16 ns core_power run at typical), and Sparse 1.3 made a 20 ns run of the whole transmitter many times slower still.

We made three changes:
- The benches simulate the extraction with the parallel fingers of each device merged into one instance (m), which gave the same frequency within 0.001 MHz, because the fingers share their nets in a C-only extraction.
- Coupling capacitors under 10 aF go to ground at both ends, which moved the frequency by 0.01 MHz. A floor of 100 aF moved it by 0.9 MHz and was not kept.
- Every deck that holds the core uses KLU.

The bent rhigh bars stay apart. Joining them into one 90 um bar moved the frequency by 22 MHz, because the kit's model puts half of a bar's body capacitance on each of its ends, so one long bar puts twice as much on the switch node as two bent ones do.

The core now costs 20.9 s on the same run, and a 20 ns run of the whole transmitter at fast_hot took 36 s against 25 s on the schematic.

Runs: scratch decks from `signoff sim signoff/core.toml core_power --corner typical` with the netlist swapped (not kept).
