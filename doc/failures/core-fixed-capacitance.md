# PO free-running frequency came out 100 MHz low

At code 64 the first core ran at 1799 MHz. The fixed tank MIM had been sized for the planned bank off-state of 0.15 pF, but the bank's off-state is 0.33 pF, because the rhigh model puts about 0.05 fF per um of length on each end of the 90 um bias resistors.

We cut the fixed MIM (CFIX) from 23 um to 21.5 um square, about 0.69 pF, which keeps it above the 0.35 pF asked for R8. The bank then spans about 2.06 to 1.71 GHz at typical, with code 64 near 1.88 GHz and the largest step near 3.5 MHz at code 0.

Runs: `signoff sim signoff/bigilt.toml tx --corner typical` (f0_mhz = 1799.2 before the change) and `signoff sim signoff/bigilt.toml bank --corner typical`.
