# xschem exits with status 10 when a schematic port disagrees with its symbol

The first tspc_div2 schematic used ipin for vdd and vss while tspc_div2.sym declared both pins inout. With the symbol beside the schematic, xschem wrote the netlist but exited with status 10, so `make build/netlist/tspc_div2.spice` stopped. The log file was empty and gave no hint. An instance line also read "IS MISSING" in prescaler.spice while the symbol was still being fixed.

We changed the supply ports to iopin so that every port direction matches the symbol, and the make target then passed for both tspc_div2 and prescaler. Seen on the first `make build/netlist/tspc_div2.spice` of the prescaler work.
