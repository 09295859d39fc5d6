# Bank frequencies at a fixed step missed a 2 ps run by up to 0.5 MHz

The bank bench moved to a fixed trapezoidal step with the dispersion correction f = tan(pi f_sim h) / (pi h). At 20 ps, typical, the corrected frequency over 4 to 8 ns still read 0.16 MHz above a 2 ps run at code 127, 0.10 MHz at code 64 and 0.07 MHz below at code 0, against the 0.1 MHz asked. At 14 ps typical came within 0.09 MHz, but slow_cold read 0.29 to 0.47 MHz high and fast_hot 0.25 to 0.49 MHz low. At fast_hot, code 0, the error was -0.49 MHz at 14 ps, -0.26 at 10 ps and -0.12 at 7 ps, so it scales with the step squared. The correction is exact for the linear parts of the tank, so the remainder comes from the PO's harmonics and nonlinear charges, and it follows the swing (0.67 V at slow_cold, 1.06 V at fast_hot).

A short window showed a second error. Zero crossings interpolated linearly between samples 20 ps apart are misplaced by up to about 0.1 ps, because v(rfp, rfn) carries some third harmonic, and that moved a 2 ns reading by up to 0.25 MHz from one window to the next. The 2 ps run showed no such scatter, so it was the measurement and not the circuit.

We made four changes:
- Each crossing is placed on the cubic through two samples either side (bigilt/fixed_step.py), and the frequency is the slope of a line fitted to the rising and falling crossings. That reads a sine with 15% third harmonic within 0.01 MHz over two cycles at 20 ps.
- The step is 14 ps.
- Codes 0 and 127 run once more at 7 ps. Since the remainder scales with the step squared, 4/3 of the difference between the two runs is the remainder at 14 ps, and bank_post.py removes it from every code, interpolated linearly between the two ends. It changes a step between adjacent codes by under 0.01 MHz.
- A differential kick of about 1 pC starts the PO near its final swing, so each code needs 2.1 ns and is read from 0.8 ns on.

Runs: scratch decks under `signoff sim` (20 ps and 2 ps over 8 ns, 14 ps and 2 ps over 2.8 ns at typical, 7 ps and 10 ps at fast_hot, not kept), the first `make l1-record` without the half-step runs (worst 0.092, 0.474 and 0.491 MHz at typical, slow_cold and fast_hot), then `make l1-record` (runs/l1_frequency_method.txt).
