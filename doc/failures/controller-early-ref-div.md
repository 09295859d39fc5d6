# Early ref_div edges reached the controller

## Failure

The reference prescaler was enabled by en alone, so it ran before the reference had amplitude,
and its self-biased input could make ref_div toggle far faster than the 4.0 ns that the flow
closes (880 MHz at a 50 ps step and 242 MHz at 5 ps, at fast_hot, failure note "Reference
prescaler runs fast while the reference starts"). At typical the controller left reset at
1.89 us, before the reference reached 90% at 2.09 us (design review P3). An edge 1.1 ns after the
last can leave any flop, the wait timer included, at any value, which the one-step-per-edge
Icarus replay of the burst cases cannot show.

## Fix

The controller's reset now also waits for ref_ok, from the amplitude detector at xout, and
ref_ps_on = en and ref_ok and not ready and not error. The prescaler stays off until the reference
has amplitude, so no early edge is made at all, and the release still goes through the two-flop
synchroniser on ref_div.

## Runs

On a scratch copy of the controller whose ref_ps_on ignored ref_ok (not kept), the logic bench saw
127 to 594 ref_div edges before ref_ok in each of the 59 cases and failed 120 checks. The committed
controller sees none in any case. The transistor run that shows the same from a supply ramp and from
an en edge waits for the amplitude detector.
