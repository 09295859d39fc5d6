"""Command benches on the whole of bigilt_analog, and their records.

Python only chooses parameters and reads results. The circuit is benches/transmitter.sp (the
whole transmitter with its package and load), benches/transmitter_ip.sp (the same around the whole
IP, keyed through the controller) or benches/reference.sp (the reference alone with its loads),
each with benches/resonator.sp.
"""

import argparse
import math
import os
import resource
from pathlib import Path

import numpy as np

from bigilt import fixed_step, measure, post

BENCHES_DIR = Path(__file__).resolve().parent
TRIMMED_BUILD = BENCHES_DIR.parent / "build" / "cosim" / "bigilt_ctrl_trimmed.vvp"
STEP = 20e-12
# The reference, nearly linear, reads within 0.01 MHz of a 2 ps run at 20 ps once corrected. The
# PO's residual is larger, so it runs at 14 ps, and what is left is taken out with the chosen
# code's search run repeated at 7 ps.
FREE_STEP = 14e-12
TARGET = 1.9e9
DETUNED = 1.7e9
CM = 26e-15
FAR = (1.0, 2.0, 3.0, 4.0)

# Free-running runs: after a start the PO's frequency falls by about 2 MHz over 80 ns as its gate
# bias settles, so f0 at the chosen code is the geometric limit of three windows of a longer run
# than the search's.
SEARCH_STOP = 12e-9
SEARCH_WINDOW = (6e-9, 12e-9)
FREE_STOP = 55e-9
FREE_WINDOWS = ((10e-9, 25e-9), (25e-9, 40e-9), (40e-9, 55e-9))
# At pwr 0, slow_cold, the swing and f0 settle over about 50 ns, and a 300 ns run's f0 lies 0.07 MHz
# below the limit of three 30 ns windows from 30 to 120 ns, against 2.5 MHz for the short windows.
LONG_FREE_STOP = 120e-9
LONG_FREE_WINDOWS = ((30e-9, 60e-9), (60e-9, 90e-9), (90e-9, 120e-9))
FREE_RUN = [FREE_STOP, FREE_WINDOWS]  # set from the command line
SETTLED = 0.02e6  # three readings this close need no extrapolation
# 0.6 pC into rfp starts the PO near its swing. At pwr 0, slow_cold, a 0.03 pC kick left it growing
# into the first window, whose reading then broke the geometric settling of the three.
KICK = 4e-3
METHOD_STOP = 50e-9
METHOD_WINDOW = (30e-9, 50e-9)
SEARCH_LIMIT = 6
STEP_GUESS = 2.5e6

MOTIONAL_GUESS = 7e-3
PRERUN_STOP = 300e-9
PRERUN_WINDOW = (150e-9, 300e-9)
PRERUN_SHORT = 150e-9
PRERUN_SHORT_WINDOW = (50e-9, 150e-9)
PRERUN_LIMIT = 6
PRERUN_TOLERANCE = 0.1e6

# Keyed runs: the pull of the reference when the injection gates turn on settles with the
# resonator's 2Q/w of 168 ns, so the final phase and the pulled frequency are read from 200 ns
# after the key, where the phase has settled within 0.1 degree.
PREROLL = 40e-9
BEFORE_KEY = 25e-9
TX_KEYED = [260e-9]  # set from the command line
FINAL_WINDOW = 60e-9
# Function bursts are shorter, to save CPU, and their phase is read from 50 ns after each key.
BURSTS = ((40e-9, 150e-9), (190e-9, 300e-9))
BURST_FINAL_WINDOW = 60e-9
GAP_START = 20e-9
DIVIDE_STOP = 110e-9
DIVIDE_WINDOW = (40e-9, 110e-9)
POWER_CODE = [7]  # pwr[2:0], set once from the command line


# DECKS

