# CI over 45 minutes with the trim, model and flow benches

The trim, model, rtl and flow benches and the bias fault took the whole `.ci/run` to 2852 s, against CI's limit of 45 minutes. The runs add up to 299 CPU minutes. The largest shares are tx (95), model (56), function (36), divide (31) and trim (25). The bias fault's three trim runs are judged after every other run and add 389 s in series. Every run shares the machine with all the others, which adds 10 to 15% to each run's CPU.

Several cuts went into that run:
- tx reads f0 as the limit of three windows of a 55 ns run, instead of one 100 ns run.
- tx's final window is 60 ns.
- The function bursts are 110 ns.
- The model's keyed run is 90 ns after the key.

These were not enough. The model bench repeats much of the tx bench's preparation (the free run and the reference pre-runs), and it is the first place to look. The fault's cost follows the trim bench's.

Run: `.ci/run` on a fresh clone of 64be4de.
