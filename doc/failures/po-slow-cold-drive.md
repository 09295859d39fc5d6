# PO too weak at slow_cold

At slow_cold the keyed transmitter delivered -11.8 dBm at 4% efficiency, while typical gave +1.0 dBm at 30%. The PO gate bias came from a diode replica at 25 uA/um (0.60 V at typical, 0.62 V at slow_cold). The constant-gm reference runs at 0.44 times its typical current there, so the replica's overdrive shrinks just as the ss thresholds rise at 0 C. A sweep of the PO alone with a fixed gate bias showed that slow_cold needs at least 0.70 V to oscillate at full swing (-1.9 dBm at 0.65 V, +0.7 dBm at 0.70 V).

The replica is now 2 um wide at the same 100 uA (50 uA/um). It gives 0.70 V at typical, 0.69 V at slow_cold and 0.75 V at fast_hot.

Runs: `signoff sim signoff/bigilt.toml tx --corner slow_cold` (pout_dbm = -11.8 before the change), a PO-alone sweep of the gate bias at each corner (scratch deck, not kept), and `signoff sim benches/blocks.toml ref_osc` for the bias voltages.