def simulate(folder, name, fixture, parameters, stop, outputs, step=STEP, models=()):
    """Run one deck on a fixed trapezoidal step and return the waveforms it wrote.

    models come before the cells, so that they replace the cells' own models of the same name.
    """
    # A stop on a whole number of steps can leave a last step of 1e-23 s, which ngspice rejects,
    # and steps that short beside an edge print as equal times unless numdgt is raised.
    stop = (round(stop / step) + 0.5) * step
    lines = [f"bigilt {name}", f'.include "{os.environ["SIGNOFF_HEADER"]}"', *models,
             f'.include "{os.environ["SIGNOFF_NETLIST"]}"',
             *[f".param {key}={value:.9g}" for key, value in parameters.items()],
             f'.include "{BENCHES_DIR / fixture}"', f'.include "{BENCHES_DIR / "resonator.sp"}"',
             ".option klu method=trap trtol=1000 reltol=1e-4", ".control", "set num_threads=1",
             # ngspice cuts trtol to 1 in a circuit with XSPICE devices (the controller's bridges),
             # and the step would then shrink below the fixed one that the corrections assume.
             "set xtrtol=1000",
             "set wr_singlescale", "set wr_vecnames", "set numdgt=15", f"save {' '.join(sorted(outputs['saves']))}",
             f"tran {step:.6g} {stop:.6g} 0 {step:.6g}",
             *[f"let {vector} = {expression}" for vector, expression in outputs["vectors"].items()],
             f"wrdata {name}.txt {' '.join(outputs['vectors'])}", ".endc", ".end"]
    post.run_deck(folder, name, lines)
    return measure.read_wrdata(folder / f"{name}.txt")


def lm_for(frequency):
    # A Pierce runs above series resonance by fs Cm / 2(C0 + CL), about 1.75% here.
    return 1 / ((2 * math.pi * frequency / 1.0175) ** 2 * CM)


def transmitter(code, lm, im, edges, inj_gain, prescalers, kick):
    times = list(edges) + list(FAR[len(edges):])
    return {"code": code, "power_code": POWER_CODE[0], "lm": lm, "im": im,
            "coil_scale": float(os.environ.get("SIGNOFF_LSCALE", "1")),
            "inj_gain": inj_gain, "prescalers": prescalers, "kick": kick,
            **{f"po_t{index + 1}": time for index, time in enumerate(times)}}


def corrected(time, value, window, step=STEP):
    return measure.trapezoidal_corrected(fixed_step.frequency(time, value, *window), step)


# OPERATING CODE

def free_running(folder, name, code, stop, windows, step=FREE_STEP, injection=1, prescalers=0):
    """f0 with the PO on and the resonator detuned and at rest, in each window.

    The keyed state has the injection foot on and the prescalers off, and calibration the other way
    round. The resonator is tuned far below f0, because a conducting injection pair couples the PO
    back into it, and a resonator near f0 would ring up and pull the PO within 100 ns.
    """
    parameters = transmitter(code, lm_for(DETUNED), 0.0, [0.5e-9], injection, prescalers, KICK)
    wave = simulate(folder, name, "transmitter.sp", parameters, stop,
                    {"saves": ["v(rfp)", "v(rfn)"], "vectors": {"vo": "v(rfp) - v(rfn)"}}, step)
    return [corrected(wave["time"], wave["vo"], window, step) for window in windows]


def remainder(folder, code, full):
    """What the dispersion correction leaves at a code, from its search run repeated at half the step.

    The remainder scales with the step squared, so the half-step run holds a quarter of it.
    """
    half = free_running(folder, f"half_{code}", code, SEARCH_STOP, [SEARCH_WINDOW], FREE_STEP / 2)[0]
    return 4 / 3 * (half - full)


