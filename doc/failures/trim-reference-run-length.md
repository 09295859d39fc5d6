# Shorter reference runs misread f1's shift

To save CPU, the trim bench's two reference runs were cut from 300 and 150 ns to 200 and 100 ns. At fast_hot, f1's shift between the calibration and transmit states then read +0.257 MHz against +0.127 MHz, and the trim error rose from 2.61 to 2.84 MHz. The first run starts from a guessed motional current, and its frequency still moves with the amplitude in a window that opens 100 ns after the start.

The runs are back at 300 and 150 ns.

Runs: `signoff sim signoff/bigilt.toml trim --corner fast_hot`, with each length.
