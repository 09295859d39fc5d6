# Keyed runs of the whole transmitter were ten times over their CPU budget

The first keyed bench spent 3.3 s of CPU per simulated ns (gear integration, 10 ps maximum step), which put a 1.8 us tx run near 100 minutes and the 3 us function run near three hours. Device evaluation was 85% of the time, and the bank alone was 60% of it. Each of its 127 slices had two minimum shunt switches that cost as much as the differential switch.

We made three changes:
- The shunt switches were removed from the bank slice. The rhigh bias already discharges the switch nodes at turn-on with a time constant of about 4 ns.
- Trapezoidal integration with a 20 ps maximum step replaced gear at 10 ps. On a 10 ns run of the whole transmitter it gave the same PO frequency within 0.4 MHz with half the time points, while gear at 20 ps moved it by 4 MHz.
- The reference pre-run, which needs 300 ns, now simulates the reference alone with its transmit loads instead of the whole transmitter.

The keyed tx run now takes about 1.4 s of CPU per ns, including the pre-runs.

Runs: `signoff sim build/try` comparisons of 10 ns runs (not kept), then `signoff sim signoff/bigilt.toml tx --corner typical` (cpu_s = 1328 for 0.8 us).
