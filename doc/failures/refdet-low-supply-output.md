# ref_ok rose with vdd below 0.4 V

With the detector's output taken through a kit inv_1 and buf_1, ref_ok reached 0.21 V at typical and 0.30 V at slow_cold while vdd passed 0.33 to 0.39 V in the startup testbench's supply ramp. Drawn stages with only 6 fF from det to vdd still gave 0.16, 0.25 and 0.34 V at typical, slow_cold and fast_hot, where ref_ok followed vdd. The controller cannot act at such a supply, but a release must not be seen before the reference runs.

## Cause

Below about 0.4 V every device conducts in deep subthreshold, so a stage's output is set by the ratio of leakages and by the capacitance from each node to each rail as vdd rises. det sat at 0.5 to 0.8 of vdd when its own capacitance to vdd was small, and each stage then passed a mid-rail level on.

## Fix

- det has 30 fF to vdd, hit and ref_ok have 20 fF to vss and hitb has 20 fF to vdd, so a fast ramp carries each node to the rail of the state with no amplitude before its devices conduct.
- hit's stage trips near half of vdd, hitb's high and ref_ok's low, so that in a slow ramp each stage leans to the same state.
- The current comparison on det (see the note on the ramp release) keeps det near vdd by leakage once the capacitors no longer help.

In the 1 us ramp the largest ref_ok before the release is now 21 mV at typical, 29 mV at slow_cold and 12 mV at fast_hot, and it stays there with the motional arm open (reference_release_quiet).

A 10 us ramp with the motional arm open was run once at each corner. ref_ok stays below 30 mV at typical and slow_cold, but at fast_hot it follows vdd up to 0.23 V while vdd is below about 0.27 V, where det is still at a third of vdd. From 0.27 V on it is low. No kit cell switches at that supply, so this is left as it is.

Runs: a scratch copy of the startup testbench that saves hit and ref_ok over the first 0.6 us of the ramp, at each corner, before and after each step, and a scratch copy with a 10 us ramp and the motional arm open (neither kept), then `signoff sim signoff/bigilt.toml startup --corner typical,slow_cold,fast_hot -j 3`.
