# bigilt datasheet

bigilt is an injection-locked on-off-keying transmitter IP at 1.9 GHz for IHP SG13G2. A tail-less
cross-coupled LC power oscillator (PO) on its own 0.5 V rail drives the 200 ohm differential load of
a 1:4 balun directly. An injection pair locks the PO to a Pierce reference oscillator built around
an off-chip Butterworth-Van Dyke resonator, so the output starts on the reference's frequency as
soon as it is keyed. A 7-bit capacitor bank keeps the PO's free-running frequency f0 within a few
MHz of the reference frequency f1. The controller bigilt_ctrl trims the bank at every power-up by
counting two divide-by-32 prescalers, one on the PO and one on the reference, and then hands the
PO to key.

The IP is made of two blocks. bigilt_analog holds the bias, the Pierce, the drawn core (PO,
injection pair and bank), the two prescalers, the foot-switch drivers and the IP's decoupling.
bigilt_ctrl is the calibration controller in SystemVerilog. The cell bigilt joins them, with the
controller in ngspice's d_cosim behind bridges and kit buffers (`spice/bigilt.spice`). The function
bench keys bigilt through its controller, while the other benches of the analog block drive its
controller-side pins directly.

## Operation

- Raise en only once vdd and vpo are within their operating ranges, because calibration starts as
  soon as the bias and the reference run, and trims f0 at the supplies present then. With en high,
  the constant-gm bias and the reference start. The reference reaches 90% of its amplitude within
  2.38 us at every corner (startup bench in the CI run of e2ab37c).
- An amplitude detector at xout raises ref_ok once the reference's swing passes about 0.1 V peak,
  0.40 to 0.66 of its settled swing and 0.09 to 0.13 us before the 90% point (startup bench in
  the CI run of e2ab37c). Until then the controller is held in reset and the reference prescaler
  is off, so no ref_div edge reaches the controller before it has a running reference to count.
- The controller leaves reset two ref_div edges after ref_ok, takes pwr at that moment and keeps
  that copy until en falls, so a new pwr needs a new enable. It waits 1500 ref_div cycles and then
  runs seven successive-approximation trials from bit 6 down. Each trial counts both edges of
  po_div over 1900 ref_div cycles, and the search aims at a count of 2N, f0 equal to f1. In the
  IP the injection foot moves f0 by 0.0 to -0.7 MHz at the key (runs/states.txt), and the trim
  bench's calibration model includes that shift.
- ready rises at most 263 us after en in the calibration model, over the trim bench's sweep of
  coil and window phase. A search that ends at code 0 needs an eighth window and 295 us (trim
  bench in the CI run of e2ab37c). From then on the code holds, both prescalers are off, and po_on
  and inj_on both follow key.
- A window whose count lies outside 3230 to 4408 (0.85 to 1.16 of 2N) or whose counters do not
  stop within 16 ref_div cycles ends the calibration in an error state. error rises, ready stays
  low, and the PO, both prescalers and the search are off until en falls. The calibration model
  counts 0.87 to 1.16 of 2N over every code, corner and coil within 5%, and 0.95 to 1.06 for the
  trials that a search visits (trim bench in the CI run of e2ab37c), so a working PO is never
  refused.
- When key rises, the PO starts and locks to the reference within 33 ns at every corner (tx bench
  in the CI run of e2ab37c). The output power is set by pwr[2:0]. The main pair alone (pwr 0)
  starts and holds the PO at every corner, and each binary pair adds to it (Power control, below).
  The rows of the table are at pwr 7 unless their name says the lowest power code.

ref_div runs at 59.4 MHz during calibration. en low powers the bias, the reference and the PO's
gate biases down and resets the controller.

## Ports

The ports of the whole IP are those of the two blocks that no other block drives.

| port | direction | domain | function |
|---|---|---|---|
| vdd | supply | 1.08 to 1.32 V | bias, reference, prescalers, drivers and controller |
| vpo | supply | 0.45 to 0.55 V | coil centre tap |
| vss | ground | | |
| rfp, rfn | out | RF | tank nodes, to the 200 ohm differential load of the balun |
| xin, xout | analog | vdd | resonator terminals |
| en | in | vdd | enable, low powers down all but the bank's off-state bias (vbank), and resets the controller |
| key | in | vdd | OOK data, acted on only while ready is high |
| pwr[2:0] | in | vdd | power code, 7 is the maximum, taken once as the controller leaves reset |
| ready | out | vdd | calibration done |
| error | out | vdd | calibration failed (a count outside 0.85 to 1.16 of 2N or a window that does not drain), held until the controller is reset (en low) |

