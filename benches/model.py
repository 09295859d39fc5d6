"""Model bench: the PO's lock after the keying edge from block figures on transistors, against the
whole transmitter's own keyed run at the same corner, code and offset.

Block figures: the tank's capacitance, resistance and loaded Q from two .ac runs of the core; the
growth rate and small-signal frequency of a starting PO, its free-running swing and the settling of
f0 from a free-running run in the transmit state; and the injection current and its phase from the
reference with the injection pair on. The model is Adler's equation with the PO's envelope (bigilt/adler.py).
"""

import math
import os
import resource

import numpy as np

from benches import settling, transmit
from bigilt import adler, measure, post

CODE = 64
BITS = 7

# Tank
AC_START, AC_STOP, AC_POINTS = 1.5e9, 2.4e9, 1801

# Free-running run in the transmit state. The resonator is tuned far from f0, because an injection
# pair that conducts would otherwise ring it up near f0 and pull the PO.
DETUNED = 1.7e9
KICK = 2e-9  # the transmitter's kick, which starts the PO
FREE_STOP = 57e-9
FREE_WINDOWS = ((12e-9, 27e-9), (27e-9, 42e-9), (42e-9, 57e-9))
SWING_WINDOW = 10e-9
GROWING = (0.05, 0.5)

# Injection current, reference alone with the injection foot on
INJECTION_STOP = 100e-9
INJECTION_WINDOW = (60e-9, 100e-9)

# Keyed run
PREROLL = transmit.PREROLL
KEYED = 90e-9
FINAL_WINDOW = 25e-9
START_SHARE = 1e-4
LOCK_FLOOR = 1e-9  # two reference cycles: a per-cycle phase is quantised to 0.53 ns
DRIFT_FLOOR = 10.0  # degrees


# BLOCK FIGURES

def tank_deck(vdd):
    options = [line for line in settling.bank_lines() if line.startswith(".option")]
    text = settling.head(f"tank at code {CODE}, transmit state")
    text.append(f'.include "{settling.FIXTURE.resolve()}"')
    text += [f"vc{bit} c{bit}s 0 {vdd * ((CODE >> bit) & 1):.6g}" for bit in range(BITS)]
    text += ["iac rfn rfp dc 0 ac 1", *options, ".control", "set num_threads=1", "set wr_singlescale",
             "set wr_vecnames", f"alter vfi dc = {vdd:.6g}"]
    for name, feet in (("off", 0), ("on", vdd)):
        text += [f"alter vfoot dc = {feet:.6g}", f"ac lin {AC_POINTS} {AC_START:.6g} {AC_STOP:.6g}",
                 "let zr = real(v(rfp) - v(rfn))", "let zi = imag(v(rfp) - v(rfn))",
                 f"wrdata tank_{name}.txt zr zi"]
    return text + [".endc", ".end"]


def resonance(frequency, susceptance):
    """Frequency where the susceptance rises through zero, and its slope there."""
    rising = np.nonzero((susceptance[:-1] < 0) & (susceptance[1:] >= 0))[0]
    if rising.size != 1:
        raise measure.MeasureError(f"{rising.size} resonances of the tank in the sweep, one expected")
    index = rising[0]
    share = -susceptance[index] / (susceptance[index + 1] - susceptance[index])
    found = frequency[index] + share * (frequency[index + 1] - frequency[index])
    slope = (susceptance[index + 1] - susceptance[index]) / (frequency[index + 1] - frequency[index])
    return found, slope


def tank(folder, vdd):
    """Tank resistance with the PO off, and its capacitance and net conductance with the PO on."""
    post.run_deck(folder, "tank", tank_deck(vdd))
    figures = {}
    for name in ("off", "on"):
        wave = measure.read_wrdata(folder / f"tank_{name}.txt")
        frequency = wave[[key for key in wave if key not in ("zr", "zi")][0]]
        admittance = 1 / (wave["zr"] + 1j * wave["zi"])
        found, slope = resonance(frequency, admittance.imag)
        conductance = float(np.interp(found, frequency, admittance.real))
        # dB/dw = 2C at a parallel resonance
        figures[name] = {"frequency": found, "conductance": conductance, "capacitance": slope / (4 * math.pi)}
    resistance = 1 / figures["off"]["conductance"]
    capacitance = figures["on"]["capacitance"]
    net = figures["on"]["conductance"]
    if resistance <= 0 or net >= 0:
        raise measure.MeasureError(f"tank resistance {resistance:.4g} ohm, net conductance with the PO on {net:.4g} S")
    return {"resistance": resistance, "capacitance": capacitance, "growth": -net / (2 * capacitance),
            "frequency": figures["on"]["frequency"]}


