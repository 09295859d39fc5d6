Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it. They worked
concrete cases by hand and reported twelve findings (R1 to R12). The first landing was reviewed
the same way (L1 to L8), and so was the revised plan (N1 to N5), and a second reading of the plan
found four more cases, which are named here by what fails. We keep each one with the fix in the
design and the test or run that covers it. Where the part that covers a finding is not built yet,
the row names that part, and the part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A Pierce runs above series resonance by fs Cm / 2(C0 + CL), so a bench that sets Lm for
       series resonance puts the reference 17 to 39 MHz off the wanted offset, outside the lock
       range.
     - high
     - The tx and function benches pre-run the reference alone with its transmit loads (bias,
       Pierce, injection gates on, reference prescaler input off) and scale Lm by
       (f1 measured / f1 wanted)^2 until it is within 0.05 MHz.
     - Own rows ``offset_guard_low`` and ``offset_guard_high`` (tx.offset_mhz within 0.2 MHz of
       the request) at every corner. ``make r1-record`` leaves Lm at series resonance and fails
       the guard; its record is in ``runs/r1_series_resonance.txt``.
   * - R2
     - The Pierce needs 0.8 to 4 us to start from a numerical kick, so a run keyed at t = 0 has
       no injection at the keying edge.
     - high
     - The keyed run starts the resonator with the motional current measured at the end of the
       pre-run and keys after a 0.3 us pre-roll.
     - Own row ``reference_amplitude_at_key``: tx.ref_amplitude_error_pct at most 2% at every
       corner.
   * - R3
     - The controller is clocked by ref_div, which needed a controller output, so reset could
       never be released.
     - high
     - ref_ps_on = en and not ready, combinational; the PO prescaler has its own enable.
     - ``logic_bench``: every calibration of the logic bench starts from reset and checks
       ref_ps_on, including power-ups with every flop at random and ready high.
   * - R4
     - With the controller in the loop key is ignored for 236 to 268 us, far beyond a 3 us run.
     - high
     - The function bench starts the controller in d_cosim in its post-trim state at the operating
       code, so key reaches the foot switches through the controller. A whole calibration on
       transistors with N = 475 was planned and withdrawn: at about 1 CPU second per simulated ns
       it would take some 26 CPU hours.
     - ``function_typical`` and ``function_corners`` on the whole IP (bigilt), which print the
       code that the controller holds; the logic bench runs every calibration around the model
       and replays the power-up of ``make power-up-record``.
   * - R5
     - The rhigh-biased switch nodes of the bank settle with tau of 6 to 63 ns, so a stepped
       sweep reads codes around a carry 1 to 7 MHz off.
     - high
     - The bank bench starts every code from its own operating point.
     - ``make r5-record`` (runs/r5_settling.txt) compares codes 56 to 72 and every carry with a
       60 ns dwell: the steps agree within 0.021 MHz except at the carries (up to 0.22 MHz),
       where the dwell itself has not settled. ``make r5-carry-record`` (runs/r5_carry.txt) runs
       each carry that missed (1 to 2, 15 to 16, 31 to 32 and 63 to 64) over a 150 ns dwell on
       the extracted core: every step lies within 0.053 MHz of the bench's.
   * - R6
     - Count error, tank shift and reference pull made the trim budget 3.0 to 3.6 MHz against
       3 MHz.
     - high
     - Both edges of po_div counted; shifts measured with sign. The injection pair alone moved f0
       by 1.1 to 2.9 MHz, so the search aims 1.5 MHz above f1 (``OFFSET`` in the controller).
     - ``trim_error`` at every corner (worst 2.61 MHz at fast_hot), with ``trim.f0_shift_mhz``
       and ``trim.f1_shift_mhz`` printed; ``tests/test_calibration.py`` (known table, tie,
       unequal pair in both orders, offset).
   * - R7
     - A reference current of (vdd - VGS)/R spans 0.5x to 2x, so at slow_cold the Pierce start
       margin and the lock range collapse.
     - high
     - Constant-gm bias with a start-up circuit; Pierce sized for 3x critical gm at slow_cold.
     - startup bench at every corner (``reference_startup``). The crossing runs of tx are not
       run yet (``signoff/pending``, ``crossings``).
   * - R8
     - With a fixed tank capacitance of devices and wiring the MIM corner squeezes the bank from
       both sides, failing at the passive crossings.
     - medium, high at crossings
     - The fixed tank MIM (CFIX in the core, 18.7 um square) is about 0.55 pF, above the
       0.35 pF asked. It was cut from 20.8 um once the benches ran on the extracted core, whose
       wiring adds about 150 fF of fixed differential capacitance.
     - bank bench at every corner; ``make crossings-bank`` (runs/crossings_bank.txt) at the
       supply, passive and coil crossings, on the extracted core. The smallest span is 301.5 MHz
       (ff devices, coil 5% high) and the largest step 3.73 MHz (ss devices, coil 5% low).
   * - R9
     - CI time did not add up once DRC, LVS, extraction and fault reruns were counted.
     - medium
     - Fixed trapezoidal steps, short runs where the rows allow (see L2), the reference pre-run
       on the reference alone, CPU measured for every run.
     - ``runs/cpu.csv`` records the wall time of the whole CI run and the CPU of each bench run.
   * - R10
     - The lock time is 5 to 15 ns of Adler settling plus start-up, so 25% is a few ns and a
       per-cycle phase is quantised to 0.53 ns.
     - medium
     - Lock time interpolated between cycles in ``bigilt.measure``. The model bench predicts the
       start from the starting PO's growth rate and small-signal frequency (its free run), then
       Adler's phase from the injection current, the tank and the swing.
     - ``tests/test_measure.py`` (known exponential settling), ``tests/test_adler.py`` (the
       known lock range, settling within 10 degrees in 300 ns, the envelope's growth and
       limit). ``model_lock_agreement`` at both offsets and every corner: met at -6 MHz at
       typical (18.2%), missed at +6 MHz (39.8%) after three attempts (``signoff/pending``).
   * - R11
     - An eighth count window wastes 32 us.
     - low
     - Keep the counts of the last kept and last rejected trials.
     - ``logic_bench``: the number of windows and the final code against the calibration model,
       with ties and unequal pairs in both orders.
   * - R12
     - The wording of the tank budget gave a 4.3 MHz step when read literally.
     - low
     - Reworded in the plan.
     - None needed.