def operating_code(folder):
    """The code whose f0 lies nearest the carrier, with the codes on both sides of it measured.

    f0 falls as the code rises. Each guess steps by the slope seen so far, inside the bracket.
    """
    measured = {}
    code, slope = 64, STEP_GUESS
    for _ in range(SEARCH_LIMIT):
        measured[code] = free_running(folder, f"search_{code}", code, SEARCH_STOP, [SEARCH_WINDOW])[0]
        print(f"# code {code}: f0 {measured[code] / 1e6:.3f} MHz", flush=True)
        above = max((c for c in measured if measured[c] >= TARGET), default=-1)
        below = min((c for c in measured if measured[c] < TARGET), default=128)
        if below - above == 1:
            if above < 0 or below > 127:
                raise measure.MeasureError(f"{TARGET / 1e6:.0f} MHz lies outside the bank")
            return min((above, below), key=lambda c: abs(measured[c] - TARGET)), measured
        if len(measured) >= 2:
            low, high = min(measured), max(measured)
            slope = max((measured[low] - measured[high]) / (high - low), 0.5e6)
        guess = int(round(code + (measured[code] - TARGET) / slope))
        code = min(max(guess, above + 1), below - 1)
        if code in measured:
            code = above + 1 if measured[code] < TARGET else below - 1
    raise measure.MeasureError(f"no codes on both sides of {TARGET / 1e6:.0f} MHz after {SEARCH_LIMIT} runs")


# REFERENCE

def reference_run(folder, name, lm, im, prescalers, stop=PRERUN_STOP, window=PRERUN_WINDOW, inj_gain=0):
    """The reference alone, injection foot and prescaler as before the key unless told."""
    parameters = {"lm": lm, "im": im, "inj_gain": inj_gain, "prescalers": prescalers}
    wave = simulate(folder, name, "reference.sp", parameters, stop,
                    {"saves": ["v(xin)", "v(xout)", "lmres#branch"],
                     "vectors": {"vr": "v(xin) - v(xout)", "im": "lmres#branch"}})
    f1 = corrected(wave["time"], wave["vr"], window)
    late = wave["time"] >= stop - 50e-9
    return f1, float(np.max(np.abs(wave["im"][late])))


def reference_amplitude(wave, start, stop):
    """Mean cycle amplitude of v(xin, xout) over the cycles that start inside (start, stop)."""
    crossings = measure.rising_crossings(wave["time"], wave["vr"])
    amplitude = measure.cycle_amplitudes(wave["time"], wave["vr"], crossings)
    starts = crossings[:-1]
    inside = amplitude[(starts > start) & (starts < stop)]
    if inside.size == 0:
        raise measure.MeasureError(f"reference has no cycles from {start * 1e9:.0f} to {stop * 1e9:.0f} ns")
    return float(np.mean(inside))


def tune_reference(folder, target):
    """Scale Lm by (f1 / target)^2 until the reference alone sits within the tolerance of target.

    Returns Lm, the motional current to start the next run from and the amplitude of the last run,
    the settled amplitude of the state before the key.
    """
    lm, current = lm_for(target), MOTIONAL_GUESS
    for attempt in range(PRERUN_LIMIT):
        # Only the first run starts from a guessed motional current, so only it needs the long settling.
        stop, window = (PRERUN_STOP, PRERUN_WINDOW) if attempt == 0 else (PRERUN_SHORT, PRERUN_SHORT_WINDOW)
        f1, current = reference_run(folder, f"reference_{attempt}", lm, current, 0, stop, window)
        print(f"# prerun {attempt}: lm {lm:.6e} f1 {f1 / 1e6:.4f} MHz target {target / 1e6:.4f} MHz", flush=True)
        if abs(f1 - target) < PRERUN_TOLERANCE:
            wave = measure.read_wrdata(folder / f"reference_{attempt}.txt")
            return lm, current, reference_amplitude(wave, stop - 50e-9, math.inf)
        lm *= (f1 / target) ** 2
    raise measure.MeasureError(f"reference not within {PRERUN_TOLERANCE / 1e6} MHz after {PRERUN_LIMIT} pre-runs")


# KEYED RUN

def keyed(folder, code, lm, current, edges, stop):
    parameters = transmitter(code, lm, current, edges, 1, 0, 0.0)
    outputs = {"saves": ["v(rfp)", "v(rfn)", "v(xin)", "v(xout)", "vdd#branch", "vpo#branch"],
               "vectors": {"vo": "v(rfp) - v(rfn)", "vr": "v(xin) - v(xout)",
                           "ivdd": "-vdd#branch", "ivpo": "-vpo#branch"}}
    return simulate(folder, "keyed", "transmitter.sp", parameters, stop, outputs)