def free_run(folder):
    """f0 over the four windows, the swing at the end, and the frequency and growth rate while it grows.

    A PO that grows from a small swing runs at its small-signal frequency, which lies tens of MHz
    below the large-signal f0. The growing cycles are those between 5% and 50% of the final swing.
    """
    parameters = transmit.transmitter(CODE, transmit.lm_for(DETUNED), 0.0, [0.5e-9], 1, 0, 200e-6)
    wave = transmit.simulate(folder, "free", "transmitter.sp", parameters, FREE_STOP,
                             {"saves": ["v(rfp)", "v(rfn)"], "vectors": {"vo": "v(rfp) - v(rfn)"}})
    readings = [transmit.corrected(wave["time"], wave["vo"], window) for window in FREE_WINDOWS]
    crossings = measure.rising_crossings(wave["time"], wave["vo"])
    amplitude = measure.cycle_amplitudes(wave["time"], wave["vo"], crossings)
    late = crossings[:-1] >= FREE_STOP - SWING_WINDOW
    if not np.any(late):
        raise measure.MeasureError("free-running run has no cycles at its end")
    swing = float(np.mean(amplitude[late]))
    growing = np.nonzero((amplitude >= GROWING[0] * swing) & (amplitude <= GROWING[1] * swing))[0]
    if growing.size < 2 or np.any(np.diff(growing) != 1):
        raise measure.MeasureError(f"{growing.size} growing cycles, at least two in a row needed")
    start_frequency = measure.trapezoidal_corrected(
        growing.size / (crossings[growing[-1] + 1] - crossings[growing[0]]), transmit.STEP)
    middles = (crossings[growing] + crossings[growing + 1]) / 2
    growth = float(np.polyfit(middles, np.log(amplitude[growing]), 1)[0])
    print("# free running, transmit state: f0 " + ", ".join(f"{value / 1e6:.3f}" for value in readings)
          + " MHz over " + ", ".join(f"{a * 1e9:.0f}-{b * 1e9:.0f}" for a, b in FREE_WINDOWS) + " ns", flush=True)
    return readings, swing, start_frequency, growth


def drift_of(readings, start_frequency):
    """f0 above its settled value against time from the PO's start and the share of its swing.

    The large-signal f0 settles geometrically past the last window. While the PO grows, f0 moves
    from the small-signal frequency to the large-signal one with the square of the swing.
    """
    settled = measure.geometric_limit(readings[-3:], transmit.SETTLED)
    centres = np.array([(a + b) / 2 - KICK for a, b in FREE_WINDOWS])
    above = np.array(readings) - settled
    ratio = (readings[-1] - readings[-2]) / (readings[-2] - readings[-3]) if readings[-2] != readings[-3] else 0.0
    width = centres[-1] - centres[-2]

    def large(time):
        if time <= centres[-1]:
            return float(np.interp(time, centres, above))
        return float(above[-1] * ratio ** ((time - centres[-1]) / width))

    def drift(time, share):
        grown = min(share, 1.0) ** 2
        return (1 - grown) * (start_frequency - settled) + grown * large(time)
    return settled, drift


def phasor(time, value, frequency, window):
    """Complex amplitude of value at frequency over a whole number of periods ending at the window's end."""
    start, stop = window
    periods = math.floor((stop - start) * frequency)
    if periods < 1:
        raise measure.MeasureError("window shorter than one period")
    start = stop - periods / frequency
    grid = np.linspace(start, stop, periods * 64 + 1)
    samples = np.interp(grid, time, value)
    return 2 * np.trapezoid(samples * np.exp(-2j * math.pi * frequency * grid), grid) / (stop - start)


