# Flow timed out in the sign-off

On its own the controller's flow takes about 10 CPU minutes on two threads. In the first whole `.ci/run` with the flow bench, every run of the transmitter's configuration started at once, and the flow had not finished after its 20 minute time-out. signoff reported the three flow rows as errors, and the configuration failed.

The flow bench's time-out is now 60 minutes. In the next whole run the flow finished, with 0 violations, 0.345 ns of setup slack and 0.118 ns of hold slack.

Runs: `.ci/run` on fresh clones of b75997f (time-out) and 64be4de (finished).
