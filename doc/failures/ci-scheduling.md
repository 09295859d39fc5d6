# Longest runs started last in the sign-off

With `-j 12`, `signoff run` started the six tx runs and six bank runs first, and the three function runs, the longest at about 18 CPU minutes each, only once those had finished. The sign-off was then heading for about 50 minutes against CI's 45, with the planted bank fault's three bank reruns still to follow.

All runs of the transmitter's configuration now start at once (`-j 48`), so the longest ones share the machine from the start and finish near the total CPU over eight cores. The bank fault is judged by LVS in the drawn core's configuration, which takes seconds, instead of three bank runs.

Run: a local `.ci/run` on a fresh clone, stopped after 12 minutes when the function runs had not started.
