# Reference detector released late at fast_hot

The detector's static threshold, from a sine on xout that grows by 0.125 V/us, is 0.099 V peak at typical, 0.086 V at slow_cold and 0.123 V at fast_hot. In the startup testbench the reference's envelope grows by e in 75 to 105 ns near the release, and det, a node of about 40 fF fed by a few hundred nA of excess current, trails it by tens of ns. With the first stage after det at a low trip point (PMOS 0.5 um by 0.5 um, NMOS 2 um by 0.13 um), so that it leaned to no amplitude, ref_ok rose at 0.166 V on xout at fast_hot, 0.756 of the settled swing, against 0.75 (reference_release_fraction).

## Cause

A low trip point lets det fall to about a third of vdd before hit rises, and the hysteresis only acts after hit rises, so det slews over most of the supply on the small excess current alone. A high trip point on the same stage released at 0.140 V (0.635), but before the bias runs det rests at 0.7 to 0.8 of vdd at slow_cold, close to that trip point.

## Fix

The hysteresis switch MPH is driven by a stage of its own with a high trip point (fb), so it drops its unit as soon as det starts to fall. hit's stage trips near half of vdd, which keeps a wide margin to det's rest before the bias runs. A second switched unit (a hold at one unit rather than one and a half) gained only 0.01 of the fraction at fast_hot and was not kept.

| stage after det | fraction at fast_hot | xout at the release, fast_hot (V) |
|---|---|---|
| high trip point, hysteresis from hit | 0.635 | 0.140 |
| low trip point, hysteresis from hit | 0.756 | 0.166 |
| low trip point, hysteresis from fb | 0.726 | 0.160 |
| near half of vdd, hysteresis from fb (kept) | 0.658 | 0.145 |

Runs: `signoff sim signoff/bigilt.toml startup --corner fast_hot` for each variant (three corners for the kept one and the low trip point), and the static threshold from a scratch testbench of the bias and the detector with a linearly growing sine on xout at each corner.
