# Function run over 20 CPU minutes at fast_hot

With two 250 ns bursts, 20 ns search runs and four search runs to find the operating code, one function run took 1446 s of CPU at fast_hot, over the 20 minutes that one run may take. The keyed run of the whole transmitter costs about 1.3 s of CPU per simulated ns at a fixed 20 ps step, and the search and the pre-runs took a third of the rest.

The bursts are now 200 ns, 60 ns apart, with the final phase read over the last 100 ns of each, where it has settled within about 3 degrees. The search runs last 12 ns and are read on a cubic crossing fit, the first slope guess is 2.5 MHz a code, and the reference pre-runs after the first last 150 ns. The run then took 1121 s at fast_hot.

Runs: `signoff sim signoff/bigilt.toml function --corner fast_hot --samples 0` (cpu_s = 1446 before, 1121 after).

On the extracted core, with the half-step remainder added, a function run took 1211 s at slow_cold with all eight cores busy. The function bench now keys from the search's early f0, which drops the 100 ns free-running run and its remainder, and its two bursts are 150 ns, 40 ns apart. The CI run then took 811 to 880 s for function.

Runs: `signoff sim signoff/bigilt.toml function --corner slow_cold --samples 0` (cpu_s = 1211.4), then the CI run on d0e2ee9 (runs/cpu.csv).
