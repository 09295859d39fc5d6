# Calibration controller (bigilt_ctrl)

The controller trims the bank code at every power-up and then hands the PO to key. It counts
both edges of po_div over a window of N ref_div cycles for each trial code, runs seven
successive-approximation decisions from bit 6 down, and keeps whichever of the last kept and the
last rejected trial lies nearer the reference. It is clocked by ref_div, so it must stop needing
a clock once it is done, because raising ready powers the reference prescaler down. A window
whose count is implausible, or whose counters do not stop, ends the search in an error state
instead, so that the IP never reports ready on a silent or stopped PO.

The RTL is in `rtl/bigilt_ctrl.sv`, with the edge counter in `rtl/bigilt_edge_counter.sv`. Both
are read by Yosys (read_slang) and by Icarus (`iverilog -g2012`), and both carry a timescale so
that the same files run in ngspice's d_cosim. The decisions follow the calibration model
(`bigilt/calibration.py`, `search`) exactly, error included, and the logic bench compares the two
on every case.

## Ports

| port | direction | function |
|---|---|---|
| en | in | low powers down all of the IP but the bank's off-state bias (vbank), and resets the controller |
| bias_ok | in | high once the bias has started |
| ref_ok | in | high once the reference has amplitude at xout, from the amplitude detector |
| key | in | OOK data, acted on only when ready is high |
| pwr[2:0] | in | power code asked for, taken once as the controller leaves reset |
| ref_div | in | clock, the reference over 32 (59.4 MHz nominal) |
| po_div | in | the PO over 32, counted during calibration |
| code[6:0] | out | trial code during calibration, then the trimmed code, held |
| ready | out | calibration done |
| error | out | calibration failed, held until reset |
| po_on | out | PO foot switches, on through calibration, then equal to key, off in the error state |
| inj_on | out | injection foot switch, low in calibration and in the error state, then equal to key |
| po_ps_on | out | PO prescaler on, in calibration only |
| ref_ps_on | out | reference prescaler on, en and ref_ok and not ready and not error (combinational) |
| pwr_held[2:0] | out | the power code taken at reset release, to bigilt_analog's pwr pins, 0 in reset |

## Parameters

| parameter | default | use |
|---|---|---|
| N | 1900 | window in ref_div cycles, so a count of 2N means f0 equals f1 |
| WAIT | 1500 | ref_div cycles from reset release to the first trial |
| SETTLE | 16 | ref_div cycles from a trial code to its window |
| OFFSET | 0 | half-counts that the search aims above 2N, 0.5 MHz each |

The rest are localparams derived from N or fixed.

| localparam | value | use |
|---|---|---|
| COUNT_WIDTH | clog2(2.5 N + 16), 13 bits at N = 1900 | edge counters and sums, enough for po_div at 1.25 times ref_div |
| QUIET | 4 | ref_div cycles both counters must stand still before the read |
| DRAIN | 16 | ref_div cycles from the window's end by which the read must have happened |
| COUNT_MIN | ceil(1.7 N), 3230 at N = 1900, 109 at N = 64 | lowest legitimate count, 0.85 of 2N |
| COUNT_MAX | floor(2.32 N), 4408 at N = 1900, 148 at N = 64 | highest legitimate count, 1.16 of 2N |

The calibration model counts 3298 to 4382 (0.868 to 1.153 of 2N) for any code at any corner with
the coil within 5%, and 3589 to 4026 for the trials that a search visits. The band therefore
leaves 68 counts (34 MHz) below the lowest of these and 26 counts (13 MHz) above the highest.
`calibration.count_bounds` gives the same two bounds for any N, and the logic bench checks that
they agree with the RTL.

## Reset and clocks

- Reset is asserted asynchronously while any of en, bias_ok and ref_ok is low, and released
  through a two-flop synchroniser on ref_div. vdd can ramp up with en already high, so a reset
  taken from en alone would leave the flops at random, ready among them.
- ref_ps_on = en and ref_ok and not ready and not error, combinational. The reference prescaler
  therefore stays off until the reference has amplitude, and no early ref_div edge from a
  prescaler without input, at whatever rate, reaches the flops. A flopped ref_ps_on that resets
  low would never release reset, because ref_div is the clock.
