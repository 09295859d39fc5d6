# Bank bench took 9.3 CPU minutes at slow_cold

With 2.3 ns a code at a fixed 14 ps step the bank bench took 468 s of CPU at typical and 449 s at fast_hot, but 558 s at slow_cold, against 8 minutes. Every one of the 128 operating points at slow_cold needed ngspice's dynamic gmin stepping (1.1 s each), while those at typical converged directly.

The deck now allows 400 Newton iterations for an operating point (itl1=400, default 100), so the operating points at slow_cold converge directly in about 0.55 s, and each code runs 2.1 ns. Two crossing corners with ss and ff devices then took 420 s and 435 s.

Runs: `signoff sim signoff/bigilt.toml bank --corner slow_cold --samples 0` (cpu_s = 557.6 before the change), a scratch deck of two operating points at slow_cold (1.14 s each with gmin stepping, 0.55 s with itl1=400, not kept), then `signoff sim benches/crossings.toml bank --corner cross_ss_bcs --samples 0` (cpu_s = 419.9).
