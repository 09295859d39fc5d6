# Function bench on the whole IP read the reference 6.9 MHz high

## Failure

The first function run on the whole IP at typical printed offset_from_early_f0_mhz = 9.88, where the reference pre-run had set the reference 3 MHz above the early f0 (1902.00 MHz in the pre-run). The keyed run read 1908.84 MHz, against 1901.90 MHz once fixed. It took 1793 s of CPU. Both bursts still locked, so bursts_locked was 2.

ngspice cuts trtol to 1 in any circuit that holds XSPICE devices, here the controller's bridges and d_cosim, and says so in the log ("Reducing trtol to 1 for xspice 'A' devices"). The keyed benches run at trtol = 1000 so that the step stays at its fixed 20 ps. With trtol at 1 the truncation error set the step instead, 7.8 ps on average (48,566 points over 380 ns). The correction of the trapezoidal step's dispersion, made for 20 ps, then moved a reading taken at shorter steps far too much, and the run had two and a half times the points.

## Fix

The benches' decks set ngspice's xtrtol to 1000, which keeps trtol for the XSPICE devices, and the function bench fails if its log shows trtol cut. The keyed run now has 19,072 points over 380 ns, the offset reads 2.93 MHz, and the whole bench took 469 s.

Runs: `signoff sim signoff/bigilt.toml function --corner typical`, before and after.