- ref_ok must stay high through transmit. A drop resets the controller, and when ref_ok returns
  a new calibration starts from WAITING.
- In reset every output is defined: code 0, pwr_held 0, ready, error, po_on, inj_on and po_ps_on
  low, and ref_ps_on equal to en and ref_ok.
- po_div clocks only the two edge counters. Everything else runs on ref_div.

For the flow, the po_div domain is asynchronous to ref_div, and every crossing has its own scheme.

| signal | from, to | scheme |
|---|---|---|
| en, bias_ok and ref_ok | inputs, ref_div | asynchronous assertion, release through reset_sync |
| pwr | input, ref_div | taken once, on the first edge after release, and held, so the pins must be steady by then |
| window | ref_div, po_div rising and po_div falling | a two-flop synchroniser in each counter |
| running flags | po_div, ref_div | two flops each (rise_seen, fall_seen) |
| rise_count and fall_count | po_div, ref_div | read only after both flags have been low for four cycles, so they stand still |
| reset_n | ref_div, po_div | asynchronous assertion, and at release both counters hold because their synchronisers are low |
| key | input, po_on and inj_on | combinational, gated by ready, no flop |

## Power code

The PO's binary pairs move f0 by several MHz (12.2 MHz from pwr 7 to pwr 3 at typical, design
review P1), against a trim budget of 3 MHz. Calibration must therefore run at the power code that
transmit will use, and that code must not change afterwards. The controller takes pwr into
pwr_held on the first ref_div edge after reset release, the same edge that turns the PO and its
prescaler on, and holds it until reset. A change of pwr takes effect only through a new enable
(en low, then high), which recalibrates.

pwr_held is 0 in reset, while the PO is off anyway. It stays at the taken value after ready and in
the error state.

## Search

| state | what it does | leaves when |
|---|---|---|
| WAITING | PO and PO prescaler on, takes pwr, counts WAIT cycles | the count ends, with the first trial (64) put out |
| SETTLING | holds the trial code for SETTLE cycles | the count ends, with the window opened |
| COUNTING | window open for N cycles | the count ends, with the window closed and the drain timer loaded |
| DRAINING | waits for both counters to stop, then reads the count and decides | after four quiet cycles, to NEXT or, after the last decision, to COMPARING, or to DONE with error on a count outside the band or when DRAIN cycles pass first |
| NEXT | puts out the next trial | at once |
| COMPARING | registers whether the last rejected count lies nearer the target than the last kept one | at once |
| FINISHING | picks the result, or starts the window of code 0 | at once |
| DONE | ready or error high, holds everything | reset only |

A count above the target 2N + OFFSET keeps the trial bit, because a larger code adds capacitance
and lowers f0. After the seventh decision the last kept trial (the final code c) and the last
rejected trial (c + 1) have both been counted. The one whose count lies nearer the target wins,
and a tie keeps c.

OFFSET takes up the shift of f0 between calibration and transmit. In bigilt_analog, with the
Pierce's own loading, the injection foot moves f0 by 0.0 to -0.7 MHz at the key, and of the
offsets that the trim bench scans, 0 gives the smallest worst trim error over the three corners
(failure note "Trim aimed at the fixture's injection shift"). The calibration model, the logic
bench and the trim bench use the same value.

- Code 0 is counted in an eighth window only when no bit was kept.
- When every bit was kept there is no rejected trial, and the answer is 127.

From the later of bias_ok and ref_ok to ready a search takes at most 2 + WAIT + W (SETTLE + N + 10)
ref_div cycles for W windows; the logic bench checks every case against this bound, and the trim
bench adds the 10 us reference start to it. Seven windows give 261.9 us and the code 0 case,
eight windows, 294.3 us.

## Error state

Every window is checked, the eighth window of code 0 included. The search ends in the error state
when either holds:
- the window's count lies outside COUNT_MIN to COUNT_MAX, or
- the counters have not stood still for four cycles within DRAIN ref_div cycles of the window's
  end.

A PO that never starts gives a count of 0 and fails the first test. A po_div that stops inside a
window fails the second, because each counter's running flag is its own synchroniser, clocked by
po_div, and stays high once po_div stops. Without the drain bound the controller would wait in
DRAINING until en fell, with the PO on at the trial code. In the logic bench a window that drains
normally is decided 7 ref_div cycles after its end (two po_div edges of each kind, two flops back
and four quiet cycles). 16 cycles also cover a po_div at half the rate of ref_div, whose count
would fail the band anyway.