def injection_run(folder, name, lm, current, drive=None):
    """Reference with the injection foot on, its drains on vpo or swung as the tank swings them.

    drive is the differential swing, its frequency and its phase in radians. Returns f1 and the
    phasors of v(xin, xout) and of the injection pair's current into the tank.
    """
    fixture = transmit.BENCHES_DIR / "reference.sp"
    if drive is not None:
        swing, frequency, phase = drive
        text = fixture.read_text()
        # v(injp) = vpo + swing / 2 cos(w t + phase), injn opposite
        for node, shift in (("injp", 270.0), ("injn", 90.0)):
            line = f"vinj{node[-1]} vpo {node} 0"
            if line not in text:
                raise measure.MeasureError(f"{fixture} has no line '{line}'")
            text = text.replace(line, f"vinj{node[-1]} vpo {node} sin(0 {swing / 2:.6g} {frequency:.9g} 0 0 "
                                      f"{math.degrees(phase) + shift:.6g})")
        fixture = folder / f"{name}_fixture.sp"
        fixture.write_text(text)
    parameters = {"lm": lm, "im": current, "inj_gain": 1, "prescalers": 0}
    wave = transmit.simulate(folder, name, str(fixture), parameters, INJECTION_STOP,
                             {"saves": ["v(xin)", "v(xout)", "vinjp#branch", "vinjn#branch"],
                              "vectors": {"vr": "v(xin) - v(xout)", "iinj": "(vinjn#branch - vinjp#branch) / 2"}})
    f1 = drive[1] if drive is not None else measure.frequency(wave["time"], wave["vr"], *INJECTION_WINDOW)
    return (f1, phasor(wave["time"], wave["vr"], f1, INJECTION_WINDOW),
            phasor(wave["time"], wave["iinj"], f1, INJECTION_WINDOW))


def injection(folder, lm, current, swing, held, lag):
    """Injection current into the tank, amplitude and phase against v(xin, xout).

    The drains swing as in the locked tank, lag radians behind the injection, because a conducting
    device enters triode at each trough. What the drain swing alone draws, with the reference at
    rest, is taken out. held is injection_run's result with the drains on vpo.
    """
    f1, reference, held_current = held
    drive = (swing, f1, float(np.angle(held_current)) - lag)
    name = f"{round(math.degrees(lag))}".replace("-", "m")
    _, _, swung = injection_run(folder, f"injection_swung_{name}", lm, current, drive)
    _, _, drains = injection_run(folder, f"injection_drains_{name}", lm, 0.0, drive)
    current = swung - drains
    return abs(current), math.degrees(np.angle(current / reference))


# TRANSISTORS' OWN LOCK

def keyed_run(folder, lm, current):
    parameters = transmit.transmitter(CODE, lm, current, [PREROLL], 1, 0, 0.0)
    return transmit.simulate(folder, "keyed", "transmitter.sp", parameters, PREROLL + KEYED,
                             {"saves": ["v(rfp)", "v(rfn)", "v(xin)", "v(xout)"],
                              "vectors": {"vo": "v(rfp) - v(rfn)", "vr": "v(xin) - v(xout)"}})


def started_phase(time, output, reference, stop):
    """Phase behind the reference at each output cycle whose swing has reached half its final value."""
    out_times, phase = measure.phase_against(time, output, reference, PREROLL, stop)
    crossings = measure.rising_crossings(time, output)
    crossings = crossings[(crossings >= PREROLL) & (crossings <= stop)]
    amplitude = measure.cycle_amplitudes(time, output, crossings)
    final = np.median(amplitude[crossings[:-1] >= stop - FINAL_WINDOW])
    started = crossings[:-1][amplitude >= final / 2]
    if started.size == 0:
        raise measure.MeasureError("output never reached half its final swing")
    keep = out_times >= started[0]
    return out_times[keep] - PREROLL, phase[keep]


def circular_mean(degrees):
    angle = np.radians(degrees)
    return math.degrees(math.atan2(np.mean(np.sin(angle)), np.mean(np.cos(angle))))


def lock_of(times, phase, stop):
    """Final phase over the final window and the time after which the phase stays within 10 degrees."""
    final = (circular_mean(phase[times >= stop - FINAL_WINDOW]) + 180.0) % 360.0 - 180.0
    wrapped = (phase - final + 180.0) % 360.0 - 180.0 + final
    return measure.settle_time(times, wrapped, final, 10.0), final, wrapped


# BENCH

