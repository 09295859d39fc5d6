# Input capacitance read from a one-point ac run is a scalar

The bench computed the input capacitance as imag(admittance[0]) after `ac lin 2 1.9e9 2.0e9`. ngspice stored a single row, so indexing failed with "indexing a scalar" and the error voided every run, including the ratio figures already printed.

We dropped the index and read imag(admittance) directly. Seen in the prescaler bench (`signoff sim signoff/bigilt.toml prescaler`) at typical before the fix.