The nets between the blocks are:

| net | from | to | function |
|---|---|---|---|
| code[6:0] | controller | bank | trial code during calibration, then the trimmed code, held |
| po_on | controller | PO foot switches | on through calibration, then equal to key, off after an error |
| inj_on | controller | injection foot switch | low in calibration and after an error, then equal to key |
| po_ps_on | controller | PO prescaler | on in calibration only |
| ref_ps_on | controller | reference prescaler | en and ref_ok and not ready and not error (combinational) |
| pwr_held[2:0] | controller | PO pairs | pwr as taken at reset release, 0 in reset |
| po_div, ref_div | prescalers | controller | the PO and the reference over 32 |
| bias_ok | bias | controller | high once the bias has started, a port of bigilt_analog |
| ref_ok | amplitude detector | controller | high once the reference has amplitude at xout, a port of bigilt_analog |

## Operating conditions

| quantity | minimum | typical | maximum |
|---|---|---|---|
| vdd | 1.08 V | 1.2 V | 1.32 V |
| vpo | 0.45 V | 0.5 V | 0.55 V |
| temperature | 0 C | 27 C | 85 C |
| coil inductance | 4.75 nH | 5 nH | 5.25 nH |

The load is 200 ohm differential across rfp and rfn. The coil is centre-tapped and not drawn. It is
simulated as a lumped model with a Q of 15 at 1.9 GHz. The resonator is simulated with C0 of 0.5 pF,
Cm of 26 fF, Rm of 3.2 ohm and Lm set for the wanted f1 (about 279 nH). Both supplies reach the IP
through 1 nH and 0.1 ohm in the keyed benches.

Every row is judged at three corners.

| corner | devices | vdd | vpo | temperature | resistors, capacitors, HBTs |
|---|---|---|---|---|---|
| typical | tt | 1.2 V | 0.5 V | 27 C | typical |
| slow_cold | ss | 1.08 V | 0.45 V | 0 C | wcs |
| fast_hot | ff | 1.32 V | 0.55 V | 85 C | bcs |

The recorded crossing runs also pair the slow and fast devices with the other supply extreme, the
other passive corner and the coil 5% low and high (runs/crossings_bank.txt,
runs/crossings_blocks.txt and runs/crossings_tx.txt).

## Results

The basis of each figure says what it was simulated on.

| basis | simulated on | benches |
|---|---|---|
| extracted | the core from its layout extraction, every other block on its schematic | tx, function, divide, bank, core_power (the core alone) |
| schematic | blocks that hold no part of the core, on their schematics | startup, stability, prescaler |
| model | the calibration model or the Adler model on each corner's own transistor figures | trim, model |
| Icarus | the controller's RTL under its logic bench | rtl |
| routed | the controller after the stock OpenROAD flow | flow |

<!-- results table: generated by doc/datasheet.py, do not edit by hand -->

Generated by `doc/datasheet.py` from spec/values.csv of the CI run of e2ab37c (2026-12-22, .ci/run on a fresh clone, 1953 s).

