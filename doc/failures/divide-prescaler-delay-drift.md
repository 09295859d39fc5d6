# po_div ratio pulled by the prescaler's delay

At pwr 0 the divide bench read po_ratio = 31.9938 at slow_cold, code 127, 0.004 from the row's limit, although the prescaler divided correctly. The ratio was the PO's frequency over po_div's, each from its own rising crossings in the window. Counting the PO's cycles between consecutive po_div edges gave 31.7705, 31.9882, 31.9947 and 31.9984. The PO's swing still crept up from 0.69 to 0.87 V peak to peak between 20 and 100 ns, and the input amplifier's delay shrank with it, so every divided period lost a few picoseconds.

A divided period holds a whole number of input cycles, so the bench now counts the input's cycles between consecutive rising edges of the divided clock over the same spans (bigilt.measure.cycles_per_period) and takes the mean of the whole counts as the ratio. A lost or extra edge still shows, as 64 or 33 in one period. The fractional counts are printed as po_cycles_min and po_cycles_max. With the four-stage prescaler input and the larger start kick they lay between 31.997 and 32.003 at slow_cold, codes 0 and 127.

The bench also lost its 300 ns reference pre-run. Both ratios are counted over the same window, so the reference needs no settled start.

Runs: `signoff sim signoff/bigilt.toml divide --corner slow_cold --at code=127` (and code=0), extracted core.