def keyed_ip(folder, code, lm, current, edges, stop, vdd):
    """The keyed run of the whole IP, its controller started after a trim at the code.

    Returns the waveforms and the code that the controller drives onto the IP's code pins.
    """
    if not TRIMMED_BUILD.exists():
        raise measure.MeasureError(f"{TRIMMED_BUILD} is missing: run make cosim")
    # ngspice lowers the case of a path in sim_args, so the build is linked here.
    build = folder / "bigilt_ctrl_trimmed.vvp"
    build.unlink(missing_ok=True)
    build.symlink_to(TRIMMED_BUILD)
    model = (f'.model bigilt_ctrl_logic d_cosim simulation="ivlng" '
             f'sim_args=["./{build.name}" "+code={code}"] delay=10p')
    times = list(edges) + list(FAR[len(edges):])
    parameters = {"lm": lm, "im": current, "coil_scale": float(os.environ.get("SIGNOFF_LSCALE", "1")),
                  **{f"key_t{index + 1}": time for index, time in enumerate(times)}}
    pins = [f"c{bit}" for bit in range(7)] + ["ready", "error"]
    outputs = {"saves": ["v(rfp)", "v(rfn)", "v(xin)", "v(xout)", "vdd#branch", "vpo#branch",
                         *(f"v({pin})" for pin in pins)],
               "vectors": {"vo": "v(rfp) - v(rfn)", "vr": "v(xin) - v(xout)",
                           "ivdd": "-vdd#branch", "ivpo": "-vpo#branch", **{pin: f"v({pin})" for pin in pins}}}
    wave = simulate(folder, "keyed", "transmitter_ip.sp", parameters, stop, outputs, models=[model])
    log = (folder / "keyed.log").read_text(errors="replace")
    if f"trimmed start: code {code} " not in log or "mismatched XSPICE/co-simulator" in log:
        raise measure.MeasureError(f"the controller did not start trimmed at code {code}, see {folder / 'keyed.log'}")
    if "Reducing trtol" in log:
        raise measure.MeasureError("ngspice cut trtol for the XSPICE devices, so the step was not fixed")
    return wave, held_code(wave, stop, vdd)


def held_code(wave, stop, vdd):
    """The code on the IP's code pins over the last nanosecond, with ready high and error low."""
    late = wave["time"] >= stop - 1e-9
    levels = {pin: float(np.mean(wave[pin][late])) for pin in [f"c{bit}" for bit in range(7)] + ["ready", "error"]}
    if any(0.1 * vdd < level < 0.9 * vdd for level in levels.values()):
        raise measure.MeasureError(f"a code, ready or error pin sits between the rails: {levels}")
    if levels["ready"] < vdd / 2 or levels["error"] > vdd / 2:
        raise measure.MeasureError("ready is low or error high at the end of the keyed run")
    return sum(1 << bit for bit in range(7) if levels[f"c{bit}"] > vdd / 2)


def burst(wave, vdd, vpo, key, stop, final_window):
    """Lock time, final phase, load power and supply power of one burst, over its locked part."""
    time = wave["time"]
    lock, phase = measure.lock_time(time, wave["vo"], wave["vr"], key, stop, final_window=final_window)
    start = key + lock
    load = measure.mean_power(time, wave["vo"], 200.0, start, stop)
    drawn = vdd * measure.mean(time, wave["ivdd"], start, stop) + vpo * measure.mean(time, wave["ivpo"], start, stop)
    return lock, phase, load, drawn


