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

- With en high, the constant-gm bias and the reference start. The reference reaches 90% of its
  amplitude within 2.42 us at every corner.
- The controller leaves reset once the bias has started and waits 1500 ref_div cycles. It then
  runs seven successive-approximation trials from bit 6 down. Each trial counts both edges of
  po_div over 1900 ref_div cycles, and the search aims f0 1.5 MHz above f1, because the injection
  pair lowers f0 when it turns on at the key.
- ready rises at most 263 us after en in the calibration model, over the trim bench's sweep of
  coil and window phase. A search that ends at code 0 needs an eighth window and 295 us. From
  then on the code holds, both prescalers are off, and po_on and inj_on both follow key.
- When key rises, the PO starts and locks to the reference within 36 ns at every corner. The output
  power is set by pwr[2:0]. The main pair alone (pwr 0) starts and holds the PO at every corner,
  and each binary pair adds to it (Power control, below). The rows of the table are at pwr 7
  unless their name says the lowest power code.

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
| en | in | vdd | enable, low powers down and resets the controller |
| key | in | vdd | OOK data, acted on only while ready is high |
| pwr[2:0] | in | vdd | power pairs, 7 is the maximum |
| ready | out | vdd | calibration done |

The nets between the blocks are:

| net | from | to | function |
|---|---|---|---|
| code[6:0] | controller | bank | trial code during calibration, then the trimmed code, held |
| po_on | controller | PO foot switches | on through calibration, then equal to key |
| inj_on | controller | injection foot switch | low in calibration, then equal to key |
| po_ps_on | controller | PO prescaler | on in calibration only |
| ref_ps_on | controller | reference prescaler | en and not ready (combinational) |
| po_div, ref_div | prescalers | controller | the PO and the reference over 32 |
| bias_ok | bias | controller | high once the bias has started, a port of bigilt_analog |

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

Generated by `doc/datasheet.py` from spec/values.csv of the CI run of 2026-12-21 on a fresh clone of commit 64be4de.

| row | figure | limit | typical | slow_cold | fast_hot | margin at the worst corner | basis | status |
|---|---|---|---|---|---|---|---|---|
| output_power | tx.pout_dbm | at least -3 dBm | 3.054 to 3.087 | 0.7768 to 0.8528 | 4.299 to 4.312 | 3.78 dBm at slow_cold | extracted | met |
| efficiency | tx.efficiency_pct | at least 22 % | 38.13 to 38.37 | 33.52 to 33.94 | 33.85 to 33.96 | 11.5 % at slow_cold | extracted | met |
| efficiency_typical | tx.efficiency_pct | at least 30 % | 38.13 to 38.37 |  |  | 8.13 % at typical | extracted | met (stretch) |
| lock_time | tx.lock_ns | at most 1000 ns | 8.589 to 22.41 | 8.175 to 35.08 | 0.8712 to 11.56 | 965 ns at slow_cold | extracted | met |
| transmit_power | tx.power_mw | at most 6 mW | 5.299 to 5.306 |  |  | 0.694 mW at typical | extracted | met |
| bank_step_max | bank.step_max_mhz | at most 4 MHz | 3.377 | 3.633 | 3.181 | 0.367 MHz at slow_cold | extracted | met |
| bank_step_min | bank.step_min_mhz | at least 0 MHz | 2.008 | 2.083 | 1.918 | 1.92 MHz at fast_hot | extracted | met |
| bank_span | bank.span_mhz | at least 300 MHz | 327.8 | 347.7 | 309.3 | 9.31 MHz at fast_hot | extracted | met |
| bank_step_max_mismatch | bank.step_max_mhz | at most 4 MHz | 3.309 to 3.394 |  |  | 0.606 MHz at typical | extracted | met |
| bank_step_min_mismatch | bank.step_min_mhz | at least 0 MHz | 1.962 to 2.009 |  |  | 1.96 MHz at typical | extracted | met |
| bank_span_mismatch | bank.span_mhz | at least 300 MHz | 325 to 327.9 |  |  | 25 MHz at typical | extracted | met |
| trim_error | trim.error_mhz | at most 3 MHz | 1.832 | 2.323 | 2.605 | 0.395 MHz at fast_hot | model | met |
| calibration_time | trim.time_us | at most 300 us | 262.7 | 262.8 | 262.6 | 37.2 us at slow_cold | model | met |
| calibration_time_stretch | trim.time_us | at most 150 us | 262.7 | 262.8 | 262.6 | -113 us at slow_cold | model | missed (stretch) |
| model_lock_agreement | model.lock_error_pct | at most 25 % | 18.16 to 40.52 | 43.94 to 47.35 | 18.99 to 86.38 | -61.4 % at fast_hot | model | missed, pending |
| reference_startup | startup.time_us | at most 10 us | 2.09 | 2.298 | 2.421 | 7.58 us at fast_hot | schematic | met |
| bias_loop_stability | stability.bias_loop_gain_db | at most -3 dB | -6.059 | -5.863 | -6.04 | 2.86 dB at slow_cold | schematic | met |
| prescaler_input_stability | stability.prescaler_phase_margin_deg | at least 60 deg | 107.6 | 113 | 105.4 | 45.4 deg at fast_hot | schematic | met |
| function_typical | function.bursts_locked | at least 2 | 2 |  |  | 0 at typical | extracted | met |
| function_corners | function.bursts_locked | at least 2 | 2 | 2 | 2 | 0 at fast_hot | extracted | met |
| logic_bench | rtl.failures | at most 0 | 0 |  |  | 0 at typical | Icarus | met |
| logic_reset | rtl.reset_unknowns | at most 0 | 0 |  |  | 0 at typical | Icarus | met |
| logic_routed | flow.violations | at most 0 | 0 |  |  | 0 at typical | routed | met |
| logic_setup_slack | flow.setup_slack_ns | at least 0 ns | 0.3446 |  |  | 0.345 ns at typical | routed | met |
| logic_hold_slack | flow.hold_slack_ns | at least 0 ns | 0.1177 |  |  | 0.118 ns at typical | routed | met |
| offset_guard_low | tx.offset_mhz | at least -6.2 and at most -5.8 MHz | -6.062 | -6.089 | -6.075 | 0.111 MHz at slow_cold | extracted | met |
| offset_guard_high | tx.offset_mhz | at least 5.8 and at most 6.2 MHz | 5.936 | 5.909 | 5.923 | 0.109 MHz at slow_cold | extracted | met |
| reference_amplitude_at_key | tx.ref_amplitude_error_pct | at most 2 % | 1.036 to 1.547 | 0.7366 to 1.086 | 2.235 to 3.739 | -1.74 % at fast_hot | extracted | missed, pending |
| po_prescaler_in_place | divide.po_ratio | at least 31.99 and at most 32.01 | 32 | 32 | 32 | 0.0059 at slow_cold | extracted | met |
| reference_prescaler_in_place | divide.ref_ratio | at least 31.99 and at most 32.01 | 32 | 32 | 32 | 0.0081 at fast_hot | extracted | met |
| prescaler_ratio | prescaler.ratio | at least 31.99 and at most 32.01 | 32 | 32 | 32 | 0.0097 at slow_cold | schematic | met |
| prescaler_off_current | prescaler.idd_off_ua | at most 1 uA | 0.001428 | 2.508e-05 | 0.07692 | 0.923 uA at fast_hot | schematic | met |
| prescaler_input_shift | prescaler.cin_shift_ff | at least -0.8 and at most 0.8 fF | -0.3371 | -0.2313 | 0.1344 | 0.463 fF at typical | schematic | met |
| output_power (core alone) | core_power.pout_dbm | at least -3 dBm | 2.97 | 0.5527 | 4.279 | 3.55 dBm at slow_cold | extracted | met |