def main():
    folder = post.run_dir()
    vdd = post.corner_value("VDD")
    if "SIGNOFF_OFFSET_MHZ" not in os.environ:
        raise measure.MeasureError("SIGNOFF_OFFSET_MHZ is not set")
    offset = float(os.environ["SIGNOFF_OFFSET_MHZ"]) * 1e6

    # Block figures
    tank_figures = tank(folder, vdd)
    readings, swing, start_frequency, growth = free_run(folder)
    f0, drift = drift_of(readings, start_frequency)
    lm, current, _ = transmit.tune_reference(folder, f0 + offset)
    oscillator = swing / tank_figures["resistance"]
    loaded_q = 2 * math.pi * f0 * tank_figures["capacitance"] * tank_figures["resistance"]

    # The drains swing at the locked phase, which the injection current itself sets: once with the
    # swing in phase with the injection, then at the phase that gives.
    held = injection_run(folder, "injection_held", lm, current)
    lag = 0.0
    for _ in range(2):
        injected, angle = injection(folder, lm, current, swing, held, lag)
        f_lock = adler.lock_range(f0, loaded_q, injected / oscillator)
        lag = adler.locked_phase(offset, f_lock)
        if lag is None:
            raise measure.MeasureError(f"offset {offset / 1e6} MHz outside the model's lock range {f_lock / 1e6:.2f} MHz")
    post.emit("injection_held_ma", abs(held[2]) * 1e3)
    for name, value in (("tank_resistance_ohm", tank_figures["resistance"]),
                        ("tank_capacitance_pf", tank_figures["capacitance"] * 1e12),
                        ("loaded_q", loaded_q), ("growth_ac_per_ns", tank_figures["growth"] * 1e-9),
                        ("growth_per_ns", growth * 1e-9), ("swing_v", swing), ("f0_mhz", f0 / 1e6),
                        ("f0_start_mhz", start_frequency / 1e6), ("f0_drift_at_start_mhz", drift(0.0, 1.0) / 1e6),
                        ("injection_ratio", injected / oscillator), ("injection_phase_deg", angle),
                        ("lock_range_mhz", f_lock / 1e6)):
        post.emit(name, value)

    # The transistors' lock
    wave = keyed_run(folder, lm, current)
    before = transmit.corrected(wave["time"], wave["vr"], (PREROLL - transmit.BEFORE_KEY, PREROLL))
    post.emit("offset_mhz", (before - f0) / 1e6)
    times, phase = started_phase(wave["time"], wave["vo"], wave["vr"], PREROLL + KEYED)
    # Behind the injection current rather than the reference voltage
    phase = phase + angle
    lock, final, wrapped = lock_of(times, phase, KEYED)

    # The model's, on the same cycles
    model_time, share, model_phase = adler.envelope_trajectory(before - f0, f_lock, growth, START_SHARE, KEYED,
                                                               drift)
    model_phase = np.degrees(model_phase)
    started = model_time >= model_time[np.argmax(share >= share[-1] / 2)]
    model_lock, model_final, model_wrapped = lock_of(model_time[started], model_phase[started], KEYED)
    on_cycles = np.interp(times, model_time, model_phase)

    post.emit("lock_ns", lock * 1e9)
    post.emit("model_lock_ns", model_lock * 1e9)
    post.emit("final_phase_deg", final)
    post.emit("model_final_phase_deg", model_final)
    post.emit("start_phase_deg", wrapped[0])
    post.emit("model_start_phase_deg", on_cycles[0])
    print("# time after key (ns)  transistors (deg)  model (deg)", flush=True)
    for time, mine, theirs in list(zip(times, wrapped, on_cycles))[::8]:
        print(f"# {time * 1e9:7.2f}  {mine:8.2f}  {theirs:8.2f}", flush=True)

    # Agreement: lock time, the locked phase as a lock range, and the drift from start to final
    errors = {
        "lock_time": abs(model_lock - lock) / max(lock, LOCK_FLOOR),
        "lock_range": abs(math.sin(math.radians(model_final)) / math.sin(math.radians(final)) - 1),
        "drift": abs((model_final - on_cycles[0]) - (final - wrapped[0])) / max(abs(final - wrapped[0]), DRIFT_FLOOR),
    }
    for name, value in errors.items():
        post.emit(f"{name}_error_pct", value * 100)
    post.emit("lock_error_pct", max(errors.values()) * 100)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    post.emit("cpu_s", used.ru_utime + used.ru_stime)


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, adler.AdlerError) as error:
        post.fail(str(error))