On the error, po_cal and po_ps fall (the PO, its prescaler and with them po_div stop), error
rises and ready stays low, so ref_ps_on falls and ref_div stops. The state then holds without a
clock, and the last ref_div edges of the prescaler change nothing. key does nothing, because
po_on and inj_on are gated by ready. code keeps the trial whose window failed, and pwr_held keeps
its value. Only reset leaves the error state.

## Counting po_div

A single enable synchroniser in the po_div domain makes the enabled time a whole number of po_div
periods, so a two-edge count would always be even and its resolution 1 MHz instead of the 0.5 MHz
of the trim budget (the worst trim error would become 3.1 MHz). We therefore count the two edges
separately.

- The rising and the falling edges of po_div are counted by two copies of `bigilt_edge_counter`,
  one clocked on each edge, each with its own two-flop synchroniser of the window.
- A counter counts while its synchronised enable is high, and its running flag is that enable.
  Each flag is brought back to ref_div through two flops.
- The counters are never cleared. The ref_div side keeps the last sum and takes the difference,
  so no clear has to cross into the po_div domain. The sum wraps at COUNT_WIDTH bits, which
  holds any one window.
- The sum is read only after both returned flags have been low for four ref_div cycles.

A window then holds the po_div edges that fall within its N ref_div cycles, 2N f0 / f1 rounded up
or down by the phase at which it opens, as in the calibration model.

## After ready

ready, the final code and a low po_ps_on are set on the same ref_div edge. From then on every
flop holds. The reference prescaler powers down, and the ref_div edges that still arrive while it
does change no state. po_on and inj_on are then both equal to key, through gates driven by
ready, which no longer moves, so they cannot glitch.

## Registers

| register | width | use |
|---|---|---|
| reset_sync | 2 | reset synchroniser |
| state | 3 | search state |
| timer | clog2 of the longest of WAIT, N and SETTLE | wait, settle, window and drain counts |
| window | 1 | window enable, read by both counters |
| rise_seen, fall_seen | 2 each | running flags of the counters, synchronised to ref_div |
| quiet | 3 | ref_div cycles with both counters stopped |
| last_total | COUNT_WIDTH | sum of both counters at the previous read |
| measured | COUNT_WIDTH | the window's count, registered on every edge |
| bit_index | 3 | bit under trial |
| kept_code | 7 | bits kept so far, the final code c |
| kept_count, rejected_count | COUNT_WIDTH each | counts of the last kept and last rejected trials |
| have_kept, have_rejected, zero_trial | 1 each | whether a bit was kept, a bit was rejected, code 0 is being counted |
| rejected_nearer | 1 | the last rejected count lies nearer the target |
| code_out, pwr_out, ready_out, error_out, po_cal, po_ps | 7, 3, 1, 1, 1, 1 | output registers |

Each edge counter holds a 2-bit synchroniser and a COUNT_WIDTH count.

## Logic bench

The bench (`benches/rtl.py`, command bench `rtl`) runs the controller in Icarus under cocotb and
compares it with the calibration model. A small SystemVerilog wrapper makes ref_div only while
ref_ps_on is high and po_div only while po_on and po_ps_on are both high, with half periods in
whole femtoseconds set from Python, and can hold po_div from a given moment, as a PO or prescaler
that stops would. The bench takes each window's opening phase from the simulation and gives it to
the model's `search`, so odd totals, window phases and the count band are judged exactly. It
prints `failures` (failed checks) and `reset_unknowns`.

Each case raises en, then bias_ok and ref_ok (ref_ok 0.5 us after bias_ok unless the case says
otherwise), and every calibration is checked for:
- outputs in reset, pwr_held 0 and error low among them, and no ref_div edge before ref_ok
- each window opening SETTLE cycles after its code and lasting N cycles, with no po_div edge on
  its ends
- the trial codes, the number of windows, ready or error, and the final code against the model
- ready rising within the cycle bound with po_ps_on and ref_ps_on low, or, in the error state,
  ready, po_on, inj_on and both prescaler enables low within DRAIN cycles of the last window's end