| row | figure | limit | typical | slow_cold | fast_hot | margin at the worst corner | basis | status |
|---|---|---|---|---|---|---|---|---|
| output_power | tx.pout_dbm | at least -3 dBm | 2.931 to 2.932 | 0.5855 to 0.6629 | 4.202 to 4.212 | 3.59 dBm at slow_cold | extracted | met |
| efficiency | tx.efficiency_pct | at least 22 % | 37.47 to 37.59 | 32.62 to 33.05 | 33.45 to 33.5 | 10.6 % at slow_cold | extracted | met |
| efficiency_typical | tx.efficiency_pct | at least 30 % | 37.47 to 37.59 |  |  | 7.47 % at typical | extracted | met (stretch) |
| lock_time | tx.lock_ns | at most 1000 ns | 1.445 to 8.988 | 7.926 to 32.87 | 0.9029 to 11.29 | 967 ns at slow_cold | extracted | met |
| transmit_power | tx.power_mw | at most 6 mW | 5.226 to 5.242 |  |  | 0.758 mW at typical | extracted | met |
| bank_step_max | bank.step_max_mhz | at most 4 MHz | 3.389 | 3.65 | 3.19 | 0.35 MHz at slow_cold | extracted | met |
| bank_step_min | bank.step_min_mhz | at least 0 MHz | 2.022 | 2.096 | 1.937 | 1.94 MHz at fast_hot | extracted | met |
| bank_span | bank.span_mhz | at least 300 MHz | 330.2 | 350.1 | 311.5 | 11.5 MHz at fast_hot | extracted | met |
| bank_step_max_mismatch | bank.step_max_mhz | at most 4 MHz | 3.336 to 3.404 |  |  | 0.596 MHz at typical | extracted | met |
| bank_step_min_mismatch | bank.step_min_mhz | at least 0 MHz | 1.97 to 2.019 |  |  | 1.97 MHz at typical | extracted | met |
| bank_span_mismatch | bank.span_mhz | at least 300 MHz | 327.2 to 330.6 |  |  | 27.2 MHz at typical | extracted | met |
| trim_error | trim.error_mhz | at most 3 MHz | 1.761 | 2.02 | 1.93 | 0.98 MHz at slow_cold | model | met |
| calibration_time | trim.time_us | at most 300 us | 262.7 | 262.8 | 262.6 | 37.2 us at slow_cold | model | met |
| calibration_time_stretch | trim.time_us | at most 150 us | 262.7 | 262.8 | 262.6 | -113 us at slow_cold | model | missed (stretch) |
| model_lock_agreement | model.lock_error_pct | at most 25 % | 29.61 to 56.14 | 42.21 to 65.07 | 20.29 to 87.16 | -62.2 % at fast_hot | model | missed, pending |
| reference_startup | startup.time_us | at most 10 us | 2.098 | 2.309 | 2.381 | 7.62 us at fast_hot | schematic | met |
| bias_loop_stability | stability.bias_loop_gain_db | at most -3 dB | -6.059 | -5.863 | -6.04 | 2.86 dB at slow_cold | schematic | met |
| prescaler_input_stability | stability.prescaler_phase_margin_deg | at least 60 deg | 109.1 | 110.4 | 109.2 | 49.1 deg at typical | schematic | met |
| function_typical | function.bursts_locked | at least 2 | 2 |  |  | 0 at typical | extracted | met |
| function_corners | function.bursts_locked | at least 2 | 2 | 2 | 2 | 0 at fast_hot | extracted | met |
| logic_bench | rtl.failures | at most 0 | 0 |  |  | 0 at typical | Icarus | met |
| logic_reset | rtl.reset_unknowns | at most 0 | 0 |  |  | 0 at typical | Icarus | met |
| logic_routed | flow.violations | at most 0 | 0 |  |  | 0 at typical | routed | met |
| logic_setup_slack | flow.setup_slack_ns | at least 0 ns | 0.2886 |  |  | 0.289 ns at typical | routed | met |
| logic_hold_slack | flow.hold_slack_ns | at least 0 ns | 0.1102 |  |  | 0.11 ns at typical | routed | met |
| offset_guard_low | tx.offset_mhz | at least -6.2 and at most -5.8 MHz | -6.062 | -6.088 | -6.074 | 0.112 MHz at slow_cold | extracted | met |
| offset_guard_high | tx.offset_mhz | at least 5.8 and at most 6.2 MHz | 5.936 | 5.911 | 5.925 | 0.111 MHz at slow_cold | extracted | met |
| reference_amplitude_at_key | tx.ref_amplitude_error_pct | at most 2 % | 0.007762 to 0.01724 | 0.0117 to 0.04207 | 0.2864 to 0.3017 | 1.7 % at fast_hot | extracted | met |
| lock_time_lowest_power | tx_low.lock_ns | at most 1000 ns | 1.448 to 6.285 | 2.461 to 5.047 | 1.405 to 8.459 | 992 ns at fast_hot | extracted | met |
| offset_guard_low_lowest_power | tx_low.offset_mhz | at least -6.2 and at most -5.8 MHz | -6.062 | -6.088 | -6.074 | 0.112 MHz at slow_cold | extracted | met |
| offset_guard_high_lowest_power | tx_low.offset_mhz | at least 5.8 and at most 6.2 MHz | 5.936 | 5.91 | 5.924 | 0.111 MHz at slow_cold | extracted | met |
| po_prescaler_in_place | divide.po_ratio | at least 31.99 and at most 32.01 | 32 | 32 | 32 | 0.01 at fast_hot | extracted | met |
| reference_prescaler_in_place | divide.ref_ratio | at least 31.99 and at most 32.01 | 32 | 32 | 32 | 0.01 at fast_hot | extracted | met |
| prescaler_ratio | prescaler.ratio | at least 31.99 and at most 32.01 | 32 | 32 | 32 | 0.0099 at typical | schematic | met |
| prescaler_off_current | prescaler.idd_off_ua | at most 1 uA | 0.002752 | 0.001084 | 0.09095 | 0.909 uA at fast_hot | schematic | met |
| prescaler_input_shift | prescaler.cin_shift_ff | at least -0.8 and at most 0.8 fF | -0.4693 | -0.3437 | -0.08104 | 0.331 fF at typical | schematic | met |
| prescaler_quiet | prescaler.quiet_edges | at most 0 | 0 | 0 | 0 | 0 at fast_hot | schematic | met |
| reference_release_edges | startup.early_edges | at most 0 | 0 | 0 | 0 | 0 at fast_hot | schematic | met |
| reference_release_fraction | startup.release_fraction_max | at most 0.75 | 0.4716 | 0.403 | 0.6585 | 0.0915 at fast_hot | schematic | met |
| reference_release_fraction_low | startup.release_fraction_min | at least 0.25 | 0.469 | 0.402 | 0.6575 | 0.152 at slow_cold | schematic | met |
| reference_release_amplitude | startup.release_amp_min_v | at least 0.1 V | 0.1412 | 0.132 | 0.145 | 0.032 V at slow_cold | schematic | met |
| reference_release_time | startup.release_us | at most 10 us | 2.007 | 2.176 | 2.291 | 7.71 us at fast_hot | schematic | met |
| reference_release_quiet | startup.ref_ok_quiet_v | at most 0.3 V | 0.02139 | 0.02926 | 0.0115 | 0.271 V at slow_cold | schematic | met |
| output_power (core alone) | core_power.pout_dbm | at least -3 dBm | 2.834 | 0.3357 | 4.173 | 3.34 dBm at slow_cold | extracted | met |