<!-- end of the results table -->

The table is rewritten from a run's values.csv by

    python3 doc/datasheet.py --run "NAME OF THE RUN" --core build/signoff/core/spec/values.csv \
      build/signoff/bigilt/spec/values.csv

The trim bench runs the calibration model on each corner's transistor table over 201 coil values
within the coil's 5% tolerance and 48 sets of window phases, so its figure is a worst case. The flow times
its own slow and fast Liberty corners, and the logic bench has no corner, so their figures stand in
the typical column.

### Not met

- reference_amplitude_at_key misses at fast_hot (2.24% and 3.74% against 2%), because the Pierce's
  amplitude rises by about 3% when the injection foot switches on. It stands in
  `signoff/pending`.
- model_lock_agreement is met at -6 MHz at typical (18.2%) and fast_hot (19.0%) and missed at +6
  MHz and at slow_cold (up to 86.4% at fast_hot, +6 MHz). At +6 MHz at typical the transistors
  settle 29.6 degrees behind the injection against the model's 17.3 (runs/model_lock.txt). The
  row stands in `signoff/pending`.
- calibration_time_stretch, a stretch goal of 150 us, is missed by every corner (263 us).
- The off PO prescaler's input device sees 1.677 V at fast_hot, over the kit's 1.65 V rating
  (runs/l3_ratings.txt). This is not a row of the table. It stands in `signoff/pending`.
- The keyed benches read f0 within 0.13 MHz of a 2 ps run against the 0.1 MHz aimed at
  (runs/l1_free_method.txt), and the fastest ref_div rate while the reference starts is not
  resolved. Both stand in `signoff/pending`.

## Plots

All plots are made by `make datasheet-plots` (`doc/plot_datasheet.py`) from the records in
`runs/`, and each names its record.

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
operating codes of the tx bench are 63, 42 and 90 at typical, slow_cold and fast_hot.

### Trim error over the coil

![trim error over the coil](datasheet_trim.png)

The worst f0 - f1 in transmit after calibration, over the window phases, at every tenth of the
trim bench's 201 coil values (`make trim-record`, runs/trim.txt). The dotted lines are the 3 MHz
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
