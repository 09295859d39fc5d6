# Reference prescaler runs fast while the reference starts

The reference prescaler is enabled from en, so it runs while the reference is still small. Its input stage then sits at its self-bias point and the first inverter (ck1) parks at about 1.07 V at fast_hot. The TSPC stages behind it self-oscillate, and ref_div toggles in bursts at up to 362 MHz (four consecutive periods, edges counted between 30% and 70% of vdd). The controller's wait was planned for at most 150 MHz (1500 cycles for 10 us). At 362 MHz, 1500 cycles last 4.1 us, which still covers the 2.4 us start-up measured at fast_hot but not the 10 us limit.

The start-up testbench prints the figure as startup.ref_div_max_mhz, but its 50 ps step does not resolve a self-oscillating TSPC stage. Over the same 1.1 us it read 2222 MHz against 362 MHz at a 25 ps step, so the bench figure must not be used to size the wait. Nothing is fixed yet. Either the wait is sized from a finer run of this interval, or the divider's input is held at a defined level until the reference swing is large enough.

Runs: a scratch deck of the startup testbench's circuit at fast_hot, supply ramp only, 1.1 us at a fixed trapezoidal step of 25 ps and of 50 ps, saving ref_div and the divider's internal clocks.
