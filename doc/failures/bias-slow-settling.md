# Bias settling after en

After en rose, the start-up kick lifted vbn to about 0.26 V within 40 ns, and then the start-up device MS2 cleared it. From there the constant-gm loop crept to its operating point (0.374 V at typical) with a time constant near 200 ns, limited by the capacitance on vbp and a loop gain of 0.5 in that range. vbn reached 99% of its final value 0.83 us after en at typical and 1.05 us at slow_cold, and the Pierce waited for it. In the start-up testbench this cost about a microsecond of simulated time in each case.

MS2 is now 1 um by 4 um instead of 2 um by 1 um, so the kick lasts until vbn is close to its final value, and the bias decoupling capacitors are 0.15 pF instead of 0.6 pF. vbn now reaches 99% in 0.41 us (typical), 0.55 us (slow_cold) and 0.38 us (fast_hot) after en. The start-up node nst sits at 66 to 102 mV in operation, so the kick device stays off and the unit current is unchanged.

Run: a scratch deck of bias and pierce with en low from 20 to 60 ns at each corner, before and after the change.