<!-- end of the results table -->

The table is rewritten from a run's values.csv by

    python3 doc/datasheet.py --run "NAME OF THE RUN" --core build/signoff/core/spec/values.csv \
      build/signoff/bigilt/spec/values.csv

The trim bench runs the calibration model on each corner's transistor table over 201 coil values
within the coil's 5% tolerance and 48 sets of window phases, so its figure is a worst case. It
adds the shift of f0 between the calibration and transmit states, measured in bigilt_analog with
the Pierce's own loading at pwr 7 and at pwr 0, and the larger error of the two is the figure. The flow times
its own slow and fast Liberty corners, and the logic bench has no corner, so their figures stand in
the typical column.

### Keying

The keyed runs of tx (pwr 7) and tx_low (pwr 0) in the same CI run. The offset is the reference's
frequency over 25 ns before the key less f0, and f0 is the PO's free-running frequency in the keyed
state (injection foot on, prescalers off, resonator detuned and at rest). The injection shift is
f0 in that state less f0 with the injection foot off, both over the search's early window. When
the injection foot switches on, its gates load
the Pierce, so the reference is pulled (pull, over the final window against before the key) and
its amplitude steps with the resonator's 168 ns (step). The row reference_amplitude_at_key
compares the amplitude before the key with the settled amplitude of the same state, and the step
is given here.