def settled_code(folder):
    """Operating code and its settled f0.

    The search reads early, so its figures are shifted by the settling seen at its code, and the
    nearest code is taken again. Adjacent codes settle alike (0.03 MHz apart for codes 88 and 89
    at fast_hot), so a neighbour's settled f0 is its search figure plus that shift, which saves a
    second long run.
    """
    code, measured = operating_code(folder)
    readings = free_running(folder, f"free_{code}", code, *FREE_RUN)
    print("# code {}: f0 {} MHz over three windows".format(code, ", ".join(f"{value / 1e6:.3f}" for value in readings)),
          flush=True)
    settled = measure.geometric_limit(readings, SETTLED)
    shift = settled - measured[code]

    # The shift can exceed a step, so both neighbours are read, each in one more short run if needed.
    for neighbour in (code - 1, code + 1):
        if 0 <= neighbour <= 127 and neighbour not in measured:
            measured[neighbour] = free_running(folder, f"search_{neighbour}", neighbour, SEARCH_STOP, [SEARCH_WINDOW])[0]
            print(f"# code {neighbour}: f0 {measured[neighbour] / 1e6:.3f} MHz", flush=True)
    predicted = {c: measured[c] + shift for c in (code - 1, code + 1) if c in measured}
    predicted[code] = settled
    code = min(predicted, key=lambda c: abs(predicted[c] - TARGET))
    extra = remainder(folder, code, measured[code])
    f0 = predicted[code] + extra
    post.emit("code", code)
    injection_off(folder, code, measured[code])
    post.emit("f0_mhz", f0 / 1e6)
    post.emit("f0_remainder_mhz", extra / 1e6)
    post.emit("f0_shift_mhz", shift / 1e6)
    post.emit("f0_drift_mhz", (readings[-1] - readings[0]) / 1e6)
    return code, f0


def injection_off(folder, code, keyed_early):
    """f0 at the code with the injection foot off, beside the keyed state's, both from the search's window."""
    off = free_running(folder, f"search_off_{code}", code, SEARCH_STOP, [SEARCH_WINDOW], injection=0)[0]
    post.emit("f0_injection_off_early_mhz", off / 1e6)
    post.emit("injection_shift_early_mhz", (keyed_early - off) / 1e6)


def prepare(folder, offset, settled=True):
    """Operating code, f0 and the reference tuned to f0 plus the offset.

    Without settled, f0 is the search's early reading, which lay 1.7 to 3.3 MHz above the settled
    f0 in the tx runs, so the offset reached is larger by as much. The function bench takes that,
    because its bursts lock anywhere within the lock range and the long run costs about 4 CPU
    minutes.
    """
    if settled:
        code, f0 = settled_code(folder)
    else:
        code, measured = operating_code(folder)
        f0 = measured[code]
        post.emit("code", code)
        post.emit("f0_early_mhz", f0 / 1e6)
        injection_off(folder, code, f0)
    lm, current, amplitude = tune_reference(folder, f0 + offset)
    return code, f0, lm, current, amplitude


# BENCHES

def tx_bench(folder, vdd, vpo):
    if "SIGNOFF_OFFSET_MHZ" not in os.environ:
        raise measure.MeasureError("SIGNOFF_OFFSET_MHZ is not set")
    offset = float(os.environ["SIGNOFF_OFFSET_MHZ"]) * 1e6
    code, f0, lm, current, settled_amplitude = prepare(folder, offset)
    stop = PREROLL + TX_KEYED[0]
    wave = keyed(folder, code, lm, current, [PREROLL], stop)
    before = corrected(wave["time"], wave["vr"], (PREROLL - BEFORE_KEY, PREROLL))
    after = corrected(wave["time"], wave["vr"], (stop - FINAL_WINDOW, stop))
    post.emit("offset_mhz", (before - f0) / 1e6)
    post.emit("pull_mhz", (after - before) / 1e6)
    post.emit("final_window_ns", (stop - FINAL_WINDOW - PREROLL) * 1e9)
    # The injection gates load the Pierce once keyed, so its amplitude steps over the resonator's
    # 168 ns after the key. The row compares the key with the settled state before it.
    at_key = reference_amplitude(wave, PREROLL - 20e-9, PREROLL)
    final = reference_amplitude(wave, stop - FINAL_WINDOW, math.inf)
    post.emit("ref_amplitude_error_pct", abs(at_key / settled_amplitude - 1) * 100)
    post.emit("ref_step_pct", (final / at_key - 1) * 100)
    lock, phase, load, drawn = burst(wave, vdd, vpo, PREROLL, stop, FINAL_WINDOW)
    post.emit("lock_ns", lock * 1e9)
    post.emit("lock_phase_deg", phase)
    post.emit("pout_dbm", measure.dbm(load))
    post.emit("power_mw", drawn * 1e3)
    post.emit("efficiency_pct", load / drawn * 100)


