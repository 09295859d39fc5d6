# Calibration controller (bigilt_ctrl)

The controller trims the bank code at every power-up and then hands the PO to key. It counts
both edges of po_div over a window of N ref_div cycles for each trial code, runs seven
successive-approximation decisions from bit 6 down, and keeps whichever of the last kept and the
last rejected trial lies nearer the reference. It is clocked by ref_div, so it must stop needing
a clock once it is done, because raising ready powers the reference prescaler down.

The RTL is in `rtl/bigilt_ctrl.sv`, with the edge counter in `rtl/bigilt_edge_counter.sv`. Both
are read by Yosys (read_slang) and by Icarus (`iverilog -g2012`), and both carry a timescale so
that the same files run in ngspice's d_cosim. The decisions follow the calibration model
(`bigilt/calibration.py`, `search`) exactly, and the logic bench compares the two on every case.

## Ports

| port | direction | function |
|---|---|---|
| en | in | low powers down and resets |
| bias_ok | in | high once the bias has started |
| key | in | OOK data, acted on only when ready is high |
| ref_div | in | clock, the reference over 32 (59.4 MHz nominal) |
| po_div | in | the PO over 32, counted during calibration |
| code[6:0] | out | trial code during calibration, then the trimmed code, held |
| ready | out | calibration done |
| po_on | out | PO foot switches, on through calibration, then equal to key |
| inj_on | out | injection foot switch, low in calibration, then equal to key |
| po_ps_on | out | PO prescaler on, in calibration only |
| ref_ps_on | out | reference prescaler on, en and not ready (combinational) |

pwr does not pass through the controller. It goes straight to the analog pins.

## Parameters

| parameter | default | use |
|---|---|---|
| N | 1900 | window in ref_div cycles, so a count of 2N means f0 equals f1 |
| WAIT | 1500 | ref_div cycles from reset release to the first trial |
| SETTLE | 16 | ref_div cycles from a trial code to its window |
| OFFSET | 3 | half-counts that the search aims above 2N, so f0 is trimmed 1.5 MHz above f1 |
| COUNT_WIDTH | clog2(2.5 N + 16), 13 bits at N = 1900 | edge counters and sums, enough for po_div at 1.25 times ref_div |

The read of a count waits until both counters have stood still for four ref_div cycles.

## Reset and clocks

- Reset is asserted asynchronously while en is low or bias_ok is low, and released through a
  two-flop synchroniser on ref_div. vdd can ramp up with en already high, so a reset taken from
  en alone would leave the flops at random, ready among them.
- ref_ps_on = en and not ready, combinational. ready is cleared by the same reset, so the bias_ok
  gate reaches it too. A flopped ref_ps_on that resets low would never release reset, because
  ref_div is the clock.
- In reset every output is defined: code 0, ready, po_on, inj_on and po_ps_on low, and ref_ps_on
  equal to en.
- po_div clocks only the two edge counters. Everything else runs on ref_div.

For the flow, the po_div domain is asynchronous to ref_div, and every crossing has its own scheme.

| signal | from, to | scheme |
|---|---|---|
| en and bias_ok | inputs, ref_div | asynchronous assertion, release through reset_sync |
| window | ref_div, po_div rising and po_div falling | a two-flop synchroniser in each counter |
| running flags | po_div, ref_div | two flops each (rise_seen, fall_seen) |
| rise_count and fall_count | po_div, ref_div | read only after both flags have been low for four cycles, so they stand still |
| reset_n | ref_div, po_div | asynchronous assertion, and at release both counters hold because their synchronisers are low |
| key | input, po_on and inj_on | combinational, gated by ready, no flop |

## Search

| state | what it does | leaves when |
|---|---|---|
| WAITING | PO and PO prescaler on, counts WAIT cycles | the count ends, with the first trial (64) put out |
| SETTLING | holds the trial code for SETTLE cycles | the count ends, with the window opened |
| COUNTING | window open for N cycles | the count ends, with the window closed |
| DRAINING | waits for both counters to stop, then reads the count and decides | after four quiet cycles, to NEXT or, after the last decision, to COMPARING |
| NEXT | puts out the next trial | at once |
| COMPARING | registers whether the last rejected count lies nearer the target than the last kept one | at once |
| FINISHING | picks the result, or starts the window of code 0 | at once |
| DONE | ready high, holds everything | reset only |

A count above the target 2N + OFFSET keeps the trial bit, because a larger code adds capacitance
and lowers f0. After the seventh decision the last kept trial (the final code c) and the last
rejected trial (c + 1) have both been counted. The one whose count lies nearer the target wins,
and a tie keeps c.

