# Whole transmitter found no operating point with the prescalers on

The first keyed bench enabled both prescalers from t = 0. Gmin and source stepping failed, and ngspice fell back to a transient operating point that took 4 minutes of CPU before the first time step. A running TSPC chain is a loop of clocked stages with dynamic nodes, so with a static clock at mid-rail it has no well-defined DC solution.

Every bench now enables the prescalers with a real 50 ps edge 1 ns after t = 0, from an operating point in which they are off. The operating point of the whole transmitter then converges directly.

Run: `signoff sim signoff/bigilt.toml tx --corner typical`, first with the prescalers enabled at t = 0 (the operating point alone took 263 s), then with the delayed enable.
