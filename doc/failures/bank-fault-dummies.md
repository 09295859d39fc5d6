# Re-aimed bank fault shorted the tank to ground

The first patch of `layout/bank.tcl` made bit 6's mirrored positions spares, so that the array drew dummies there. A dummy inside a row sits under the row's top-plate bars, and it tied rfp and rfn to vss, so LVS reported the ports shorted and no extraction could be made. That is a broken drawing, not a slip that the bank bench could see.

The patch now wires the mirrored half of bit 6 to bit 5's lines, so bit 6 is drawn from 32 units and bit 5 from 64. LVS still rejects it, and the bank bench on its extraction reads step_min = -159.4 MHz at the 63 to 64 carry.

Runs: `make netlists layout` in a patched copy (the short), then runs/bank_fault_copy.txt.