def power_bench(folder, vdd, vpo):
    """tx at one power code, 6 MHz above f0 unless an offset is swept."""
    os.environ.setdefault("SIGNOFF_OFFSET_MHZ", "6")
    tx_bench(folder, vdd, vpo)


def function_bench(folder, vdd, vpo):
    """Two bursts keyed through the controller, which starts at the operating code as after a trim."""
    code, f0, lm, current, _ = prepare(folder, 3e6, settled=False)
    stop = BURSTS[-1][1]
    edges = [edge for start, end in BURSTS for edge in (start, end)]
    wave, held = keyed_ip(folder, code, lm, current, edges[:-1], stop, vdd)
    post.emit("held_code", held)
    if held != code:
        raise measure.MeasureError(f"the controller holds code {held}, not {code}")
    post.emit("offset_from_early_f0_mhz",
              (corrected(wave["time"], wave["vr"], (BURSTS[0][0] - BEFORE_KEY, BURSTS[0][0])) - f0) / 1e6)
    time = wave["time"]
    counted = 0
    for number, (start, end) in enumerate(BURSTS, 1):
        try:
            lock, phase, load, _ = burst(wave, vdd, vpo, start, end, BURST_FINAL_WINDOW)
        except measure.MeasureError as error:
            print(f"# burst {number}: not locked: {error}", flush=True)
            continue
        post.emit(f"burst{number}_lock_ns", lock * 1e9)
        post.emit(f"burst{number}_pout_dbm", measure.dbm(load))
        counted += lock <= 1e-6 and measure.dbm(load) >= -3
    # The gap is read from 20 ns after the key falls, once the tank has rung down.
    gap = measure.mean_power(time, wave["vo"], 200.0, BURSTS[0][1] + GAP_START, BURSTS[1][0])
    burst_power = measure.mean_power(time, wave["vo"], 200.0, BURSTS[0][1] - BURST_FINAL_WINDOW, BURSTS[0][1])
    isolation = 10 * math.log10(burst_power / gap) if gap > 0 else math.inf
    post.emit("gap_isolation_db", min(isolation, 200.0))
    if isolation < 30:
        counted = 0
    post.emit("bursts_locked", counted)


def divide_bench(folder, vdd, vpo):
    """Both prescalers in place in the calibration state: PO on, injection off, prescalers on."""
    if "SIGNOFF_CODE" not in os.environ:
        raise measure.MeasureError("SIGNOFF_CODE is not set")
    code = int(float(os.environ["SIGNOFF_CODE"]))

    # Both ratios are read over the same window, so the reference needs no settled start.
    parameters = transmitter(code, lm_for(TARGET), MOTIONAL_GUESS, [0.5e-9], 0, 1, KICK)
    outputs = {"saves": ["v(rfp)", "v(rfn)", "v(xin)", "v(xout)", "v(po_div)", "v(ref_div)"],
               "vectors": {"vo": "v(rfp) - v(rfn)", "vr": "v(xin) - v(xout)",
                           "po": f"v(po_div) - {vdd / 2}", "ref": f"v(ref_div) - {vdd / 2}"}}
    wave = simulate(folder, "divide", "transmitter.sp", parameters, DIVIDE_STOP, outputs)
    # Each divided period holds a whole number of input cycles. Its fraction is the change of the
    # prescaler's delay as the PO's swing still creeps up (31.77 cycles in the first period at pwr 0,
    # slow_cold, code 127, then 31.99, 31.995, 31.998), so the row takes the whole counts.
    for name, fast, slow in (("po", "vo", "po"), ("ref", "vr", "ref")):
        counts = measure.cycles_per_period(wave["time"], wave[fast], wave[slow], *DIVIDE_WINDOW)
        post.emit(f"{name}_ratio", float(np.mean(np.round(counts))))
        post.emit(f"{name}_cycles_min", float(np.min(counts)))
        post.emit(f"{name}_cycles_max", float(np.max(counts)))
    post.emit("f_mhz", corrected(wave["time"], wave["vo"], DIVIDE_WINDOW) / 1e6)


