# bigilt

bigilt is an injection-locked 1.9 GHz on-off-keying transmitter IP for IHP SG13G2. A tail-less
cross-coupled LC power oscillator (PO) on a 0.5 V rail drives the 200 ohm differential load of a
1:4 balun directly. A small injection pair locks it to a Pierce reference oscillator built around
an off-chip Butterworth-Van Dyke resonator, so the output starts and stays on the reference's
frequency as soon as it is keyed. A 7-bit capacitor bank keeps the PO's free-running frequency
within a few MHz of the reference. It is trimmed at every power-up by counting two divide-by-32
prescalers.

The [datasheet](doc/datasheet.md) gives the IP's ports, its operating conditions, every result with
the run and netlist that gave it, and plots from the recorded runs.

```
  vdd 1.2 V                                                  vpo 0.5 V
     |                                                           |
 +---+---------------+  xin,xout  +------------------------------+--+
 | bias (const gm)   |----------->| core (drawn)                     |   coil 5 nH
 | pierce reference  |            |  injection pair   inj_on         |== rfp,rfn ==> 200 ohm
 | + BVD resonator   |            |  power oscillator pwr[2:0] po_on |   (lumped, Q 15)
 +---+---------------+            |  capacitor bank   code[6:0]      |
     | xout                       +--+-------------------------------+
 +---v---------+  ref_div            | rfp tap (rfn carries a dummy)
 | prescaler 32|-------+       +-----v-------+  po_div
 +-----^-------+       |       | prescaler 32|-------+
       | ref_ps_on     v       +-----^-------+       v
                  (controller bigilt_ctrl)      po_ps_on
```

## Results

