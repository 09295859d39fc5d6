# Extracted bank spanned 287 MHz at fast_hot

With the layout key in place, the bank bench runs on the extracted core. With CFIX at 20 um square the bank spanned 303.3 MHz at typical and 287.2 MHz at fast_hot (2073.3 to 1786.3 MHz), against 316.8 MHz on the schematic with its wire estimates. The drawn wiring adds about 150 fF of fixed differential capacitance, which the estimates held only in part, so the bank's share of the tank fell.

Removing about 5.5% of the tank at fast_hot restores the span. We cut CFIX to 18.8 um square. The bank then spans 307.6 MHz at fast_hot and 345.5 MHz at slow_cold, where the largest step is 3.61 MHz at code 0. Code 0 runs at 2029.5 MHz at slow_cold and code 127 at 1821.5 MHz at fast_hot, so 1.9 GHz stays within the bank with the coil 5% off either way.

Runs: `signoff sim signoff/bigilt.toml bank --corner typical,slow_cold,fast_hot --samples 0` before and after the change.