# Each device as (class, drain, gate, source) nodes of the whole transmitter.
PO = "xdut.xcore.xpo"
INJ = "xdut.xcore.xinj"
BANK = "xdut.xcore.xbank"
DEVICES = [
    *[("po_pair", drain, f"{PO}.{gate}", f"{PO}.{source}")
      for source in ("sm", "s1", "s2", "s4") for drain, gate in (("rfp", "gp"), ("rfn", "gn"))],
    *[("foot_switch", f"{PO}.{source}", f"xdut.{gate}", "0")
      for source, gate in (("sm", "foot_m"), ("s1", "foot1"), ("s2", "foot2"), ("s4", "foot4"))],
    ("foot_switch", f"{INJ}.si", "xdut.foot_inj", "0"),
    ("injection_pair", "rfp", f"{INJ}.gp", f"{INJ}.si"),
    ("injection_pair", "rfn", f"{INJ}.gn", f"{INJ}.si"),
    # Every slice sees the same tank swing and bias, and ngspice cannot name the bused ones.
    ("bank_switch", f"{BANK}.xs0.a", f"{BANK}.ctl0", f"{BANK}.xs0.b"),
    *[("prescaler_input", f"xdut.{prescaler}.x1.s1", f"xdut.{prescaler}.g0", "0") for prescaler in ("xps_po", "xps_ref")],
    *[("prescaler_input", f"xdut.{prescaler}.x1.o0", enable, f"xdut.{prescaler}.x1.s1")
      for prescaler, enable in (("xps_po", "po_ps_on"), ("xps_ref", "ref_ps_on"))],
    *[("prescaler_stage", f"xdut.{prescaler}.x1.{source}", f"xdut.{prescaler}.{gate}", "0")
      for prescaler in ("xps_po", "xps_ref") for source, gate in (("s3", "g1"), ("s4", "g2"))],
    *[("prescaler_clamp", tap, "vdd_ip", "vdd_ip") for tap in ("xdut.po_tap", "xdut.ref_tap")],
]
RATINGS_KEY = (60e-9, 160e-9)
RATINGS_STOP = 200e-9


def node(name):
    return "0" if name == "0" else f"v({name})"


def ratings_bench(folder, vdd, vpo):
    """Largest V_GS, V_GD and V_DS of each device class over transmit, both keying edges and calibration."""
    if "SIGNOFF_CODE" not in os.environ:
        raise measure.MeasureError("SIGNOFF_CODE is not set")
    code = int(float(os.environ["SIGNOFF_CODE"]))
    f0 = measure.geometric_limit(free_running(folder, "free", code, *FREE_RUN), SETTLED)
    lm, current, _ = tune_reference(folder, f0)
    nodes = sorted({name for device in DEVICES for name in device[1:] if name != "0"})
    outputs = {"saves": [node(name) for name in nodes],
               "vectors": {f"n{index}": node(name) for index, name in enumerate(nodes)}}
    runs = {"ratings": (transmitter(code, lm, current, list(RATINGS_KEY), 1, 0, 0.0), RATINGS_STOP),
            "ratings_calibration": (transmitter(code, lm, current, [0.5e-9], 0, 1, KICK), DIVIDE_STOP)}
    worst = {}
    for name, (parameters, stop) in runs.items():
        wave = simulate(folder, name, "transmitter.sp", parameters, stop, outputs)
        voltage = {net: wave[f"n{index}"] for index, net in enumerate(nodes)}
        voltage["0"] = np.zeros_like(wave["time"])
        for kind, drain, gate, source in DEVICES:
            figures = {"vgs": voltage[gate] - voltage[source], "vgd": voltage[gate] - voltage[drain],
                       "vds": voltage[drain] - voltage[source]}
            for figure, value in figures.items():
                key = f"{kind}_{figure}_v"
                worst[key] = max(worst.get(key, 0.0), float(np.max(np.abs(value))))
    post.emit("code", code)
    for key in sorted(worst):
        post.emit(key, worst[key])


