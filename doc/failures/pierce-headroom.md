# Pierce inverter ran out of headroom at slow_cold

The first inverter (MN1 20 um, MP1 40 um, both L 0.13 um, C1 = C2 = 0.8 pF) left only 20 mV across the NMOS starve device at slow_cold. The stack of two gate-source voltages at ss, 0 C and 1.08 V took the whole supply, so the inverter, not the mirror, set the current. It drew about 60 uA instead of 137 uA and the start margin was 1.1, against the 3 we size for.

We widened the inverter to MN1 60 um and MP1 120 um, which lowers both gate-source voltages, and cut C1 and C2 to 0.26 pF each. The device and load capacitance adds about 0.3 pF on each side, so the total stays near the minimum of the critical gm for C0 = 0.5 pF. The small-signal margin at slow_cold rose to 3.1.

Run: `signoff sim benches/blocks.toml ref_osc --corner slow_cold`, before and after the change.
