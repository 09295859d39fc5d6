# Operating point fails at slow_cold with the input amplifier disabled

With en low, the header and footer of the input amplifier cut every path to the amplifier output (o0), its gate (g0) and the in node, so the three nets were held only by leakage. At slow_cold the operating point at 1.9 GHz and 2.4 GHz failed (gmin and source stepping, then "Transient op failed, timestep too small"), and those runs gave no ratio. Typical and fast_hot converged.

The first fix pulled o0 to vss with a minimum NMOS while disabled. That opened a sneak path from the ck1 hold-up device (M7) through the second stage PMOS, the shared header node vp and the first stage PMOS into o0, and the disabled current rose from 2 nA to 16 to 48 uA over the corners. o0 is now pulled to vdd by a minimum PMOS (M8, gate en) instead, which turns both amplifier PMOS devices off. Both steps were seen in the prescaler bench on successive three-corner runs. The input stage has since been rebuilt (see the note on slow_cold gain), so M7 and M8 are gone.