- code, ready or error held, and no state change from the prescaler's last ref_div edges, with
  key toggled and pwr changed after the end
- po_on equal to po_ps_on and inj_on low whenever ready is low, with key toggled during
  calibration, and both following key after ready
- pwr_held changing once, to pwr, on the edge that turns the PO prescaler on, and holding that
  value to the end

| build | case | what it sets up |
|---|---|---|
| N = 1900, WAIT = 1500 | burst_150mhz | ref_div at 150 MHz for 9.5 us from ref_ok, which rises 0.5 us before bias_ok |
| | burst_94mhz | ref_div at 94 MHz for 5 us from ref_ok |
| | recorded_power_up (six) | bias_ok, ref_ok and the first 64 ref_div edges after it as recorded on transistors at a 5 ps step, at three corners, from a supply ramp and from an en edge |
| | corner_typical, corner_slow_cold, corner_fast_hot | the bank bench's tables |
| | cross_ss_coil_low, cross_ff_coil_high | the two crossings' tables |
| | tie_62, kept_nearer_62, rejected_nearer_62 | a tie and unequal pairs in both orders at codes 62 and 63 |
| | random_power_up | en high from the start, every flop at random |
| | reference_late | ref_ok 8 us after bias_ok |
| | reference_dropout | ref_ok low for 2 us inside the second window, then a new search |
| | pwr_moved | pwr changed at random through the calibration |
| | first_count_3298, first_count_4382 | a first count of 0.868 and 1.153 of 2N, which must pass |
| | first_count_3229, first_count_4409 | a first count just outside the band, which must end in the error state |
| | po_div_silent | no po_div at all |
| | po_div_stop_60pct_window_0, po_div_stop_97pct_window_3 | po_div stopping at 60% of the first window and at 97% of the fourth |
| | drain_never_ends | po_div stopping 1 ns after the third window's end, before either synchroniser has seen it |
| N = 64, WAIT = 100 | pairs | ties and unequal pairs in both orders at codes 0, 12, 37 and 90, final codes 0, 1 (from the eighth window) and 127 |
| | first_count_109, first_count_148, first_count_108, first_count_149 | the band's edges at this N, the first two passing |
| | odd_totals | odd totals at six window phases |
| | model_table | twelve model tables at fixed seeds |
| | random_power_up | six power-ups with random flops |

The tables are typed into `tests/cases/`. The three corner tables hold every code of the bank
bench on the extracted core. The crossing tables stretch the typical table onto each crossing's
codes 0, 64 and 127, which must then reproduce the crossing's largest and smallest steps within
0.1 MHz. The short build's made-up tables step by one edge a code and are held one edge inside
the count band, because 127 edges at N = 64 span far more than the band.

The cases at the band's edges keep the typical table and move f1 so that code 64, the first
trial, counts exactly the given number at any window phase. A low count then puts f1 above the
bank and the search ends at code 0, and a high count ends at 127. In the stopping cases the model
gives the trials up to the window in which po_div stops, and the controller must end that window
in the error state, through the drain bound, even at 97% where the count lies inside the band.

A random power-up keeps en high, presets every flop at random (ready high on odd seeds), and then
holds bias_ok and ref_ok low before raising them. The simulator clears a flop only on an edge of
its reset, where the cell's clear is a level, so the reset synchroniser is preset either released
or unknown. A synchroniser preset as already in reset would leave the other flops at their random
values in the simulation, which the silicon does not do.

The reset test (`benches/rtl/bigilt_ctrl_reset.sv`) starts six copies with every flop unknown and
key and pwr unknown. It holds en low, or with en high bias_ok low, or with both high ref_ok low,
each with the clocks still and running, and counts the output bits that are X or Z. With en low,
bias_ok and ref_ok are left unknown too.

| figure | result |
|---|---|
| rtl.failures | 0 of 962 checks (59 cases) |
| rtl.reset_unknowns | 0 of 96 output bits (6 cases) |

These come from `signoff sim signoff/bigilt.toml rtl`, which took 5 s of CPU. The logic fault
(`tests/faults/logic_shared_synchroniser.patch`) gives the falling-edge counter the rising-edge
counter's synchronised enable, so every total is even. On a patched copy the bench reported 39
failed checks, in the odd-total, pair, model-table, corner, crossing, power-up and ref_ok drop
cases, and in the first count of 3229, where an even count of 3230 passes the band.

