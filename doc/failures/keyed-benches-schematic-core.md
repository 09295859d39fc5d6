# Keyed benches still ran the schematic core

With the layout key in place, the first tx runs found code 111 nearest 1.9 GHz at fast_hot, where the bank bench put 1.9 GHz near code 90, and code 64 ran at 2020.4 MHz against 1956.5 MHz. The cells that signoff supplied held the schematic core, with CFIX still at its old size. build/netlist/bigilt_analog.spice was the top level with the core's, bias's, pierce's and prescaler's netlists appended, so the core came with bigilt_analog, and a bench that lists only bigilt_analog never asks for the extraction.

bigilt_analog.spice is now the top level alone, and tx, function and divide (and the records and crossings over bigilt_analog) list core as a cell of their own. Code 64 then ran at 1959.5 MHz at fast_hot, and the search chose code 89.

signoff still supplies the schematic core as a subcell of bigilt_analog, after the extraction. ngspice keeps the first definition and ignores the second with a warning ("redefinition of .subckt core, ignored"), so the benches simulate the extraction, but only because of that order.

Runs: `signoff sim signoff/bigilt.toml tx --corner slow_cold,fast_hot --at offset_mhz=6 --samples 0` before and after, and a two-definition scratch deck (not kept).
