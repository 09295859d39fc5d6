# Model missed the lock at +6 MHz

The model bench compares the Adler model, built from block figures, with the whole transmitter's own keyed run. At -6 MHz it agreed within 18.2% at typical and 19.0% at fast_hot. At +6 MHz it missed by 40.5% at typical and 86.4% at fast_hot, and at slow_cold it missed at both offsets (43.9% and 47.4%).

Three attempts are recorded at typical, each at +6 MHz:
- The injection current with the pair's drains held on vpo read 0.38 mA. Lock range was 25 MHz, and the model's lock time was 4.5 ns against the transistors' 15.3 ns, an error of 70.4%.
- With the drains swung as the locked tank swings them, the current fell to 0.27 mA and the lock range to 18 MHz. The locked phase then agreed within 23%, but the start phase did not. The model started in phase with the injection, while the transistors started 20 degrees behind.
- A starting PO runs at its small-signal frequency, 25 MHz below the large-signal f0 in its free run. With that frequency, the free run's growth rate and the drains swung at the locked phase, the trajectories took the same shape. At +6 MHz the transistors still settle 29.6 degrees behind the injection, against the model's 17.3.

Two causes remain. At +6 MHz the transistors' phase passes within 10.0 degrees of its final value 14 ns after the key, so their lock time jumps between 1.5 and 15.3 ns when the final window moves. The injection current's phase, a block figure, also moves by 5 degrees with the phase of the drain swing. Neither is fixed, and the row stands in `signoff/pending`.

Runs: runs/model_lock_attempts.txt and runs/model_lock.txt; the CI run of 64be4de for the corners.