Review of the first landing
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - Frequencies from separate runs were not comparable. Adaptive trapezoidal steps moved the
       core's frequency by up to 7 MHz with the step setting, so the offset guard, the settling
       record and the calibration shifts rested on numerical differences.
     - high
     - Every frequency compared across runs comes from one method: a fixed trapezoidal step of
       20 ps (``trtol=1000``) and the dispersion correction f = tan(pi f_sim h) / (pi h)
       (``bigilt.measure.trapezoidal_corrected``, with a test on a trapezoidal resonator), with
       crossings placed on a cubic. The PO runs at 14 ps where its frequency is compared, because
       its residual grows with the switches on. The tx offset is read inside the keyed run.
     - ``make l1-record`` (runs/l1_frequency_method.txt): the bank bench's codes 0, 64 and 127
       against a 2 ps run at every corner, within 0.016 MHz on the extracted core.
       ``make l1-reference-record`` (runs/l1_reference_method.txt): the reference alone at 20 ps
       against 2 ps, within 0.006 MHz. ``make l1-free-record`` (runs/l1_free_method.txt): the
       PO's f0 as the keyed benches read it, with the half-step remainder, against 2 ps on the
       extracted core: 0.09, 0.13 and 0.03 MHz low at typical, slow_cold and fast_hot, so the
       keyed benches' f0 stands in ``signoff/pending``.
       ``make bank-model-record`` (runs/bank_model.txt): the bank bench's capacitor model of
       18 codes against all 128 codes of the same run on the extracted core, every corner.
   * - L2
     - CI took 7,118 s against a limit of 7,200 s, before the extracted core, the trim bench, the
       model and the logic existed.
     - high
     - Fixed 20 ps step; keyed runs cut to what their rows need (40 ns pre-roll, 300 ns after
       the key in tx, two 150 ns bursts in function, one long free-running run); the bank bench
       runs 18 codes, 2.1 ns each, and a capacitor model gives the other 110; the startup bench
       stops once the envelope has settled; the scheduling priority trick dropped. The
       extracted core is simulated with its parallel fingers merged and with KLU
       (doc/failures/extracted-core-cpu.md).
     - ``runs/cpu.csv`` from the measured CI run.
   * - L3
     - An off bank slice at fast_hot rode on vdd plus the tank swing, so the switch's V_GD
       reached 1.673 V against the kit's 1.65 V rating.
     - high
     - The off slices' switch nodes are pulled through their rhigh to vbank instead of vdd. vbank
       is the source of a diode-connected NMOS on vdd (0.65, 0.79 and 0.92 V at slow_cold,
       typical and fast_hot), which also supplies the ctlb inverters.
     - ``make ratings-record`` (runs/l3_ratings.txt): the largest V_GS, V_GD and V_DS of every
       device class of the whole transmitter at fast_hot, codes 0 and 127, over transmit and both
       keying edges. The bank switch reaches 1.43 V, the PO pairs 1.22 V, the foot switches
       1.35 V and the injection pair 1.21 V. The off PO prescaler's input device reaches 1.677 V,
       over the rating, and stands in ``signoff/pending``.
   * - L4
     - tx and function ran at code 64, so the reference sat 116 MHz below the carrier at
       slow_cold and 21 MHz above it at fast_hot.
     - medium
     - tx and function find the operating code from short free-running runs. tx then reads f0
       late in a 100 ns run at that code, shifts its neighbours' figures by the settling seen
       there and takes the nearest; function keys from the search's early f0.
     - tx and function print ``code`` and ``f0_mhz`` at every corner.
   * - L5
     - The constant-gm current followed 1/R^2 of rhigh (0.56x to 2.29x over corners), and at
       slow_cold the Pierce's starve devices had 40 mV across them, so the inverter set its
       current.
     - medium
     - The constant-gm resistor is rppd, so the unit current spans 4.17 to 8.80 uA over the
       corners (5.86 uA at typical). The Pierce's gates are AC-coupled to xin and held a fixed
       drop from xout, which leaves both starve devices saturated at slow_cold (187 and 180 mV
       across them against 161 and 142 mV needed).
     - The startup bench prints ``ibias_ua`` and ``ipierce_ua`` at every corner; crossing runs.
   * - L6
     - The keyed benches fed vpo and vdd from ideal sources, and the IP had no decoupling of its
       own, against a 10 mA step at the key and a second-harmonic ripple at the centre tap.
     - medium
     - bigilt_analog carries 101 pF of MIM on vpo and 19 pF on vdd. The keyed benches feed both
       supplies through 1 nH and 0.1 ohm (``benches/transmitter.sp``).
     - tx, function and divide at every corner.
   * - L7
     - Junction areas and perimeters of multi-finger devices in bias and pierce were wrong (pd of
       6.8 um where the kit's formula gives 87.6 um).
     - low
     - No schematic gives as, ad, ps or pd, so the kit's model computes them from w and ng.
       ngspice showed pd = 87.6 um for w = 80 um, ng = 20.
     - Every netlist read once.
   * - L8
     - After the key the output's phase drifts by about 9 degrees over 150 ns while the PO's
       gate bias and amplitude settle, so the lock time sits on the edge of the 10 degree
       window and a model compared only on it could agree by chance.
     - medium
     - The model bench compares lock time, the locked phase (as a lock range) and the drift
       from the first started cycle to the end, and prints the trajectories side by side.
     - ``model_lock_agreement`` (``runs/model_lock.txt``). At +6 MHz the transistors' phase dips
       to within 10.0 degrees of its final value 14 ns after the key, so their lock time moved
       from 15.3 to 1.5 ns when the final window moved by 40 ns; the locked phase decides the
       miss.

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - N1
     - vdd ramps up with en already high, so a controller reset taken from en alone leaves its
       flops at random, ready among them, and calibration never runs.
     - high
     - Reset while en is low or the bias has not started, released synchronously
       (``doc/controller.md``).
     - ``logic_bench`` (power-ups with en high, bias_ok late and every flop at random) and
       ``logic_reset`` (outputs unknown after reset with bias_ok low). bias_ok comes from a
       detector of the bias loop's current, and the startup bench prints when it rises after the
       supply ramp and after en (startup.bias_ok_us).
   * - N2
     - The reference's pre-run had the injection pair on while the keyed run read it before the
       key with it off, so the printed offset moved by the pull.
     - medium
     - The pre-run is in the state before the key. The keyed run prints the offset before the
       key (``offset_mhz``), the pull after it (``pull_mhz``) and where its final window starts
       (``final_window_ns``).
     - tx at every corner and offset.
   * - N3
     - At ready the reference prescaler powers down, a calibration-to-transmit shift that a trim
       bench measuring only injection off and on cannot see.
     - medium
     - f0 and f1 are measured in the calibration and transmit states.
     - The trim bench at every corner: f0 on the core in both states, f1 on the reference in
       both states, each shift printed with its sign.
   * - N4
     - Once the core has its layout key, a fault that patches a core schematic reaches no bench.
     - medium
     - Faults aimed at the drawn core are judged where the drawn core is. Both patch
       ``layout/bank.tcl``: the spare array position given to bit 0 as well, and the mirrored
       half of bit 6 wired to bit 5's lines, so bit 6 is drawn from 32 units.
     - Both faults fail ``lvs`` in ``signoff/core.toml``. signoff refuses the extraction of a
       layout that does not match, so the bank fault cannot reach ``bank_step_min`` inside a
       sign-off run. Its copy was run by hand at typical (runs/bank_fault_copy.txt):
       ``bank.step_min_mhz`` is -159.4 MHz at the 63 to 64 carry.
   * - N5
     - One function run took about 85 CPU minutes, over a 45 minute CI on its own.
     - medium
     - The function bench keys two bursts of 150 ns, 40 ns apart, after a 40 ns pre-roll.
     - ``runs/cpu.csv``.

Cases from a second reading of the plan
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 14 30 8 30 18

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - Early reference clock
     - While the reference starts, the reference prescaler's self-biased input can make ref_div
       run fast and early, so the first calibration window can open short and the search ends
       far from the carrier.
     - high
     - The controller waits at least 10 us at the fastest such ref_div rate before its first
       window (``doc/controller.md``).
     - ``logic_bench`` feeds ref_div at 150 MHz for 9.5 us and at 94 MHz for 5 us before the
       reference settles. The fastest early rate is not resolved yet (``signoff/pending``).
   * - Prescaler untested in place
     - No run showed that the prescalers divide by 32 on the transmitter's own signals, so a
       prescaler dropping edges at slow_cold would pass every row.
     - high
     - The divide bench runs the whole transmitter in the calibration state at codes 0 and 127.
     - Own rows ``po_prescaler_in_place`` and ``reference_prescaler_in_place`` at every corner.
   * - Start-up from enable
     - Start-up was shown only from a supply ramp, but the product starts from en with vdd
       settled, where a beta multiplier can stay at zero current.
     - high
     - ``startup.time_us`` is the longer of a supply ramp and an enable after the bias has
       discharged.
     - ``reference_startup`` at every corner.
   * - Even two-edge count
     - One enable synchroniser in the po_div domain makes the two-edge count always even, a
       resolution of 1 MHz, so the worst trim error becomes 3.1 MHz.
     - high
     - Rising and falling edges counted by two counters, each behind its own synchroniser
       (``doc/controller.md``).
     - ``logic_bench`` compares odd totals at six window phases with the calibration model. The
       logic fault, which puts both counters on one synchroniser, fails it.


Review of the third landing
---------------------------

The landed transmitter was read for faults between its parts, with short decks of the extracted
core and the landed calibration model, and the plan's revision was read the same way. Rows marked
"not built yet" belong to later work and stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 14 30 8 30 18

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - PO silent at low pwr (S1)
     - With a 24 um main pair the PO rings down after its kick at pwr 0 to 2 at typical and at
       pwr 0 to 3 at slow_cold. Calibration runs at the user's pwr, so po_div stays silent, every
       window counts 0 and the search ends at code 0, 137 MHz from the reference.
     - high
     - The main pair is 84 um and the binary pairs 3, 6 and 12 um, 105 um a side at pwr 7, so the
       main pair alone starts and holds the PO at every corner (``doc/failures`` note on the PO at
       low power codes). The controller ends a calibration whose count lies outside 0.85 to 1.16
       of 2N in an error state, so a silent po_div never gives ready.
     - Own rows ``po_prescaler_in_place`` and ``reference_prescaler_in_place`` (divide bench at
       pwr 0, codes 0 and 127), ``lock_time_lowest_power`` and the tx_low offset guards at every
       corner; ``make crossings-divide`` (every crossing divides); ``make power-record`` (the
       output rises with every code at every corner); the logic bench's case po_div_silent.
   * - Lowest pwr code too weak for po_div (P1)
     - A main pair of 84 um with the binary pairs kept held only 0.20 V on rfp at pwr 0,
       slow_cold, in the calibration state, the prescaler's last shown point, and f0 at a fixed
       code moves by several MHz with pwr, so a pwr change after calibration breaks the trim.
     - high
     - The lowest pwr code is specified by po_div dividing by exactly 32 in place, and the
       prescaler's input grew to three self-biased gain stages ahead of its offset stage, so it
       divides 0.08 V peak behind its tap at slow_cold, 2.4 GHz, and 0.05 V at 1.9 GHz. The
       controller takes pwr as it leaves reset and drives the pairs from that copy until en falls.
     - The divide bench at pwr 0 at every corner and crossing; the logic bench's case pwr_moved
       (pwr moved during calibration, after ready and in the error state, with no effect).
   * - Wider main pair over the power limit (P2)
     - A main pair widened to 84 um with the binary pairs kept gives 168 um a side at pwr 7,
       6.2 mW at typical and 293.1 MHz of span at ff with the coil 5% high.
     - high
     - The binary pairs shrank as the main pair grew, so pwr 7 keeps 105 um a side.
     - ``transmit_power``, ``bank_span`` and ``make crossings-bank``.
   * - Offset taken with the injection foot off (S2)
     - tx and function set the reference 6 MHz from f0 with the injection foot off, while the
       keyed state has it on, so their offsets sit about 0.3 MHz wide.
     - low
     - tx, tx_low and function take f0 in the keyed state (injection foot on, prescalers off,
       resonator detuned to 1.7 GHz and at rest), and print the injection-off f0 of the search's
       window beside it.
     - ``offset_guard_low``, ``offset_guard_high`` and the tx_low guards at every corner.
   * - Model's lock range from scattered block figures (S3)
     - The model's lock range from its block figures varies from 14.8 to 24.2 MHz over the
       corners while the transistors' stays near 16.5 MHz, so its lock time misses at slow_cold.
     - high
     - Not built yet: block figures at the locked phase and a lock record over offset.
     - ``model_lock_agreement`` (``signoff/pending``).
   * - Power-up unproven (S4)
     - The controller's wait was sized for an early ref_div of at most 150 MHz, while the
       recorded rates disagree (880 MHz at 50 ps, 242 MHz at 5 ps).
     - high
     - An amplitude detector at xout (refdet) raises ref_ok once the reference's swing passes
       about 0.1 V peak. The controller is held in reset, and the reference prescaler off, until
       then, so no early ref_div edge reaches the controller and the first window opens about
       25 us after a running reference released it.
     - ``make power-up-record`` (runs/power_up.txt): three corners, supply ramp and en edge, 5 and
       50 ps; ref_ok comes 0.09 to 0.13 us ahead of the 90% amplitude, with no ref_div edge before
       it. Own rows ``reference_release_edges``, ``reference_release_fraction``,
       ``reference_release_fraction_low``, ``reference_release_amplitude``,
       ``reference_release_time`` and ``reference_release_quiet`` (startup bench, every corner); the
       logic bench's six recorded_power_up cases.
   * - Early ref_div edges reach the controller (P3)
     - An early ref_div edge 1.1 ns after the last breaks the 4 ns timing that the flow closed and
       can leave the wait timer at any value.
     - medium
     - The reset is held while not (en and bias_ok and ref_ok), and ref_ps_on = en and ref_ok and
       not ready and not error, so no ref_div edge comes before the release. The first 64 half
       periods after it lie within 8.2 to 8.9 ns.
     - ``make power-up-record`` at two steps; ``reference_release_edges`` at every corner; the
       logic bench replays the six 5 ps records.
   * - po_div stopping inside a window (P4)
     - A po_div that stops mid-window keeps DRAINING waiting and leaves the PO on until en falls,
       or is counted short, so the search ends far from the reference with ready high.
     - medium
     - A window that does not drain within 16 ref_div cycles, or whose count lies outside 3230 to
       4408 (0.85 to 1.16 of 2N at N = 1900), ends the calibration in an error state: PO, both
       prescalers and the search off, ready low, error high. The trim bench's calibration model
       counts 0.869 to 1.156 of 2N over every code and coil, and 0.946 to 1.062 for the trials
       that a search visits (CI run of e2ab37c).
     - The logic bench's cases po_div_silent, po_div_stop_60pct_window_0,
       po_div_stop_97pct_window_3, drain_never_ends, and first_count at 3298, 4382 (pass), 3229 and
       4409 (error); the trim bench fails on any visited count outside the band.
   * - Off PO prescaler over its gate rating (S5)
     - With the PO prescaler off its input's gate rests at vdd with the tank's swing on it through
       the tap, 1.677 V of V_GS at fast_hot, code 0, against the kit's 1.65 V.
     - medium
     - A PMOS clamp from the input to vdd, off while the prescaler runs, clips the peaks that ride
       on vdd in the off state. The worst device is now the off input at 1.623 V (fast_hot, pwr 7,
       code 0), and every other class stays at or below 1.43 V.
     - ``make ratings-record`` at fast_hot, codes 0 and 127, pwr 7 and 0, over transmit, both
       keying edges and calibration; ``prescaler_input_shift`` at every corner.
   * - Reference amplitude row judges the key step (S6)
     - The row compared the amplitude at the key with the amplitude after it, which the injection
       gates raise by about 3% at fast_hot, a physical step that no pre-run can remove.
     - medium
     - The row compares the amplitude over 20 ns before the key with the settled amplitude of the
       last pre-run, in the same state, and tx prints the step after the key as ref_step_pct.
     - ``reference_amplitude_at_key`` at every corner and both offsets.
   * - Pull during calibration (S7)
     - The reference drives 7 to 11 uA at f1 into the tank through the off injection pair, which
       pulls a calibration trial near f1; its hold range is not measured on transistors.
     - low
     - Not built yet: the pull in the calibration model.
     - ``signoff/pending`` (calibration_pull).
   * - Datasheet and CI time out of date (S8)
     - The datasheet said that the two blocks were not joined and that bias_ok was not brought
       out, and the CI time came from a loaded machine.
     - low
     - Both corrected, and the CI time names its run.
     - Read once more.
   * - Trim's transmit state in a held fixture (S9)
     - The trim bench takes the transmit state's f0 with xin and xout held on 1 kohm, where the
       injection foot lowers f0 by 1.86 MHz, against about 0.3 MHz with the Pierce's own loading,
       so every trim in the IP lands about 1.2 MHz high.
     - high
     - Both trim states are measured in bigilt_analog with the resonator detuned and at rest, at
       pwr 7 and 0. The injection foot moves f0 by -0.28, -0.02 and -0.66 MHz at pwr 7 (typical,
       slow_cold, fast_hot), and OFFSET was refitted to 0 (``doc/failures`` note on the fixture's
       injection shift).
     - ``trim_error`` at every corner; ``make states-record`` (runs/states.txt) beside the
       fixture's shifts.
