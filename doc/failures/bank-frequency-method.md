# Bank frequencies at a 20 ps step missed a 2 ps run by 0.16 MHz

The bank bench moved to a fixed trapezoidal step with the dispersion correction f = tan(pi f_sim h) / (pi h). At 20 ps, typical, the corrected frequency over 4 to 8 ns still read 0.16 MHz above a 2 ps run at code 127, 0.10 MHz at code 64 and 0.07 MHz below at code 0, against the 0.1 MHz asked. The residual grows with the step squared and with the number of switches on, so it comes from the nonlinear device charges and the harmonics, which the correction of a linear LC does not cover.

A short window showed a second error. Zero crossings interpolated linearly between samples 20 ps apart are misplaced by up to about 0.1 ps, because v(rfp, rfn) carries some third harmonic, and that moved a 2 ns reading by up to 0.25 MHz from one window to the next. The 2 ps run showed no such scatter, so it was the measurement and not the circuit.

We made three changes:
- Each crossing is placed on the cubic through two samples either side (bigilt/fixed_step.py), and the frequency is the slope of a line fitted to the rising and falling crossings. That reads a sine with 15% third harmonic within 0.01 MHz over two cycles at 20 ps.
- The step is 14 ps. At typical it read 0.08 MHz above the 2 ps run at code 127, 0.06 MHz at code 64 and 0.01 MHz at code 0.
- A differential kick of about 1 pC starts the PO near its final swing, so each code needs 2.1 ns and is read from 0.8 ns on.

Runs: scratch decks under `signoff sim` at typical (20 ps and 2 ps over 8 ns, 14 ps and 2 ps over 2.8 ns, not kept), then `make l1-record` (runs/l1_frequency_method.txt).
