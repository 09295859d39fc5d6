# Power code parameter read as zero

The keyed benches first set the power pins from a deck parameter named pwr. ngspice also has a function pwr(x, y), and an expression such as floor(pwr/2) then evaluated to 0, so every power pin sat at ground and only the main pair ran. With the old sizes this made the search read 1834 MHz at code 0 and 1679 MHz at code 52 at typical, because the PO rang down after its kick.

The parameter is now power_code. The search at typical reads 2004.7 MHz at code 64 with pwr 7 on the schematic core, as expected.

Runs: `signoff sim signoff/bigilt.toml tx --corner typical --at offset_mhz=6`, before and after the rename.
