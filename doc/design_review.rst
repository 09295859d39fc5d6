Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it. They worked
concrete cases by hand and reported twelve findings (R1 to R12). We keep each one here with the
fix in the design and the test or run that covers it. Where the part that covers a finding is not
built yet, the row names that part, and the part stands in ``signoff/pending``.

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
     - Comes with the controller (bigilt_ctrl) and its cocotb power-up case; pending.
   * - R4
     - With the controller in the loop key is ignored for 236 to 268 us, far beyond a 3 us run.
     - high
     - The function bench will start the controller in its post-trim state in d_cosim; a make
       target runs the whole calibration once with N = 475.
     - Comes with the controller. Until then the function bench drives the analog pins of
       bigilt_analog directly, through 1 kohm with 50 ps edges.
   * - R5
     - The rhigh-biased switch nodes of the bank settle with tau of 6 to 63 ns, so a stepped
       sweep reads codes around a carry 1 to 7 MHz off.
     - high
     - The bank bench starts every code from its own operating point.
     - ``make r5-record`` compares codes 56 to 72 and every carry against a 60 ns dwell; its
       record is in ``runs/r5_settling.txt``. The codes read 0.27 to 0.85 MHz high and the
       steps agree within 0.14 MHz, so the 0.1 MHz asked is missed, because the PO has not
       settled after 8 ns. It stands in ``signoff/pending``.
   * - R6
     - Count error, tank shift and reference pull made the trim budget 3.0 to 3.6 MHz against
       3 MHz.
     - high
     - Both edges of po_div counted; shifts budgeted and measured with sign.
     - Comes with the trim bench and the calibration model; pending.
   * - R7
     - A reference current of (vdd - VGS)/R spans 0.5x to 2x, so at slow_cold the Pierce start
       margin and the lock range collapse.
     - high
     - Constant-gm bias with a start-up circuit; Pierce sized for 3x critical gm at slow_cold.
     - startup bench at every corner (``reference_startup``). The crossing runs of tx are not
       run yet; pending.
   * - R8
     - With a fixed tank capacitance of devices and wiring the MIM corner squeezes the bank from
       both sides, failing at the passive crossings.
     - medium, high at crossings
     - The fixed tank MIM (CFIX in the core) is 0.69 pF, above the 0.35 pF asked.
     - bank bench at every corner. The passive crossing runs are not run yet; pending.
   * - R9
     - CI time did not add up once DRC, LVS, extraction and fault reruns were counted.
     - medium
     - Trapezoidal integration at 25 ps, 8 ns per code in the bank bench, the reference pre-run
       on the reference alone, prescalers held off where they are only a load, CPU measured for
       every run.
     - ``runs/cpu.csv`` records the wall time of the whole sign-off run and the CPU of each
       bench run. The total is over the 30 minutes aimed at; the README says what was cut.
   * - R10
     - The lock time is 5 to 15 ns of Adler settling plus start-up, so 25% is a few ns and a
       per-cycle phase is quantised to 0.53 ns.
     - medium
     - Lock time interpolated between cycles in ``bigilt.measure``.
     - ``tests/test_measure.py`` (known exponential settling). The Adler model and
       ``model_lock_agreement`` come with the model; pending.
   * - R11
     - An eighth count window wastes 32 us.
     - low
     - Keep the counts of the last kept and last rejected trials.
     - Comes with the controller; pending.
   * - R12
     - The wording of the tank budget gave a 4.3 MHz step when read literally.
     - low
     - Reworded in the plan.
     - None needed.