The target lies OFFSET half-counts above 2N because the injection pair, off through calibration,
lowers f0 by 1.1 to 2.9 MHz when it turns on at the key (failure note "Trim missed 3 MHz from the
injection pair's shift").
The calibration model, the logic bench and the trim bench use the same value.

- Code 0 is counted in an eighth window only when no bit was kept.
- When every bit was kept there is no rejected trial, and the answer is 127.

From bias_ok to ready a search takes at most 2 + WAIT + W (SETTLE + N + 10) ref_div cycles for W
windows; the logic bench checks every case against this bound, and the trim bench adds the 10 us
reference start to it. Seven windows give 261.9 us and the code 0 case, eight windows, 294.3 us.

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
| timer | clog2 of the longest of WAIT, N and SETTLE | wait, settle and window counts |
| window | 1 | window enable, read by both counters |
| rise_seen, fall_seen | 2 each | running flags of the counters, synchronised to ref_div |
| quiet | 3 | ref_div cycles with both counters stopped |
| last_total | COUNT_WIDTH | sum of both counters at the previous read |
| bit_index | 3 | bit under trial |
| kept_code | 7 | bits kept so far, the final code c |
| kept_count, rejected_count | COUNT_WIDTH each | counts of the last kept and last rejected trials |
| have_kept, have_rejected, zero_trial | 1 each | whether a bit was kept, a bit was rejected, code 0 is being counted |
| code_out, ready_out, po_cal, po_ps | 7, 1, 1, 1 | output registers |

Each edge counter holds a 2-bit synchroniser and a COUNT_WIDTH count.

## Logic bench

The bench (`benches/rtl.py`, command bench `rtl`) runs the controller in Icarus under cocotb and
compares it with the calibration model. A small SystemVerilog wrapper makes ref_div only while
ref_ps_on is high and po_div only while po_on and po_ps_on are both high, with half periods in
whole femtoseconds set from Python. The bench takes each window's opening phase from the
simulation and gives it to the model's `search`, so odd totals and window phases are judged
exactly. It prints `failures` (failed checks) and `reset_unknowns`.

Every calibration is checked for:
- outputs in reset, ready rising, po_ps_on and ref_ps_on low after ready
- each window opening SETTLE cycles after its code and lasting N cycles, with no po_div edge on
  its ends
- the trial codes, the number of windows and the final code against the model
- code and ready held after ready, and no state change from the prescaler's last ref_div edges
- po_on and inj_on following key only after ready, with key toggled during calibration

| build | cases |
|---|---|
| N = 1900, WAIT = 1500 | ref_div at 150 MHz for 9.5 us and at 94 MHz for 5 us before the reference settles, the bank bench's tables at typical, slow_cold and fast_hot, two crossings (ss with coil 5% low, ff with coil 5% high), a tie and unequal pairs in both orders at codes 62 and 63, a power-up with random flops |
| N = 64, WAIT = 100 | ties and unequal pairs in both orders at codes 0, 12, 37 and 90, final codes 0, 1 (from the eighth window) and 127, odd totals at six window phases, twelve model tables at fixed seeds, six power-ups with random flops |

The tables are typed into `tests/cases/`. The three corner tables hold every code of the bank
bench on the extracted core. The crossing tables stretch the typical table onto each crossing's
codes 0, 64 and 127, which must then reproduce the crossing's largest and smallest steps within
0.1 MHz.

A random power-up keeps en high, presets every flop at random (ready high on odd seeds), and then
holds bias_ok low before raising it. The simulator clears a flop only on an edge of its reset,
where the cell's clear is a level, so the reset synchroniser is preset either released or
unknown. A synchroniser preset as already in reset would leave the other flops at their random
values in the simulation, which the silicon does not do.

The reset test (`benches/rtl/bigilt_ctrl_reset.sv`) starts four copies with every flop unknown
and key unknown. It holds en low or, with en high, bias_ok low, each with the clocks still and
running, and counts the output bits that are X or Z.

| figure | result |
|---|---|
| rtl.failures | 0 of 546 checks (44 cases) |
| rtl.reset_unknowns | 0 of 48 output bits (4 cases) |

These come from `signoff sim signoff/bigilt.toml rtl`, which took 12 s of CPU. The logic fault
(`tests/faults/logic_shared_synchroniser.patch`) gives the falling-edge counter the rising-edge
counter's synchronised enable, so every total is even. On a patched copy the bench reported 42
failed checks, in the odd-total, pair and model-table cases.

## In ngspice

The whole IP, `bigilt` in `spice/bigilt.spice`, places bigilt_analog and runs the controller in
Icarus through ngspice's d_cosim (simulation "ivlng"). The d_cosim instance has one input vector
(en, bias_ok, key, ref_div, po_div) and one output vector (code[6:0], ready, po_on, inj_on,
po_ps_on, ref_ps_on), both in the order of the module's ports. pwr goes straight to
bigilt_analog, and bias_ok comes from the bias block. `make cosim` builds the controller with
iverilog into build/cosim/bigilt_ctrl.vvp, which the model bigilt_ctrl_logic at the end of the
file expects in the simulation's folder.

| port of bigilt | direction | function |
|---|---|---|
| vdd, vpo, vss | supply | as bigilt_analog |
| rfp, rfn, xin, xout | analog | as bigilt_analog |
| en | in | bias, reference and the controller's reset |
| key | in | OOK data, through the controller |
| pwr[2:0] | in | power pairs, straight to bigilt_analog |
| ready, code[6:0] | out | the controller's outputs, buffered |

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
holds the controller. It takes the code from the plusarg +code=N, waits until en and bias_ok have
reached the controller, and then sets reset_sync released, state DONE, code_out and kept_code to
the code, po_cal high, po_ps and window low, and ready_out high. It waits because d_cosim starts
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
at typical and two at once for the others, with the core extracted.

## Open points

- WAIT = 1500 covers ref_div up to 150 MHz over the 10 us start-up limit. The fastest early
  ref_div rate is not resolved yet. The startup bench's 50 ps step does not resolve a
  self-oscillating TSPC stage, and during the supply ramp at fast_hot ref_div still toggles at up
  to 242 MHz at a 5 ps step (`signoff/pending`, row ref_div_rate). At 242 MHz the wait would last
  only 6.2 us.
- A po_div that stops in the middle of a window leaves a counter's running flag high, and the
  search then waits in DRAINING with ready low.
- The whole calibration has not run on transistors. Neither the make target that runs it once
  with N = 475 nor a supply-ramp run of bias, reference prescaler and controller up to the first
  window is built yet.
