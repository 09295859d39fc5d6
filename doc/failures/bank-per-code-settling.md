# Bank codes read 0.3 to 0.9 MHz high against a long dwell

The recorded R5 run compares each code of the bank bench (8 ns from its own operating point, frequency over the last 4 ns) with the same code at the end of a 60 ns dwell in one continuous sweep. The two differ by 0.27 to 0.85 MHz, against the 0.1 MHz asked, always with the short run reading high. The steps between adjacent codes agree within 0.14 MHz, because the error is nearly the same for neighbouring codes.

The cause is not the bank's bias nodes, which start settled from the operating point, but the PO itself: after the start kick its amplitude and the rectified levels on the bank's switch nodes and the PO gates settle with time constants of several ns, and the frequency is still moving at 8 ns. An earlier run of 10 ns per code showed the same drift, 0.6 MHz between the windows 5 to 10 ns and 7 to 10 ns.

Not fixed yet. Longer runs per code would fix the reading but cost about 3 CPU minutes per extra ns over the 11 bank runs of a sign-off. Starting each code's PO from the settled amplitude of its neighbour is the cheaper fix to try next.

Run: `make r5-record` (runs/r5_settling.txt).