| corner | pwr | offset (MHz) | injection shift (MHz) | lock (ns) | output (dBm) | pull (MHz) | step (%) |
|---|---|---|---|---|---|---|---|
| typical | 7 | -6.06 / +5.94 | -0.21 / -0.21 | 8.99 / 1.45 | 2.93 / 2.93 | -0.19 / -0.10 | +1.54 / -0.93 |
| slow_cold | 7 | -6.09 / +5.91 | +0.09 / +0.09 | 7.93 / 32.87 | 0.59 / 0.66 | -0.11 / -0.07 | +0.62 / -1.11 |
| fast_hot | 7 | -6.07 / +5.93 | -0.65 / -0.65 | 11.29 / 0.90 | 4.21 / 4.20 | -0.33 / -0.17 | +4.00 / -1.70 |
| typical | 0 | -6.06 / +5.94 | +0.04 / +0.04 | 6.28 / 1.45 | 1.66 / 1.64 | -0.15 / -0.10 | +0.77 / -0.52 |
| slow_cold | 0 | -6.09 / +5.91 | -0.16 / -0.16 | 5.05 / 2.46 | -1.72 / -1.73 | -0.08 / -0.07 | +0.16 / -0.54 |
| fast_hot | 0 | -6.07 / +5.92 | -0.41 / -0.41 | 8.46 / 1.40 | 3.22 / 3.21 | -0.26 / -0.18 | +2.20 / -0.74 |

tx_low reads its final window 60 to 120 ns after the key and tx 200 to 260 ns after it, so
tx_low's pull and step are read before the reference has settled.

### Reference release

An amplitude detector at xout (refdet) raises ref_ok once the reference's swing passes a threshold
set by a weak-inversion rectifier that trips at twice the rest current of its own copy. In the
startup bench of the same CI run ref_ok rose at 0.141, 0.132 and 0.145 V peak on xout (typical,
slow_cold, fast_hot), 0.47, 0.40 and 0.66 of the settled swing, 2.01, 2.18 and 2.29 us after the
start of a 1 us supply ramp with en high and 0.82, 1.13 and 0.99 us after an en edge. That is 0.09
to 0.13 us before the reference reaches 90% of its amplitude. No ref_div edge came before ref_ok,
and ref_ok stayed below 30 mV before its release, also with the resonator's motional arm open.
The detector draws 0.9 to 3.0 uA once released and adds about 7 fF to xout. With the controller
in d_cosim at a 5 ps step, `make power-up-record` gives the same picture (runs/power_up.txt).

### Not met

- model_lock_agreement is met only at fast_hot, -6 MHz (20.3%), and misses elsewhere, up to 87.2%
  at fast_hot, +6 MHz. At typical, +6 MHz, the lock times agree within 9% (1.44 against 1.33 ns),
  but the transistors settle 27.9 degrees from the injection against the model's 16.2. The row
  stands in `signoff/pending`.
- calibration_time_stretch, a stretch goal of 150 us, is missed by every corner (263 us).
- The calibration model does not yet include the pull of the PO by the reference through the off
  injection pair during calibration. It stands in `signoff/pending`.
- The keyed benches read f0 within 0.123 MHz of a 2 ps run against the 0.1 MHz aimed at
  (runs/l1_free_method.txt, keyed state, present circuit, slow_cold). It stands in
  `signoff/pending`.

## Plots

All plots are made by `make datasheet-plots` (`doc/plot_datasheet.py`) from the records in
`runs/`, and each names its record. The lock, bank and supply records ran on the earlier PO
(a 24 um main pair with 12, 24 and 48 um binary pairs) and the two-stage prescaler input, and have
not been run again. The trim record ran on the circuit as it is now, and the power record on it
before the amplitude detector was added.

### Lock after the key

![phase after the key](datasheet_phase.png)

The output's phase against the injection current after the key, on transistors and in the Adler
model, at typical and both offsets (`make model-record`, runs/model_lock.txt). At -6 MHz the two
settle alike, within 2.6 degrees. At +6 MHz the transistors settle about 12 degrees further
behind than the model, and the model's agreement row is not met there.

### Free-running frequency over the code

![f0 over the code](datasheet_bank.png)

f0 of all 128 codes at each corner, from the bank bench on the extracted core with the PO
prescaler's tap in place and injection off (runs/bank_model.txt). The dotted line is 1.9 GHz. The
operating codes of the tx bench were 63, 42 and 90 at typical, slow_cold and fast_hot on that PO,
and are 64, 43 and 92 now.

### Trim error over the coil

![trim error over the coil](datasheet_trim.png)

