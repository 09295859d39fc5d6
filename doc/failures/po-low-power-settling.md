# f0 at pwr 0 did not settle within the short free run

tx at pwr 0, slow_cold, read f0 over three 15 ns windows from 10 to 55 ns of a free run and failed with "readings do not settle geometrically". With the 0.03 pC start kick the PO was still growing in the first window (1905.99, 1906.19, 1905.56 MHz). With a 0.6 pC kick the readings fell steadily (1900.73, 1900.08, 1899.46 MHz) at a ratio of 0.95, too slow to extrapolate.

At pwr 0 the main pair has the least gain to spare at slow_cold, so the swing approaches its final value slowly and f0 follows it. A 300 ns free run at code 45 showed the swing rise from 0.41 to 0.50 V differential and f0 fall from 1900.73 to 1897.54 MHz, with a time constant of about 50 ns.

| windows of the 300 ns run | readings (MHz) | geometric limit (MHz) |
|---|---|---|
| 10-25, 25-40, 40-55 ns | 1900.730, 1900.080, 1899.462 | does not settle |
| 20-50, 50-80, 80-110 ns | 1899.975, 1898.905, 1898.275 | 1897.376 |
| 30-60, 60-90, 90-120 ns | 1899.571, 1898.654, 1898.137 | 1897.469 |
| 40-70, 70-100, 100-130 ns | 1899.210, 1898.445, 1898.026 | 1897.518 |

The last 50 ns read 1897.542 MHz. tx_low and the power record now take f0 from three 30 ns windows from 30 to 120 ns, 0.07 MHz from the long run, and every free run starts from a 0.6 pC kick. tx keeps its 55 ns run at pwr 7, where the readings settle geometrically.

Runs: `signoff sim signoff/bigilt.toml tx_low --corner slow_cold --at offset_mhz=-6` (before and after), and the free run of that bench repeated by hand for 300 ns (not kept).