## In ngspice

The whole IP, `bigilt` in `spice/bigilt.spice`, places bigilt_analog and runs the controller in
Icarus through ngspice's d_cosim (simulation "ivlng"). The d_cosim instance has one input vector
(en, bias_ok, ref_ok, key, pwr2, pwr1, pwr0, ref_div, po_div) and one output vector (code6 to
code0, ready, error, po_on, inj_on, po_ps_on, ref_ps_on, pwr_held2, pwr_held1, pwr_held0), both
in the order of the module's ports. bias_ok comes from the bias block and ref_ok from the
amplitude detector, the last pin of bigilt_analog. pwr_held drives bigilt_analog's pwr pins, so
the PO's pairs follow the code taken at reset release and not the pins. An XSPICE vector takes no
node name with brackets, so each pwr pin reaches its bridge through a 0 V source. `make cosim`
builds the controller with iverilog into build/cosim/bigilt_ctrl.vvp, which the model
bigilt_ctrl_logic at the end of the file expects in the simulation's folder.

| port of bigilt | direction | function |
|---|---|---|
| vdd, vpo, vss | supply | as bigilt_analog |
| rfp, rfn, xin, xout | analog | as bigilt_analog |
| en | in | bias, reference and the controller's reset |
| key | in | OOK data, through the controller |
| pwr[2:0] | in | power code, taken by the controller at reset release |
| ready, error, code[6:0] | out | the controller's outputs, buffered |

The pins are in this order: `vdd vpo vss rfp rfn xin xout en key pwr[2] pwr[1] pwr[0] ready error
code[6] ... code[0]`.

Each bridge stands for a kit cell of the controller.

| part | setting | stands for |
|---|---|---|
| adc_bridge bigilt_read | threshold at vsupply / 2, 50 ps after the crossing on both edges | an input cell |
| d_cosim bigilt_ctrl_logic | each output 10 ps after the logic's event | the last gate's delay |
| dac_bridge bigilt_drive into a sg13g2_buf_1 | 0 to vsupply with 50 ps rise and fall, buffered from the IP's vdd and vss | an output cell and its drive |

vsupply is a parameter of bigilt (1.2 V by default), which a testbench sets to its vdd. po_div and
ref_div each carry 5 fF for the controller's input and its wire.

- d_cosim holds every output low in the operating point and starts the logic only at the first
  time step, so the Verilog's levels reach the pins about 0.1 ns into a run.
- d_cosim starts every input low, so a run whose operating point already has en and bias_ok high
  never resets the controller, and its flops stay unknown (a scratch run in Icarus under ngspice).
  The IP's own runs therefore start with en low or from a supply ramp. With en low for the first
  5 ns at typical, ref_ps_on followed en 0.16 ns after it, ref_div started, and code, ready,
  po_on, inj_on and po_ps_on stayed low over 30 ns (a scratch run, not kept).
- A deck that defines bigilt_ctrl_logic before it includes the IP runs its own build, because
  ngspice keeps the first model of a name.
- ngspice lowers the case of a path in sim_args, so a testbench links the build into its run
  folder.
