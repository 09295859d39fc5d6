# Prescaler input amplifier has no gain at slow_cold

At slow_cold the first cut divided at 1.5 GHz but not at 1.9 or 2.4 GHz. The waveforms at 2.4 GHz showed the fault in the input amplifier, not in the divider. g0 swung 0.38 V peak to peak, o0 only 0.30 V and o1 0.37 V, so ck1 never rose above 0.19 V and the first TSPC stage saw no clock. The same TSPC chain, clocked by an inv_1 from a clean 2.4 GHz square wave, divided at slow_cold.

The cause is the self-biased CMOS inverter. At ss and 0 C the thresholds of the lv devices are 0.52 V (NMOS) and 0.50 V (PMOS), which together nearly equal the 1.08 V supply. The inverter sat in weak inversion at 1.3 uA a stage (10 uA at typical), with a gm of about 50 uS against a few fF of load, so its unity-gain frequency fell below 2.4 GHz. Making the devices wider does not help, because the load grows with them.

We replaced both inverter stages with NMOS common-source stages with rppd loads (about 6 kohm) and a cascode whose gate is en. The first stage is biased drain to gate through rhigh, and the second is an equal copy, so o1 sits at the level of o0. The gate voltage is then set by the load current rather than by the sum of thresholds, which keeps the input in strong inversion at every corner. The cascode removes the Miller load on g0 and doubles as the enable, so the header, footer and hold-up devices are gone. With en low the loads pull o0, g0 and o1 to vdd and no current flows.

Two smaller changes were needed to keep the input capacitance near 7 fF. R1 was shortened to about 20 kohm because the end capacitance of a 34 um rhigh alone added about 1.7 fF to `in`. C1 shrank to about 30 fF. With the new amplifier an inv_1 still left ck1 at 0.9 V peak at slow_cold and 2.4 GHz, so the clock driver is now an inv_4, which divides down to half the nominal input amplitude there.

Seen in scratch decks that were not kept (first-cut waveforms, a clean-clock TSPC chain, the operating point). The fix was checked with the prescaler bench (`signoff sim signoff/bigilt.toml prescaler`) at every corner.prescaler at all three corners.
