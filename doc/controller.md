# Calibration controller: rules for its design

The controller (bigilt_ctrl) is not built yet and stands in `signoff/pending` as `controller`. The
rules below come from cases worked through the plan, and its design and its logic bench must keep
them.

## Reset and clocks

- The controller is clocked by ref_div and held in reset while en is low or the bias has not
  started (reset = not (en and bias_ok)), released synchronously. vdd can ramp up with en already
  high, so a reset taken from en alone leaves the flops at random, ready among them.
- ref_ps_on = en and not ready, combinational, with the same bias_ok gate on the ready term. A
  flopped ref_ps_on that resets low never releases reset.

## Wait before the first window

While the reference is still starting, the reference prescaler's self-biased input sits near
mid-rail, where the first TSPC stage can self-oscillate. ref_div can then run fast and early, so a
first window that opens a fixed number of ref_div edges after reset can open before the reference
runs. Suppose ref_div runs at 94 MHz for 5 us: a 1900-cycle window is then about 2.9 us short,
code 64 reads about 170 MHz low and is rejected, and the search ends far from the carrier.

- Before the first trial the controller waits a number of ref_div cycles that lasts at least the
  10 us start-up limit at the fastest ref_div rate a starting reference gives. 1500 cycles cover
  150 MHz. The startup bench prints that rate as `startup.ref_div_max_mhz` at every corner, but
  its 50 ps step does not resolve a self-oscillating TSPC stage: during the supply ramp at
  fast_hot ref_div still toggles at up to 242 MHz at a 5 ps step, where the bench reads 880 MHz
  (doc/failures/prescaler-start-self-oscillation.md). The wait cannot be sized until that figure
  is resolved or the toggling is stopped.
- The worst calibration is then the reference start (10 us), the wait (25.3 us at 59.4 MHz) and
  eight windows of 32.35 us, about 294 us.
- The logic bench feeds a burst of early, wrong-rate ref_div edges before the reference settles.

## Counting po_div

A single enable synchroniser in the po_div domain makes the enabled time a whole number of po_div
periods, so a count of both edges is always even and its resolution is 1 MHz, not the 0.5 MHz of
the trim budget (the worst trim error would become 3.1 MHz).

- Rising and falling po_div edges are counted by two counters, each behind its own two-flop
  synchroniser on its own edge, and the two counts are added.
- The sum is read only after both counters have stopped for four ref_div cycles.
- The logic bench checks odd totals against the calibration model.

## Search

- Seven successive-approximation decisions on windows of 1900 ref_div cycles. A count above 2N
  keeps the trial bit.
- The last kept and the last rejected counts are compared, and the one nearer 2N wins. A tie keeps
  the lower code.
- Code 0 is counted in an eighth window only when no bit was kept.
