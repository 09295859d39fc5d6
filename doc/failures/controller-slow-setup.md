# Controller missed setup at the slow corner

The controller's first cut met setup at the slow corner by 0.194 ns. With the trim offset added to
the target, the same flow missed it by 0.087 ns, on the path from the last kept count through the
nearer-count comparison and the +1 of the kept code into code_out. We moved that comparison into
a state of its own, and the flow then missed by 0.278 ns on another path: the sum of the two
counters, the subtraction of the last total and the keep decision, all in one 4 ns cycle.

The window's count is now registered on every ref_div edge and the decision reads the register.
The counters stand still for four quiet cycles before the decision, so the register is up to date
by then. Setup is met by 0.345 ns at the slow corner and hold by 0.118 ns at the fast corner, and
the logic bench still reports no failure, with the bound on cycles to ready unchanged.

Runs: `signoff sim signoff/bigilt.toml flow` after each change (commits 6d9a784, 36c7f6a and
423b020), and `PYTHONPATH=. python3 benches/rtl.py`.
