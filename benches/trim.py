"""Trim bench: the tuning table and the calibration-to-transmit shifts on transistors, then the
calibration model over coil inductance and window phase.

The table is the bank bench's run at its 18 codes with the capacitor model filling in the rest.
Its codes are read 2 ns after their own operating point, while calibration counts a PO that has
run for microseconds, so the whole table is moved by the settling seen at the code nearest f1.

The table is taken at pwr 7. Another pwr moves every code by a few MHz alike, which the coil sweep
covers, so only the shift between the two states is measured at each end of pwr.
"""

import resource

import numpy as np

from benches import settling, transmit
from benches.bank_post import code_frequency, remainder
from bigilt import bank_model, calibration, measure, post

TARGET = 1.9e9

# Both states run in the whole of bigilt_analog, with the Pierce's own loading on xin and xout and
# the resonator detuned and at rest. A fixture that holds xin and xout on 1 kohm made the injection
# foot's shift six times the IP's.
STATES = {"calibration": {"injection": 0, "prescalers": 1}, "transmit": {"injection": 1, "prescalers": 0}}
# Calibration and transmit run at the user's pwr, and the shift between them changes with it. At
# pwr 0 the PO settles over about 50 ns, so its runs read 30 to 120 ns.
POWER_CODES = (7, 0)

# Reference runs: the first from a guessed motional current, the second from where it ended. The
# frequency follows a change of load at once, while the amplitude settles over 168 ns.
REFERENCE_STOP = 300e-9
REFERENCE_WINDOW = (150e-9, 300e-9)
REFERENCE_SHORT = 150e-9
REFERENCE_SHORT_WINDOW = (50e-9, 150e-9)

# Calibration model sweep
COIL_SCALES = np.round(np.linspace(0.95, 1.05, 201), 6)
CONSTANT_PHASES = np.arange(16) / 16
RANDOM_SEQUENCES = 32
SEED = 7
OFFSETS = range(-1, 6)
START_LIMIT = 10e-6  # the reference's start-up limit, enable to 90% amplitude


# PO IN BOTH STATES

def state_frequency(folder, state, power, code, extra):
    readings = [value + extra for value in transmit.free_running(folder, f"state_{state}_pwr{power}", code,
                                                                 *transmit.FREE_RUN, **STATES[state])]
    print(f"# {state} state: pwr {power}, code {code}, f0 " + ", ".join(f"{value / 1e6:.3f}" for value in readings)
          + " MHz over " + ", ".join(f"{start * 1e9:.0f}-{stop * 1e9:.0f}" for start, stop in transmit.FREE_RUN[1])
          + " ns", flush=True)
    return measure.geometric_limit(readings, transmit.SETTLED)


# REFERENCE IN BOTH STATES

def reference_states(folder):
    """The reference near 1.9 GHz in the calibration state, then the same resonator in the transmit state.

    f1 need not sit on 1.9 GHz, because the coil sweep moves the table across it by far more.
    """
    lm = transmit.lm_for(TARGET)
    f1, current = transmit.reference_run(folder, "reference_cal", lm, transmit.MOTIONAL_GUESS, 1,
                                         REFERENCE_STOP, REFERENCE_WINDOW)
    transmit_f1, _ = transmit.reference_run(folder, "reference_tx", lm, current, 0,
                                            REFERENCE_SHORT, REFERENCE_SHORT_WINDOW, inj_gain=1)
    print(f"# reference: f1 {f1 / 1e6:.4f} MHz in the calibration state, {transmit_f1 / 1e6:.4f} MHz in the "
          "transmit state", flush=True)
    return f1, transmit_f1


# CALIBRATION MODEL

def phase_sequences():
    generator = np.random.default_rng(SEED)
    for phase in CONSTANT_PHASES:
        yield f"constant {phase:.4f}", [phase] * (calibration.BITS + 1)
    for number in range(RANDOM_SEQUENCES):
        yield f"random {number}", list(generator.random(calibration.BITS + 1))


def sweep(table, f1, shift, offset=calibration.OFFSET):
    """Worst trim error at each coil scale over the window phases, the longest search, and the
    smallest and largest count of any trial that a search visited.

    The coil sets the whole tank's 1/f^2, so a coil scale s moves every code by 1/sqrt(s). shift is
    f0's calibration-to-transmit shift less f1's.
    """
    worst, longest, counts = {}, 0, []
    for scale in COIL_SCALES:
        scaled = table / np.sqrt(scale)
        for label, phases in phase_sequences():
            found = calibration.search(scaled, f1, calibration.WINDOW, phases, offset)
            if found.error:
                raise calibration.CalibrationError(
                    f"count {found.trials[-1][1]} of code {found.trials[-1][0]} outside the controller's band "
                    f"at coil scale {scale}, window phases {label}")
            error = scaled[found.code] - f1 + shift
            if scale not in worst or abs(error) > abs(worst[scale][0]):
                worst[scale] = (error, label, found.code)
            longest = max(longest, found.windows)
            counts += [count for _, count, _ in found.trials]
    return worst, longest, (min(counts), max(counts))