The transmitter's rows are judged by `signoff run signoff/bigilt.toml` with the core extracted
from its layout and every other block on its schematic (transistors, junction areas from the
kit's model, estimated wire loads). signoff reports such a row as met "on the schematic",
because the other blocks are not drawn. The drawn core is also judged alone by
`signoff run signoff/core.toml`. Both ran whole in one run of `.ci/run` on a fresh clone of
commit e2ab37c (2026-12-22), and every figure below comes from that run unless another run is
named (the table is written by `doc/results_table.py` from the run's spec/values.csv). The
corners are typical (tt, 1.2 V, 27 C, vpo 0.5 V), slow_cold (ss, 1.08 V, 0 C, vpo 0.45 V,
passives wcs) and fast_hot (ff, 1.32 V, 85 C, vpo 0.55 V, passives bcs).

| row (figure) | limit | typical | slow_cold | fast_hot | margin at the worst corner |
|---|---|---|---|---|---|
| output_power (tx.pout_dbm) | at least -3 dBm | 2.931 to 2.932 | 0.5855 to 0.6629 | 4.202 to 4.212 | 3.59 dBm at slow_cold |
| efficiency (tx.efficiency_pct) | at least 22 % | 37.47 to 37.59 | 32.62 to 33.05 | 33.45 to 33.5 | 10.6 % at slow_cold |
| efficiency_typical (stretch) (tx.efficiency_pct) | at least 30 % | 37.47 to 37.59 |  |  | 7.47 % at typical |
| lock_time (tx.lock_ns) | at most 1000 ns | 1.445 to 8.988 | 7.926 to 32.87 | 0.9029 to 11.29 | 967 ns at slow_cold |
| transmit_power (tx.power_mw) | at most 6 mW | 5.226 to 5.242 |  |  | 0.758 mW at typical |
| bank_step_max (bank.step_max_mhz) | at most 4 MHz | 3.389 | 3.65 | 3.19 | 0.35 MHz at slow_cold |
| bank_step_min (bank.step_min_mhz) | at least 0 MHz | 2.022 | 2.096 | 1.937 | 1.94 MHz at fast_hot |
| bank_span (bank.span_mhz) | at least 300 MHz | 330.2 | 350.1 | 311.5 | 11.5 MHz at fast_hot |
| bank_step_max_mismatch (bank.step_max_mhz) | at most 4 MHz | 3.336 to 3.404 |  |  | 0.596 MHz at typical |
| bank_step_min_mismatch (bank.step_min_mhz) | at least 0 MHz | 1.97 to 2.019 |  |  | 1.97 MHz at typical |
| bank_span_mismatch (bank.span_mhz) | at least 300 MHz | 327.2 to 330.6 |  |  | 27.2 MHz at typical |
| trim_error (trim.error_mhz) | at most 3 MHz | 1.761 | 2.02 | 1.93 | 0.98 MHz at slow_cold |
| calibration_time (trim.time_us) | at most 300 us | 262.7 | 262.8 | 262.6 | 37.2 us at slow_cold |
| calibration_time_stretch (stretch) (trim.time_us) | at most 150 us | 262.7 | 262.8 | 262.6 | -113 us at slow_cold |
| model_lock_agreement (model.lock_error_pct) | at most 25 % | 29.61 to 56.14 | 42.21 to 65.07 | 20.29 to 87.16 | -62.2 % at fast_hot |
| reference_startup (startup.time_us) | at most 10 us | 2.098 | 2.309 | 2.381 | 7.62 us at fast_hot |
| bias_loop_stability (stability.bias_loop_gain_db) | at most -3 dB | -6.059 to -6.059 | -5.863 to -5.863 | -6.04 to -6.04 | 2.86 dB at slow_cold |
| prescaler_input_stability (stability.prescaler_phase_margin_deg) | at least 60 deg | 109.1 | 110.4 | 109.2 | 49.1 deg at typical |
| function_typical (function.bursts_locked) | at least 2 | 2 |  |  | 0  at typical |
| function_corners (function.bursts_locked) | at least 2 | 2 | 2 | 2 | 0  at fast_hot |
| logic_bench (rtl.failures) | at most 0 | 0 |  |  | 0  at typical |
| logic_reset (rtl.reset_unknowns) | at most 0 | 0 |  |  | 0  at typical |
| logic_routed (flow.violations) | at most 0 | 0 |  |  | 0  at typical |
| logic_setup_slack (flow.setup_slack_ns) | at least 0 ns | 0.2886 |  |  | 0.289 ns at typical |
| logic_hold_slack (flow.hold_slack_ns) | at least 0 ns | 0.1102 |  |  | 0.11 ns at typical |
| offset_guard_low (tx.offset_mhz) | at least -6.2 and at most -5.8 MHz | -6.062 | -6.088 | -6.074 | 0.112 MHz at slow_cold |
| offset_guard_high (tx.offset_mhz) | at least 5.8 and at most 6.2 MHz | 5.936 | 5.911 | 5.925 | 0.111 MHz at slow_cold |
| reference_amplitude_at_key (tx.ref_amplitude_error_pct) | at most 2 % | 0.007762 to 0.01724 | 0.0117 to 0.04207 | 0.2864 to 0.3017 | 1.7 % at fast_hot |
| lock_time_lowest_power (tx_low.lock_ns) | at most 1000 ns | 1.448 to 6.285 | 2.461 to 5.047 | 1.405 to 8.459 | 992 ns at fast_hot |
| offset_guard_low_lowest_power (tx_low.offset_mhz) | at least -6.2 and at most -5.8 MHz | -6.062 | -6.088 | -6.074 | 0.112 MHz at slow_cold |
| offset_guard_high_lowest_power (tx_low.offset_mhz) | at least 5.8 and at most 6.2 MHz | 5.936 | 5.91 | 5.924 | 0.111 MHz at slow_cold |
| po_prescaler_in_place (divide.po_ratio) | at least 31.99 and at most 32.01 | 32 | 32 | 32 | 0.01  at fast_hot |
| reference_prescaler_in_place (divide.ref_ratio) | at least 31.99 and at most 32.01 | 32 | 32 | 32 | 0.01  at fast_hot |
| prescaler_ratio (prescaler.ratio) | at least 31.99 and at most 32.01 | 32 to 32 | 32 | 32 to 32 | 0.0099  at typical |
| prescaler_off_current (prescaler.idd_off_ua) | at most 1 uA | 0.002752 | 0.001084 | 0.09095 | 0.909 uA at fast_hot |
| prescaler_input_shift (prescaler.cin_shift_ff) | at least -0.8 and at most 0.8 fF | -0.4693 | -0.3437 | -0.08104 | 0.331 fF at typical |
| prescaler_quiet (prescaler.quiet_edges) | at most 0 | 0 | 0 | 0 | 0  at fast_hot |
| reference_release_edges (startup.early_edges) | at most 0 | 0 | 0 | 0 | 0  at fast_hot |
| reference_release_fraction (startup.release_fraction_max) | at most 0.75 | 0.4716 | 0.403 | 0.6585 | 0.0915  at fast_hot |
| reference_release_fraction_low (startup.release_fraction_min) | at least 0.25 | 0.469 | 0.402 | 0.6575 | 0.152  at slow_cold |
| reference_release_amplitude (startup.release_amp_min_v) | at least 0.1 V | 0.1412 | 0.132 | 0.145 | 0.032 V at slow_cold |
| reference_release_time (startup.release_us) | at most 10 us | 2.007 | 2.176 | 2.291 | 7.71 us at fast_hot |
| reference_release_quiet (startup.ref_ok_quiet_v) | at most 0.3 V | 0.02139 | 0.02926 | 0.0115 | 0.271 V at slow_cold |

The benches that hold the core (tx, function, divide, bank, trim and model) ran it extracted;
startup, stability and prescaler hold no part of it and ran on the schematics. trim and model
are the calibration and Adler models on each corner's own transistor figures, rtl is the
controller in Icarus and flow the routed controller. One row misses and stands in
`signoff/pending`: model_lock_agreement, met only at -6 MHz at fast_hot (20.3%).
calibration_time_stretch is a stretch row and gates nothing. The [datasheet](doc/datasheet.md) tags every figure with its netlist.

The tx bench runs at each corner's operating code, the code whose free-running frequency f0 lies
nearest 1.9 GHz: 64 at typical, 43 at slow_cold and 92 at fast_hot (65, 44 and 92 at pwr 0). f0
is the geometric limit of three 15 ns windows of a 55 ns run (30 ns windows of a 120 ns run at
pwr 0), because the PO's swing and gate bias settle slowly after a start. After the key the
reference is pulled by the injection gates by -0.07 to -0.33 MHz (tx.pull_mhz), its amplitude
steps by -1.7 to +4.0% (tx.ref_step_pct), and the final phase is read 200 to 260 ns after the
key. The function bench keys
the whole IP through the controller in d_cosim, started after a trim at the code its search
found.

## Drawn core

![core layout](doc/core_layout.png)

`layout/core.tcl` draws the core in Magic with the kit's device generators (`make layout`
writes build/layout/core.gds, and `make layout-plot` the picture above). The PO's four pairs are
interleaved in 19 units of 3 um fingers a side (the main and 4x pairs in two-finger units, the 2x
and 1x pairs in single fingers), each pair centred on the row's middle unit and mirrored about the
tank axis, with the injection pair on the axis and the foot switches split into mirrored halves. The bank's 254 unit capacitors sit in a
common-centroid array with dummies at the row ends, each slice's switch and resistors beside its
capacitors, and the drivers with the off-state bias generator at the array's left edge.

| row (figure) | limit | typical | slow_cold | fast_hot | margin at the worst corner |
|---|---|---|---|---|---|
| output_power (core_power.pout_dbm) | at least -3 dBm | 2.834 | 0.3357 | 4.173 | 3.34 dBm at slow_cold |

The same run found no DRC error and an LVS match, and gave an area of 94,003 um2
(core.area_um2). The extracted wiring was 7,246 fF over all nets, and the code nearest 1.9 GHz
was 64 at typical, 43 at slow_cold and 92 at fast_hot.

Every bench that holds the core simulates its extraction, in both configurations.
`layout/extract.tcl` has Magic extract the flattened core with capacitance only, and
`layout/reduce_extracted.py` merges the parallel fingers of each device into one instance, moves
coupling capacitors under 10 aF to ground at both ends, and puts the ports in the schematic's
order (`make layout` writes build/extracted/core_sim.spice). signoff checks that this netlist
matches the schematic and holds at least half of the capacitance of its own extraction. The
reduction moved the frequency by 0.01 MHz and cut the core's CPU by about 40%
(doc/failures/extracted-core-cpu.md). The core's schematics carry no wire estimates.

## Recorded runs

Outside CI, each written to `runs/` by a make target, failures too. The trim, states, power-up and
l1-free records ran on the circuit as it is now, and the power, divide-crossing, ratings, bank-crossing and
block-crossing records on it before the amplitude detector was added. The others
ran before the PO's main pair grew to 84 um and the prescaler's input to four stages, and have
not been run again.

| make target and record | what it compares | result |
|---|---|---|
| `r1-record` (r1_series_resonance.txt) | the reference with Lm left at series resonance for f0 + 6 MHz | lands 30.6 MHz above f0, so the offset guard fails as it should (first landing) |
| `l1-record` (l1_frequency_method.txt) | the bank bench's codes 0, 64 and 127 against a 2 ps run, every corner, extracted core | within 0.016 MHz |
| `l1-reference-record` (l1_reference_method.txt) | the reference alone at the keyed benches' 20 ps against 2 ps, every corner | within 0.006 MHz |
| `l1-free-record` (l1_free_method.txt) | the PO's f0 at the operating code as the keyed benches read it, in the keyed state (14 ps and the 7 ps remainder), against 2 ps, extracted core, present circuit | 0.098, 0.123 and 0.038 MHz low at typical, slow_cold and fast_hot, which misses 0.1 MHz at slow_cold (signoff/pending); without the remainder 0.04, 0.48 and 0.27 MHz |
| `r5-record` (r5_settling.txt) | codes 56 to 72 and every carry against a 60 ns dwell, typical | steps within 0.021 MHz except at the carries (up to 0.22 MHz), where the dwell has not settled |
| `r5-carry-record` (r5_carry.txt) | the carries 1 to 2, 15 to 16, 31 to 32 and 63 to 64 over a 150 ns dwell, typical, extracted core | every step within 0.053 MHz of the bench's after 150 ns (0.39 to 0.61 MHz after 60 ns) |
| `l3-record` (l3_switch_stress.txt) | voltages across bit 0's switch, free-running at fast_hot, codes 0, 64 and 127 | at most 1.30 V off and 1.37 V on |
| `ratings-record` (l3_ratings.txt) | largest V_GS, V_GD and V_DS of every device class over transmit, both keying edges and calibration, fast_hot, codes 0 and 127, pwr 7 and 0, schematic core (the record names the PO's inner nodes) | every device within the kit's 1.65 V: the off PO prescaler's input device 1.623 V (pwr 7, code 0), bank switch 1.42 V, foot switches 1.35 V, the prescaler's later stages 1.35 V, PO pairs 1.23 V, injection pair 1.21 V |
| `bank-model-record` (bank_model.txt) | the bank bench's capacitor model against all 128 codes of the same run, extracted core, every corner | step_max, step_min and span within 0.03 MHz; single codes within 0.13 MHz |
| by hand (bank_fault_copy.txt) | the bank bench at typical on a copy with the bank fault's drawn bank | step_min -159.4 MHz at the 63 to 64 carry, so the fault is seen |
| `crossings-bank` (crossings_bank.txt) | the bank bench at the eight crossings of benches/crossings.toml, extracted core | every crossing meets the bank's rows; the smallest span is 303.6 MHz (ff, coil 5% high) and the largest step 3.78 MHz (ss, coil 5% low) |
| `crossings-blocks` (crossings_blocks.txt) | startup, stability and prescaler at every crossing | every row met: start-up 2.04 to 2.39 us, prescaler gain stage phase margin 107.7 degrees at worst (ss, high supply), division by exactly 32 at 1.9 GHz; the stability runs were repeated after the operating point fix (doc/failures/stability-operating-point.md) |
| `crossings-divide` (crossings_divide.txt) | the divide bench at pwr 0, codes 0 and 127, at every crossing, extracted core | po_div divides by exactly 32 at all 16 runs; the divided periods held 31.974 to 32.016 PO cycles |
| `power-record` (power.txt) | tx at +6 MHz at every pwr code at the three corners, f0 from 30 to 120 ns of the free run, extracted core | the output rises with every code: 1.79 to 2.93 dBm at typical, -1.36 to 0.66 dBm at slow_cold, 3.24 to 4.20 dBm at fast_hot; efficiency 24.7% at worst (slow_cold, pwr 0); lock within 32.4 ns |
| `trim-record` (trim.txt) | the trim bench at every corner with its coil sweep printed, both states in bigilt_analog at pwr 7 and 0 | worst trim error 1.76, 2.02 and 1.93 MHz at typical, slow_cold and fast_hot (slow_cold at pwr 0, the others at pwr 7); OFFSET 0 gives the smallest worst error over the corners (2.02 MHz, against 2.49 at -1 and 2.55 at +1); calibration within 262.8 us (295.3 us for the eight-window search) |
| `power-up-record` (power_up.txt) | bias, Pierce with resonator and loads, amplitude detector, reference prescaler and the controller in d_cosim, from a 1 us supply ramp with en high and from an en edge, three corners, 5 and 50 ps | no ref_div edge before ref_ok in any run; ref_ok 1.93 to 2.18 us after the ramp starts and 1.15 to 1.34 us after the en edge, 0.09 to 0.13 us ahead of the reference's 90% amplitude, at 0.43 to 0.68 of its settled swing (5 ps); the first 64 half periods after it within 8.2 to 8.9 ns; the 50 ps runs put ref_ok 0.08 to 0.11 us later |
| `states-record` (states.txt) | the PO's f0 in both trim states at each corner's operating code, in the core fixture and in bigilt_analog (pwr 7 and 0), extracted core | the injection foot moves f0 by -1.85, -1.10 and -2.76 MHz in the fixture against -0.28, -0.02 and -0.66 MHz in bigilt_analog at pwr 7 (typical, slow_cold, fast_hot) and -0.07, +0.11 and -0.46 MHz at pwr 0 |
| `model-record` (model_lock.txt) | the model bench at typical at both offsets | -6 MHz: agreement within 18.2% (lock 8.50 against 9.13 ns); +6 MHz: 39.8%, the transistors settle 29.6 degrees behind the injection against the model's 17.3 |
| by hand (model_lock_attempts.txt) | the model bench's three attempts at typical | see the pending row model_lock_agreement |
| `phase-noise-record` (phase_noise.txt) | the phase noise estimate from .noise at each corner (`doc/phase_noise.md`) | locked output -143.3 to -139.6 dBc/Hz at 1 MHz offset over the corners, an estimate |
| `crossings-tx` (crossings_tx.txt) | tx at the two supply crossings, both offsets, extracted core | every run locks (1.4 to 44.4 ns) with 1.73 to 3.87 dBm and at least 27.8% efficiency; the reference amplitude at the key misses 2% at ff, low supply, -6 MHz (2.58%) |

## CI time

The last `.ci/run` on a fresh clone of bba244a took 1990 s (33.2 minutes) on this machine's 8
cores, with nothing else running, of which `signoff run` took 1979 s. That is over the 30 minutes
aimed at and within the 45 allowed. The transmitter's spec runs took 1544 s and its planted
faults 434 s after them, because the injection-mirror fault reruns trim, about 6.5 CPU minutes
a corner, at every corner. The drawn core's configuration ran beside them. The runs add up to
194 CPU minutes over 61 runs (`runs/cpu.csv`, made by `make cpu-record`; the rtl and flow commands
print no CPU figure, so they have no CPU in it). The largest shares are tx (45.0 CPU minutes over
six runs), tx_low (42.0), model (26.9), trim (25.2), function (18.5) and divide (11.1), and the
longest run took 510 s (trim, typical). The run of e2ab37c, with the same circuit and benches,
took 1953 s; the run of a638b72 before the landing of e2ab37c took 1369 s, the landing before
that 2,381 s in CI and 1,940 s in a review's run on an idle machine.

A whole-transmitter transient costs well over 1 s of CPU per simulated ns at a fixed 20 ps step,
because every bank slice and both prescalers are evaluated at every step, so every run is cut to
what its rows need:
- tx keys 40 ns into its run and reads its final window 200 to 260 ns after the key, and tx_low
  reads its final window 60 to 120 ns after the key; function keys two bursts of 110 ns, 40 ns
  apart, from the search's early f0;
- divide starts the reference from a guessed motional current, with no pre-run, and counts over
  40 to 110 ns;
- the code search runs 12 ns a code, f0 is the limit of three windows of one 55 ns run at the
  chosen code, and the remainder comes from its search run repeated at 7 ps;
- the bank bench runs 18 codes, 2.1 ns each from its own operating point, and trim reuses them;
- the model bench keys at code 64 for 90 ns;
- the startup bench stops once the reference's envelope has settled.

## Open items

`signoff/pending` lists what is not met or not built, with its reason. `signoff run` prints
SIGNOFF OPEN while every failing item stands there, and only SIGNOFF PASS is signed off.

- The model's lock agreement misses its 25% (pending row, with its figures).
- Not built yet: the pull of the PO by the reference during calibration in the calibration model.
- The tuning table's steps come from the core fixture, moved as a whole to the IP's f0 at the
  code nearest 1.9 GHz.
- The ratings record does not yet name the amplitude detector's devices.
- The keyed benches' f0 method lies within 0.123 MHz of a 2 ps run (slow_cold), against 0.1 MHz.
- The startup bench loads the reference with the injection pair's schematic, which has carried
  no wire estimates since the core is simulated extracted.

## Blocks

| cell | contents |
|---|---|
| po | main cross-coupled pair (84 um a side), always on while keyed, and three binary pairs (3, 6 and 12 um) on pwr[2:0], gates AC-coupled and biased through rhigh, a foot switch for each pair |
| inj | injection pair, drains on rfp and rfn, gates AC-coupled to xin and xout, own foot switch |
| bank | 127 unit slices (cap_cmim pair, differential switch, rhigh bias), bit k is 2^k slices, kit standard-cell drivers, and vbank, the off-state bias of the switch nodes (0.65 to 0.92 V over the corners) from a diode-connected follower on vdd |
| core | po, inj, bank, the fixed tank MIM, the prescaler tap on rfp and its dummy on rfn; drawn in `layout/` |
| bias | constant-gm reference on rppd with start-up (bias_core inside a wrapper of the same ports), the Pierce's mirror biases, the PO and injection gate biases, and bias_ok, high once the loop carries its current |
| pierce | current-reuse complementary inverter starved from the bias, gates AC-coupled to xin and held a fixed drop from xout, C1 and C2 |
| refdet | amplitude detector on xout: a rectifier in weak inversion, AC-coupled and biased from a replica on vbp, against twice the current of its own copy at the same gate level, with hysteresis; ref_ok rises at 0.13 to 0.14 V peak on xout and is cleared by en low |
| prescaler | AC-coupled input amplifier of three self-biased gain stages and an offset stage whose rest level parks ck1 low, a PMOS clamp that holds the off input's peaks near vdd, and five TSPC divide-by-2 stages with an enable (prescaler_core inside a wrapper of the same ports; two copies) |
| bigilt_analog | every block above, the coil model, the foot-switch drivers and the IP's decoupling: 101 pF of MIM on vpo and 19 pF on vdd (SPICE) |
| bigilt_ctrl | calibration controller on ref_div: reset synchroniser, wait, two po_div edge counters, successive approximation and the nearer of the last two trials (`rtl/`) |
| bigilt | the whole IP: bigilt_analog with bigilt_ctrl in ngspice's d_cosim, behind bridges and kit buffers that stand for its cells (SPICE, `doc/controller.md`) |

## Ports of bigilt_analog

bigilt_analog exposes the controller's side of the blocks. The whole IP's ports are listed in
the controller's design note.

| port | direction | domain | function |
|---|---|---|---|
| vdd | supply | 1.08 to 1.32 V | reference, prescalers, bias, drivers |
| vpo | supply | 0.45 to 0.55 V | coil centre tap |
| vss | ground | | |
| rfp, rfn | out | RF | tank nodes to the 200 ohm balun load |
| xin, xout | analog | vdd | resonator terminals |
| en | in | vdd | low powers the bias, reference and PO gate biases down |
| code[6:0] | in | vdd | bank code, a larger code adds capacitance |
| pwr[2:0] | in | vdd | power pairs, 7 is the maximum |
| po_on, inj_on | in | vdd | foot switches of the PO pairs and of the injection pair (both follow key) |
| po_ps_on, ref_ps_on | in | vdd | prescaler enables |
| po_div, ref_div | out | vdd | divided PO and reference clocks |
| bias_ok | out | vdd | the bias has started |
| ref_ok | out | vdd | the reference has amplitude |

## Benches

| bench | what it runs |
|---|---|
| tx | bigilt_analog at pwr 7 fed through 1 nH and 0.1 ohm on each supply (`benches/transmitter.sp`): the operating code from short free-running runs, f0 at that code in the keyed state (injection foot on, prescalers off, the resonator detuned to 1.7 GHz and at rest) with the injection-off f0 of the search's window printed beside it, the reference alone in its state before the key until Lm puts it at f0 plus the offset, then a keyed run from the motional current of that pre-run, keyed 40 ns in; it prints the offset before the key, the pull after it, lock time, power and efficiency, and the reference's amplitude over 20 ns before the key against the settled amplitude of the pre-run, with the step it takes after the key (ref_step_pct) |
| tx_low | tx at pwr 0, where the PO's swing is smallest, with f0 from 30 to 120 ns of its free run and the final window 60 to 120 ns after the key, for lock and offset only |
| function | the same search and pre-run with the reference 3 MHz above the search's early f0 (5 to 6 MHz above the settled f0), then the whole IP (`benches/transmitter_ip.sp`) keyed through the controller in d_cosim, which starts in its post-trim state at the operating code; two 110 ns bursts 40 ns apart, and a burst counts when it locks within 10 degrees in at most 1 us and reaches -3 dBm, and only when the gap is 30 dB down; it prints the code that the controller holds |
| divide | bigilt_analog at pwr 0 in the calibration state (PO on, injection off, both prescalers on) at codes 0 and 127, with the reference running; the cycles of the PO and of the reference counted between the first and last rising edges of po_div and ref_div over 40 to 110 ns |
| bank | the core at pwr 7 with injection off and the PO prescaler in place as the tap's load, 18 codes from their own operating points, 2.1 ns each at a fixed 14 ps step; a capacitor model fitted to them gives the other 110 codes (`bigilt/bank_model.py`) |
| startup | bias, Pierce, injection pair, reference detector and the reference prescaler, enabled by a kit and2 of en and ref_ok in place of the controller, from a 1 us supply ramp and from an enable edge after the bias has discharged; the longer start-up to 90% of the settled amplitude, when bias_ok and ref_ok rise in each case, the xout amplitude at the rise of ref_ok against the settled one, the ref_div edges before it, and ref_ok over a third ramp with the motional arm open |
| stability | .ac at the operating point: the constant-gm loop's gain and the phase margins of the prescaler's three self-biased gain stages (the row takes the smallest), each loop opened at a gate by 1 GH and driven through 1 F |
| prescaler | one prescaler behind the 15 fF tap, 0.3 V peak at 1.5, 1.9 and 2.4 GHz, its current and input capacitance on and off, and its output edges with en high and no input (quiet_edges) |
| rtl | the controller in Icarus under cocotb against the calibration model (tables from the bank bench and the model, ties, odd totals, early ref_div, random power-ups), and a reset test from unknown flops (`doc/controller.md`) |
| flow | the controller through the kit's stock OpenROAD flow for ihp-sg13g2 with CORNERS = slow fast and a 5% derate, ref_div at 4.0 ns and po_div at 14 ns (`doc/controller_flow.md`); routing and DRC violations and the worst setup and hold slack |
| trim | the bank bench's 18 codes and its capacitor model for the tuning table, moved by the settling seen at the code nearest 1.9 GHz; f0 in bigilt_analog, with the Pierce's own loading and the resonator detuned and at rest, in the calibration state (both prescalers on, injection off) and the transmit state (prescalers off, injection on), at pwr 7 and pwr 0, and f1 on the reference in the same two states; then the calibration model over coil inductance 0.95 to 1.05 in steps of 0.0005 and 48 sets of window phases at each pwr's shift; the worst f0 - f1 in transmit, the time from enable to ready (the reference's 10 us start-up limit, then the controller's cycles), the scan of OFFSET from -1 to 5, and the counts of every code and of every visited trial against the controller's band |
| model | block figures at code 64: the tank's capacitance, resistance and loaded Q from .ac runs of the core, the starting PO's small-signal frequency and growth rate, its swing and the settling of f0 from a free-running run in the transmit state, and the injection current and its phase from the reference with the injection drains swung at the locked phase; the Adler model with the PO's envelope (`bigilt/adler.py`) against the whole transmitter's own keyed run, compared on lock time, locked phase and the drift from the first started cycle to the end |
| core_power (`signoff/core.toml`) | the extracted core alone with the coil, the bias block and the 200 ohm load, free-running at pwr 7 and the code nearest 1.9 GHz |

Every frequency that is compared across runs comes from one method: a fixed trapezoidal step
(`.option method=trap trtol=1000`), zero crossings placed on a cubic through the samples
(`bigilt/fixed_step.py`), and the step's dispersion corrected by f = tan(pi f_sim h) / (pi h)
(`bigilt.measure.trapezoidal_corrected`). The reference runs at 20 ps and the PO at 14 ps, because
what the correction leaves grows with the bank's switches on. The bank bench also takes out the
remainder with codes 0 and 127 run at 7 ps, and the keyed benches with the chosen code's 12 ns
search run repeated at 7 ps.

The bank's tank capacitance is C0 + Cu x, where x is the code's weight in LSB slices with each
bit's weight fitted, so every bit's mismatch is kept. A quadratic term in 1/f^2 takes up the PO's
device capacitance, which moves with the swing. The 18 measured codes are both ends, each bit
alone, each bit missing and the three largest carries. The lock and power figures are measured by
`bigilt/measure.py`. Lock time is the time from the keying edge after which the per-cycle phase
of v(rfp, rfn) against v(xin, xout) stays within 10 degrees of its mean over the final window,
interpolated between cycles, counting from the first cycle at half the final amplitude.
Efficiency is the load power over the power drawn from vpo and vdd while transmitting, so it
includes the bias and drivers as well as the PO, injection pair and reference.

## Use

Set up once (xschem, ngspice, Magic, Netgen, KLayout, the IHP SG13G2 kit in $PDK_ROOT and
`signoff` come with the machine):

    python3 -m pip install -r requirements.txt

Run the sign-off of the IP:

    make signoff

Run the tests (netlists and the drawn core, the measurement tests, then both sign-offs):

    make test

`signoff` is the project's sign-off tool and must be installed on the machine. Its last line is
the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed stands in `signoff/pending`, the list of what is not met or not built yet.

The model's packages named in the specification (numpy, scipy, pytest, cocotb) are all served;
all four are used, cocotb for the controller's logic bench in Icarus.

## Layout of the repository

| folder | contents |
|---|---|
| `xschem/` | one schematic per block, with symbols; netlisted by `make` with the kit's xschemrc |
| `spice/` | `bigilt_analog`, the SPICE level above the blocks, and `bigilt`, the whole IP with the controller in d_cosim |
| `layout/` | the core's Magic script and its helpers, the resistor marks, the extraction and its reduction, and the layout picture |
| `models/` | the lumped coil model |
| `benches/` | ngspice decks and fixtures, the Python drivers of the command benches, the post scripts, the controller's post-trim wrapper for d_cosim, and the configurations of the block, record and crossing runs |
| `bigilt/` | frequency, phase, lock and power measurements, the bank's capacitor model, the calibration and Adler models, and the logic bench's tables and clock timing, used by the benches |
| `signoff/` | the two configurations, the project's copies of the locked limits, and the pending list |
| `runs/` | recorded runs and CPU times |
| `rtl/` | the calibration controller bigilt_ctrl and its edge counter (SystemVerilog) |
| `flow/` | the controller's design configuration, constraints and scripts for the stock OpenROAD flow |
| `doc/` | design review, the controller's design note, the layout picture and failure notes |
| `tests/` | pytest tests of the measurements, the capacitor model, the extraction's reduction, the logic bench's tables and parsing and the read-back of the held code, their cases (tuning tables among them), and the planted faults |