def reference_method(folder, vdd, vpo):
    """The reference alone at the benches' step and at 2 ps, both corrected, from one start."""
    lm = lm_for(TARGET)
    _, current = reference_run(folder, "reference", lm, MOTIONAL_GUESS, 0)
    found = {}
    for name, step in (("step_20ps", STEP), ("step_2ps", 2e-12)):
        wave = simulate(folder, name, "reference.sp", {"lm": lm, "im": current, "inj_gain": 0, "prescalers": 0},
                        PRERUN_STOP, {"saves": ["v(xin)", "v(xout)"], "vectors": {"vr": "v(xin) - v(xout)"}}, step)
        found[name] = corrected(wave["time"], wave["vr"], PRERUN_WINDOW, step)
        post.emit(f"f1_{name}_mhz", found[name] / 1e6)
    post.emit("difference_mhz", (found["step_20ps"] - found["step_2ps"]) / 1e6)


def free_method(folder, vdd, vpo):
    """f0 at the operating code as the keyed benches read it, and the same run at 2 ps."""
    code, measured = operating_code(folder)
    found = {}
    for name, step in (("step_14ps", FREE_STEP), ("step_2ps", 2e-12)):
        found[name] = free_running(folder, name, code, METHOD_STOP, [METHOD_WINDOW], step)[0]
        post.emit(f"f0_{name}_mhz", found[name] / 1e6)
    extra = remainder(folder, code, measured[code])
    post.emit("code", code)
    post.emit("remainder_mhz", extra / 1e6)
    post.emit("difference_without_remainder_mhz", (found["step_14ps"] - found["step_2ps"]) / 1e6)
    post.emit("difference_mhz", (found["step_14ps"] + extra - found["step_2ps"]) / 1e6)


def series_resonance(folder, vdd, vpo):
    """Lm left at series resonance for f0 + 6 MHz, with no correction: the offset reached."""
    code, f0 = settled_code(folder)
    target = f0 + 6e6
    f1, _ = reference_run(folder, "reference_series", 1 / ((2 * math.pi * target) ** 2 * CM), MOTIONAL_GUESS, 0)
    post.emit("f0_mhz", f0 / 1e6)
    post.emit("offset_mhz", (f1 - f0) / 1e6)


BENCHES = {"tx": tx_bench, "power": power_bench, "function": function_bench, "divide": divide_bench, "ratings": ratings_bench,
           "reference_method": reference_method, "free_method": free_method, "series": series_resonance}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--pwr", type=int, choices=range(8))
    parser.add_argument("--keyed-ns", type=float, help="tx's run after the key, 260 ns unless told")
    parser.add_argument("--long-free-run", action="store_true", help="f0 from 30 to 120 ns of a free run")
    arguments = parser.parse_args()
    bench = arguments.bench
    if arguments.pwr is not None:
        POWER_CODE[0] = arguments.pwr
    elif "SIGNOFF_POWER_CODE" in os.environ:
        POWER_CODE[0] = int(float(os.environ["SIGNOFF_POWER_CODE"]))
    if arguments.keyed_ns is not None:
        TX_KEYED[0] = arguments.keyed_ns * 1e-9
    if arguments.long_free_run:
        FREE_RUN[:] = [LONG_FREE_STOP, LONG_FREE_WINDOWS]
    folder = post.run_dir()
    vdd, vpo = post.corner_value("VDD"), post.corner_value("VPO")
    try:
        post.emit("pwr", POWER_CODE[0])
        BENCHES[bench](folder, vdd, vpo)
    finally:
        used = resource.getrusage(resource.RUSAGE_CHILDREN)
        post.emit("cpu_s", used.ru_utime + used.ru_stime)


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, KeyError) as error:
        post.fail(str(error))