def main():
    folder = post.run_dir()
    step = settling.csparam("step_c")
    # The bank's half-step remainder corrects the state runs too, so both run at one step.
    if step != transmit.FREE_STEP:
        raise measure.MeasureError(f"bank step {step * 1e12:.0f} ps, free runs {transmit.FREE_STEP * 1e12:.0f} ps")

    # Tuning table
    (folder / "bank").mkdir(exist_ok=True)
    # The bank bench's own codes and its half-step check
    post.run_deck(folder / "bank", "bank", settling.bank_deck(None, None, step, check=1))
    codes = np.array(bank_model.MEASURED)
    measured = np.array([code_frequency(folder / "bank" / f"code{code}.txt") for code in codes])
    measured = measured + remainder(folder / "bank", codes)
    table = bank_model.fit(codes, measured).table()

    # Both states at the code nearest 1.9 GHz, at the highest and the lowest pwr
    code = int(np.argmin(np.abs(table - TARGET)))
    extra = float(remainder(folder / "bank", [code])[0])
    f0_shifts = {}
    for power in POWER_CODES:
        transmit.POWER_CODE[0] = power
        transmit.FREE_RUN[:] = ([transmit.FREE_STOP, transmit.FREE_WINDOWS] if power else
                                [transmit.LONG_FREE_STOP, transmit.LONG_FREE_WINDOWS])
        f0_cal = state_frequency(folder, "calibration", power, code, extra)
        f0_shifts[power] = state_frequency(folder, "transmit", power, code, extra) - f0_cal
        if power == POWER_CODES[0]:
            settling_shift = f0_cal - table[code]
            post.emit("f0_cal_settled_mhz", f0_cal / 1e6)
        post.emit(f"f0_shift_pwr{power}_mhz", f0_shifts[power] / 1e6)
    table = table + settling_shift
    f1_cal, f1_tx = reference_states(folder)
    f1_shift = f1_tx - f1_cal

    post.emit("code_near_target", code)
    post.emit("table_settling_shift_mhz", settling_shift / 1e6)
    post.emit("f1_cal_mhz", f1_cal / 1e6)
    post.emit("f1_shift_mhz", f1_shift / 1e6)

    # Calibration model over coil inductance and window phase, at each pwr's shift
    sweeps = {power: sweep(table, f1_cal, f0_shifts[power] - f1_shift) for power in POWER_CODES}
    largest = {power: max(sweeps[power][0].items(), key=lambda item: abs(item[1][0])) for power in POWER_CODES}
    power = max(POWER_CODES, key=lambda key: abs(largest[key][1][0]))
    worst, windows, visited = sweeps[power]
    print(f"# coil scale  worst f0 - f1 in transmit (MHz)  code  window phases, at pwr {power}", flush=True)
    for scale in COIL_SCALES[::10]:
        error, label, found = worst[scale]
        print(f"# {scale:.3f}  {error / 1e6:+7.3f}  {found:3d}  {label}", flush=True)
    for each in POWER_CODES:
        scale, (error, label, found) = largest[each]
        print(f"# worst at pwr {each}: coil scale {scale:.4f}, window phases {label}, code {found}, f0 - f1 "
              f"{error / 1e6:+.3f} MHz in transmit", flush=True)
    post.emit("error_pwr", power)
    post.emit("error_mhz", abs(largest[power][1][0]) / 1e6)

    # The controller's offset against the shifts of this corner
    print("# OFFSET (half-counts)  worst |f0 - f1| in transmit over both pwr (MHz)", flush=True)
    for offset in OFFSETS:
        scans = [sweep(table, f1_cal, f0_shifts[each] - f1_shift, offset)[0] for each in POWER_CODES]
        print(f"# {offset:+d}  {max(abs(value[0]) for scan in scans for value in scan.values()) / 1e6:.3f}",
              flush=True)

    # Every code's count over every coil, against the controller's band
    ratios = np.outer(1 / np.sqrt(COIL_SCALES), table) / f1_cal
    post.emit("count_ratio_min", float(ratios.min()))
    post.emit("count_ratio_max", float(ratios.max()))
    post.emit("trial_count_ratio_min", visited[0] / calibration.target(calibration.WINDOW))
    post.emit("trial_count_ratio_max", visited[1] / calibration.target(calibration.WINDOW))
    post.emit("windows_max", windows)
    cycle = calibration.DIVIDE / f1_cal
    post.emit("time_us", (START_LIMIT + calibration.cycles_to_ready(windows) * cycle) * 1e6)
    # The longest search of all, code 0 counted in an eighth window, for comparison
    post.emit("time_eight_windows_us", (START_LIMIT + calibration.cycles_to_ready(8) * cycle) * 1e6)
    np.savetxt(folder / "table.txt", table / 1e6, fmt="%.4f",
               header="MHz, code 0 to 127, calibration state, settled, capacitor model")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    post.emit("cpu_s", used.ru_utime + used.ru_stime)


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, bank_model.FitError, calibration.CalibrationError) as error:
        post.fail(str(error))