The worst f0 - f1 in transmit after calibration, over the window phases, at every tenth of the
trim bench's 201 coil values (`make trim-record`, runs/trim.txt), at the pwr code that gives each
corner's larger error (pwr 0 at slow_cold, pwr 7 elsewhere). The dotted lines are the 3 MHz
limit. The worst errors over the whole sweep are in the table above.

### Supply current while keyed

![supply currents](datasheet_supply.png)

One keyed run of the whole transmitter at typical, code 63 and +6 MHz, keyed 40 ns in, with both
supplies fed through 1 nH and 0.1 ohm (`make supply-record`, runs/supply.txt). Each point is the
mean over one reference cycle.

| figure | before the key | over the last 60 ns |
|---|---|---|
| i_vdd | 0.448 mA | 0.451 mA |
| i_vpo | 0.05 uA | 9.57 mA |
| power from both supplies | 0.538 mW | 5.33 mW |

Before the key only vdd carries current, for the bias, the reference and the drivers. At the key
i_vpo peaks at 12.7 mA and then settles within 5% of its final value in 16.6 ns. Both rails ring
at the package's resonance with the IP's decoupling, vpo's 1 nH with 101 pF near 0.5 GHz and vdd's
1 nH with 19 pF near 1.1 GHz. The cycle means show the vpo ring as it is and the vdd ring aliased. The output over the last 60 ns
was 3.12 dBm. The run took 785 s of CPU.

### Power control

![output over the power code](datasheet_power.png)

The locked output and efficiency at every pwr code, +6 MHz, from tx on the extracted core with f0
taken from 30 to 120 ns of its free run (`make power-record`, runs/power.txt). The main pair (84 um
a side) runs alone at pwr 0, and the binary pairs add 3, 6 and 12 um. The output rises with every
code at every corner.

| pwr | typical (dBm) | slow_cold (dBm) | fast_hot (dBm) | efficiency, worst corner |
|---|---|---|---|---|
| 0 | 1.79 | -1.36 | 3.24 | 24.7% (slow_cold) |
| 1 | 2.00 | -0.96 | 3.41 | 26.2% (slow_cold) |
| 2 | 2.16 | -0.61 | 3.57 | 27.6% (slow_cold) |
| 3 | 2.34 | -0.30 | 3.71 | 28.8% (slow_cold) |
| 4 | 2.51 | -0.01 | 3.85 | 30.0% (slow_cold) |
| 5 | 2.66 | 0.23 | 3.97 | 31.1% (slow_cold) |
| 6 | 2.80 | 0.46 | 4.09 | 32.1% (slow_cold) |
| 7 | 2.93 | 0.66 | 4.20 | 33.1% (slow_cold) |

The range is about 1 to 2 dB, because the main pair must start the PO alone at slow_cold, code 127,
and pwr 7 must stay within the transmit power. At fast_hot the PO is near its supply limit at
every code. Every run locked, within 32.4 ns at slow_cold and 16.0 ns elsewhere. pwr must not
change while the IP is enabled, because calibration runs at the user's pwr and f0 at a fixed code
moves with it (at slow_cold, code 44 reads 1899.9 MHz at pwr 0 and 1896.7 MHz at pwr 3).

### Layout of the core

![core layout](core_layout.png)

The drawn core (PO, injection pair and bank) measures 94,003 um2 (core.area_um2) and passed DRC and
LVS in the same CI run. The controller was placed and routed on a 227.7 by 227.7 um die.

## Phase noise

The phase noise is an estimate, not a simulated figure. The noise current into each oscillator's
tank comes from .noise at its DC operating point, which is not its large-signal state, and Leeson's
formula turns it into phase noise. The locked output follows the reference inside the Adler
model's corner at a 6 MHz offset and the PO outside it (the note "Phase noise estimate",
`make phase-noise-record`, runs/phase_noise.txt).

| corner | locked output at 100 kHz | at 1 MHz | at 10 MHz |
|---|---|---|---|
| typical | -129.6 dBc/Hz | -142.9 dBc/Hz | -144.7 dBc/Hz |
| slow_cold | -131.6 dBc/Hz | -143.3 dBc/Hz | -144.7 dBc/Hz |
| fast_hot | -125.1 dBc/Hz | -139.6 dBc/Hz | -142.2 dBc/Hz |

![phase noise estimate](phase_noise.png)
