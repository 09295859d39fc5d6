# Keyed runs failed on their own last time points

Two runs of the keyed benches failed after they had finished simulating. A reference pre-run of 150 ns at a fixed 20 ps step stopped with "Timestep too small" at 150 ns, because a stop on a whole number of steps left a last step of 2.5e-23 s. After that was mended, a function run and a ratings run were rejected by the waveform reader with "time does not increase": beside each 50 ps keying edge ngspice took steps far shorter than its default print precision, so wrdata wrote equal times.

Each run now stops half a step past a whole number of steps, and the decks set numdgt=15 so that wrdata prints every time point apart. The reader still fails on any time that does not increase.

Runs: `signoff sim benches/records.toml ratings --corner fast_hot --samples 0 --at code=0` (the pre-run failure), `signoff sim signoff/bigilt.toml function --corner fast_hot --samples 0` (the reader's failure), and a small deck comparing wrdata's output with and without numdgt (not kept).

The power-up record met the same failure in its first run: with numdgt=12, the enable case at a 5 ps step wrote equal times beside the en edge and was rejected at all three corners after about 20 CPU minutes each, while the supply ramp case passed. It now sets numdgt=15 as well (`make power-up-record`).

With numdgt=15 the enable case still failed at slow_cold and fast_hot, 5 ps. Beside an event of the controller's bridges ngspice took steps of about 1e-21 s and wrote two rows at exactly the same time, which no print precision separates. The power-up record now keeps the last row of a repeated time (benches/power_up.py, read_run) and still fails on a time that falls. The two enable waveforms, already simulated to their end, were read again with it; runs/power_up.txt says so.