- ngspice cuts trtol to 1 in a circuit with XSPICE devices, so a testbench on a fixed step sets
  xtrtol to its own trtol (failure note "Function bench on the whole IP read the reference 6.9 MHz
  high").

### Post-trim start

A whole calibration takes about 260 us, far too long for a transistor run, so the function bench
starts the controller as it stands after a trim. Its wrapper, `benches/cosim/bigilt_ctrl_trimmed.sv`
(built by `make cosim` into build/cosim/bigilt_ctrl_trimmed.vvp), has the controller's ports and
holds the controller. It takes the code from the plusarg +code=N, waits until en, bias_ok and
ref_ok have reached the controller, and then sets reset_sync released, state DONE, code_out and
kept_code to the code, pwr_out to the pwr pins, po_cal high, po_ps, window and error_out low, and
ready_out high. It waits because d_cosim starts
every input low, and that low would reset any register set before it. From then on key reaches
po_on and inj_on through the controller's own gates, and ref_ps_on is low.

The bench reads the code back from the IP's code pins at the end of its keyed run
(function.held_code) and fails unless it is the chosen code with ready high. The code reaches the
bank about 0.1 ns into the run from code 0 in the operating point. Every bit then turns on, and
an on switch settles within nanoseconds: in a scratch run at typical, code 63 applied 60 ps into
the run read within 0.024 MHz of the same code held from the operating point over every window
from 10 to 100 ns.

| corner | held code | offset from the early f0 (MHz) | lock, bursts 1 and 2 (ns) | output, bursts 1 and 2 (dBm) | gap (dB) | bursts_locked | CPU (s) |
|---|---|---|---|---|---|---|---|
| typical | 64 | 2.93 | 1.50, 1.70 | 2.99, 3.05 | 53.9 | 2 | 469 |
| slow_cold | 43 | 2.91 | 27.6, 7.32 | 0.77, 0.79 | 50.6 | 2 | 507 |
| fast_hot | 91 | 2.92 | 1.47, 1.47 | 4.29, 4.30 | 58.5 | 2 | 513 |

These come from `signoff sim signoff/bigilt.toml function --corner NAME`, run one corner at a time
at typical and two at once for the others, with the core extracted, on the controller before it
had ref_ok, pwr_held and error. On the present ports and with the amplitude detector in
bigilt_analog, the function bench in the CI run of e2ab37c held code 65 at typical with error low, and both bursts locked
(1.49 ns each, 2.83 and 2.89 dBm, 53.8 dB gap, 356 CPU s).

## Power-up on transistors

`make power-up-record` (runs/power_up.txt) runs the bias, the Pierce with its resonator and loads
(injection off), the amplitude detector, the reference prescaler and the controller in d_cosim,
from a 1 us supply ramp with en tied high and from an en edge 0.2 us into a run with vdd settled.
It runs at three corners and at fixed steps of 5 ps and 50 ps. Every figure is read as the
controller's bridges see it, at half the settled vdd, and times are from the start of the ramp or
from the en edge.

| corner | start | bias_ok (us) | ref_ok (us) | 90% amplitude (us) | ref_ok ahead of 90% (us) | xout at ref_ok, share of settled | ref_div edges before ref_ok | first 64 half periods (ns) |
|---|---|---|---|---|---|---|---|---|
| typical | ramp | 0.790 | 1.925 | 2.018 | 0.093 | 0.50 | 0 | 8.32 to 8.47 |
| typical | en edge | 0.119 | 1.150 | 1.243 | 0.093 | 0.50 | 0 | 8.22 to 8.47 |
| slow_cold | ramp | 0.971 | 2.086 | 2.213 | 0.126 | 0.43 | 0 | 8.27 to 8.51 |
| slow_cold | en edge | 0.194 | 1.338 | 1.468 | 0.130 | 0.43 | 0 | 8.18 to 8.51 |
| fast_hot | ramp | 0.624 | 2.179 | 2.273 | 0.094 | 0.68 | 0 | 8.36 to 8.91 |
| fast_hot | en edge | 0.084 | 1.328 | 1.423 | 0.094 | 0.68 | 0 | 8.36 to 8.87 |

These are the 5 ps runs. No ref_div edge reaches the controller before ref_ok in any of the twelve
runs, because the reference prescaler stays off until then. The first edge comes 1.8 to 3.6 ns
after ref_ok, and the first 64 half periods stay within 8.2 to 8.9 ns, far from the 4 ns that the
flow closed. The controller leaves reset two ref_div edges later, 36 to 38 ns after ref_ok. The
50 ps runs read the reference about 3% slow and put ref_ok 0.08 to 0.11 us later, with the same
edge count. The enable case at slow_cold and fast_hot at 5 ps was simulated to its end and then
rejected by the waveform reader, on time points that XSPICE events repeat, and its waveforms were
read again with the mended reader (both steps are in the record).

WAIT = 1500 is kept as margin, so the first window opens about 25 us after the release, long after
the reference has settled. The logic bench replays the six 5 ps records (recorded_power_up): it
raises bias_ok and ref_ok at their recorded times, drives the first 64 ref_div edges as recorded
and then runs the search to ready.

A whole calibration on transistors with N = 475 was planned and withdrawn, because at about
1 CPU second per simulated ns it would take some 26 CPU hours.
