# Controller reported ready on a silent or stopped po_div

## Failure

The controller trusted every count. At low pwr the PO did not start in the trim fixture (design
review S1), so po_div was silent, every window counted 0, every bit was rejected, the eighth
window of code 0 tied at 0, and ready rose with code 0, 137 MHz from f1 at slow_cold. A po_div
that stopped inside a window did worse (design review P4). Each counter's running flag is its
own two-flop synchroniser, clocked by po_div, so it stayed high once po_div stopped. DRAINING
never saw four quiet cycles, and the IP stayed in calibration with the PO on at the trial code
until en fell. A stop after 60% of the first window would also have counted about 2280, so bit 6
would have been rejected and the search would have ended about 110 MHz from f1 with ready high.

## Fix

Every window is now checked. A count outside 0.85 to 1.16 of 2N (3230 to 4408 at N = 1900), or a
drain that has not ended 16 ref_div cycles after the window's end, sends the controller to its
error state. There the PO, both prescalers and the search are off, ready stays low and the new
output error is high until reset. The calibration model's `search` ends in the same error.

## Runs

The logic bench on scratch copies of the controller (not kept), `PYTHONPATH=. python3
benches/rtl.py`:

| copy | cases that failed |
|---|---|
| drain bound removed | drain_never_ends, po_div_stop_60pct_window_0 and po_div_stop_97pct_window_3 reached neither ready nor error within 482.6 us |
| band check removed | po_div_silent ended ready with code 0 after eight windows, first_count_3229 and first_count_4409 ended ready after full searches, and so did the short build's first_count_108 and first_count_149 |
| as committed | none, 0 of 962 checks failed |
