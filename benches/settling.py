"""Records of the bank bench's frequency method: its codes against a long dwell (design review R5),
and its step against a 2 ps run (design review L1)."""

import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

from benches.bank_post import code_frequency, remainder
from bigilt import bank_model, fixed_step, measure, post

BANK = Path("benches/bank.sp")
FIXTURE = Path("benches/core_fixture.sp")

# R5: every carry and the codes around the middle carry, in runs of adjacent codes
GROUPS = [(1, 4), (7, 8), (15, 16), (31, 32), (56, 72)]
DWELL = 60e-9
DWELL_WINDOW = 5e-9
EDGE = 50e-12
STEP_LIMIT = 0.1  # MHz

# R5 carries: those that missed against the 60 ns dwell, read at intervals over a longer one
CARRIES = ((1, 2), (15, 16), (31, 32), (63, 64))
CARRY_DWELL = 150e-9
CARRY_READINGS = [20e-9, 40e-9, 60e-9, 90e-9, 120e-9, 150e-9]

# L1: the bank bench's codes against the same runs at a 2 ps step
METHOD_CODES = [0, 64, 127]
REFERENCE_STEP = 2e-12
METHOD_LIMIT = 0.1  # MHz


# DECKS

def bank_lines():
    return BANK.read_text().split("\n")


def csparam(name):
    for line in bank_lines():
        if match := re.match(rf"\.csparam\s+{name}\s*=\s*(\S+)", line):
            return float(match[1])
    raise measure.MeasureError(f"{BANK} has no .csparam {name}")


def head(title):
    # The corner's own lscale, in the header, follows the default and wins.
    return [f"bigilt {title}", ".param lscale=1", f'.include "{os.environ["SIGNOFF_HEADER"]}"',
            f'.include "{os.environ["SIGNOFF_NETLIST"]}"']


def bank_deck(first, last, step, check=0):
    """The bank bench itself, for codes first to last (its own codes if None) at the given step, with or
    without its half-step check."""
    values = {"step_c": step, "check_c": check}
    text = head("bank codes" if first is None else f"bank codes {first} to {last}")
    for line in bank_lines()[1:]:
        if line.startswith(".param lscale"):
            continue
        if line.startswith("foreach code ") and first is not None:
            line = "foreach code " + " ".join(str(code) for code in range(first, last + 1))
        elif line.startswith(".include"):
            line = f'.include "{FIXTURE.resolve()}"'
        elif match := re.match(r"\.csparam\s+(\w+)\s*=", line):
            if match[1] in values:
                line = f".csparam {match[1]}={values[match[1]]:.6g}"
        text.append(line)
    return text


def dwell_deck(codes, vdd, step, dwell=DWELL):
    """The bank bench's fixture and options, with the codes applied one after another while it runs."""
    options = [line for line in bank_lines() if line.startswith(".option")]
    text = head("bank codes on a long dwell") + [f'.include "{FIXTURE.resolve()}"']
    for bit in range(7):
        points, level = ["0 0"], 0.0
        for index, code in enumerate(codes):
            new = vdd * ((code >> bit) & 1)
            points += [f"{index * dwell:.6g} {level}", f"{index * dwell + EDGE:.6g} {new}"]
            level = new
        text.append(f"vc{bit} c{bit}s 0 pwl({' '.join(points)})")
    text += [*options, ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             "save v(rfp) v(rfn)", f"tran {step:.6g} {len(codes) * dwell:.6g} 0 {step:.6g}",
             "let vo = v(rfp) - v(rfn)", "wrdata dwell.txt vo", ".endc", ".end"]
    return text


# R5 RECORD

def settling(folder):
    step = csparam("step_c")
    codes = [code for first, last in GROUPS for code in range(first, last + 1)]
    vdd = post.corner_value("VDD")
    # One ngspice process at a time, so that a record can run beside another bench
    for first, last in GROUPS:
        (folder / f"group{first}").mkdir(exist_ok=True)
        post.run_deck(folder / f"group{first}", "bank", bank_deck(first, last, step))
    post.run_deck(folder, "dwell", dwell_deck(codes, vdd, step))

    short = {}
    for first, last in GROUPS:
        for code in range(first, last + 1):
            short[code] = code_frequency(folder / f"group{first}" / f"code{code}.txt") / 1e6
    wave = measure.read_wrdata(folder / "dwell.txt")
    dwell = {}
    for index, code in enumerate(codes):
        start, stop = (index + 1) * DWELL - DWELL_WINDOW, (index + 1) * DWELL - 2 * step
        found = fixed_step.frequency(wave["time"], wave["vo"], start, stop)
        dwell[code] = measure.trapezoidal_corrected(found, fixed_step.step(wave["time"], start, stop)) / 1e6

    print(f"# step {step * 1e12:.0f} ps; codes from their own operating point against {DWELL * 1e9:.0f} ns each "
          f"in one run, read over the last {DWELL_WINDOW * 1e9:.0f} ns; neither has the half-step remainder, "
          "which moves a step by under 0.01 MHz")
    print("# code  own operating point (MHz)  long dwell (MHz)  difference (MHz)")
    for code in codes:
        print(f"# {code:4d}  {short[code]:12.3f}  {dwell[code]:12.3f}  {short[code] - dwell[code]:+8.3f}")
    print("# step  own operating point (MHz)  long dwell (MHz)  difference (MHz)")
    worst_step = 0.0
    for code in codes:
        if code + 1 in short:
            mine, theirs = short[code] - short[code + 1], dwell[code] - dwell[code + 1]
            worst_step = max(worst_step, abs(mine - theirs))
            print(f"# {code:3d}-{code + 1:<3d} {mine:10.3f}  {theirs:10.3f}  {mine - theirs:+8.3f}")
    print(f"# steps {'agree' if worst_step <= STEP_LIMIT else 'DO NOT agree'} within {STEP_LIMIT} MHz")
    post.emit("worst_difference_mhz", max(abs(short[code] - dwell[code]) for code in codes))
    post.emit("worst_step_difference_mhz", worst_step)


# R5 CARRIES, SETTLING AFTER EACH CARRY THAT THE 60 NS DWELL LEFT UNSETTLED

def carry(folder):
    step = csparam("step_c")
    vdd = post.corner_value("VDD")
    worst = 0.0
    print(f"# step {step * 1e12:.0f} ps; the lower code for {CARRY_DWELL * 1e9:.0f} ns, then the upper, "
          f"each read over {DWELL_WINDOW * 1e9:.0f} ns, against both codes from their own operating points")
    for low, high in CARRIES:
        place = folder / f"carry{high}"
        (place / "short").mkdir(parents=True, exist_ok=True)
        post.run_deck(place / "short", "bank", bank_deck(low, high, step))
        post.run_deck(place, "dwell", dwell_deck([low, high], vdd, step, CARRY_DWELL))
        short = {code: code_frequency(place / "short" / f"code{code}.txt") / 1e6 for code in (low, high)}
        wave = measure.read_wrdata(place / "dwell.txt")

        def dwell_at(stop):
            start, stop = stop - DWELL_WINDOW, stop - 2 * step
            found = fixed_step.frequency(wave["time"], wave["vo"], start, stop)
            return measure.trapezoidal_corrected(found, fixed_step.step(wave["time"], start, stop)) / 1e6

        before = dwell_at(CARRY_DWELL)
        own = short[low] - short[high]
        print(f"# carry {low} to {high}: own operating points {short[low]:.3f} and {short[high]:.3f} MHz, "
              f"step {own:.3f} MHz; {low} at {before:.3f} MHz after {CARRY_DWELL * 1e9:.0f} ns")
        print("# time after the carry (ns)  upper code (MHz)  step (MHz)  against own operating points (MHz)")
        for after in CARRY_READINGS:
            found = dwell_at(CARRY_DWELL + after)
            print(f"# {after * 1e9:6.0f}  {found:10.3f}  {before - found:8.3f}  {(before - found) - own:+8.3f}")
            last = (before - found) - own
        worst = max(worst, abs(last))
    print(f"# carries {'agree' if worst <= STEP_LIMIT else 'DO NOT agree'} within {STEP_LIMIT} MHz at the end")
    post.emit("step_difference_at_end_mhz", worst)


# L1 RECORD

def method(folder):
    step = csparam("step_c")
    # The bench's codes and its half-step check go to one folder, as in a bank run.
    (folder / "bench").mkdir(exist_ok=True)
    for index, code in enumerate(METHOD_CODES):
        post.run_deck(folder / "bench", f"bank{code}", bank_deck(code, code, step, check=int(index == 0)))
        place = folder / f"reference{code}"
        place.mkdir(exist_ok=True)
        post.run_deck(place, "bank", bank_deck(code, code, REFERENCE_STEP))
    remainders = remainder(folder / "bench", METHOD_CODES)

    print(f"# code  bench at {step * 1e12:.0f} ps (MHz)  reference at {REFERENCE_STEP * 1e12:.0f} ps (MHz)  difference (MHz)")
    worst = 0.0
    for code, extra in zip(METHOD_CODES, remainders):
        bench = (code_frequency(folder / "bench" / f"code{code}.txt") + extra) / 1e6
        reference = code_frequency(folder / f"reference{code}" / f"code{code}.txt") / 1e6
        worst = max(worst, abs(bench - reference))
        print(f"# {code:4d}  {bench:12.3f}  {reference:12.3f}  {bench - reference:+8.3f}")
    print(f"# {'agree' if worst <= METHOD_LIMIT else 'DO NOT agree'} within {METHOD_LIMIT} MHz")
    post.emit("worst_difference_mhz", worst)


# CAPACITOR MODEL RECORD

def model(folder):
    """The bank bench's fitted table against every code run on its own operating point."""
    step = csparam("step_c")
    post.run_deck(folder, "bank", bank_deck(0, bank_model.CODES - 1, step, check=1))
    codes = np.arange(bank_model.CODES)
    full = np.array([code_frequency(folder / f"code{code}.txt") for code in codes])
    full = (full + remainder(folder, codes)) / 1e6
    measured = np.array(bank_model.MEASURED)
    fitted = bank_model.fit(measured, full[measured] * 1e6).table() / 1e6
    steps, fitted_steps = full[:-1] - full[1:], fitted[:-1] - fitted[1:]

    print(f"# step {step * 1e12:.0f} ps; all {bank_model.CODES} codes against the capacitor model fitted "
          f"to the bench's {len(measured)} codes of the same run")
    print("# figure  every code (MHz)  model (MHz)  difference (MHz)")
    for name, mine, theirs in (("step_max", fitted_steps.max(), steps.max()),
                               ("step_min", fitted_steps.min(), steps.min()),
                               ("span", fitted[0] - fitted[-1], full[0] - full[-1])):
        print(f"# {name:9s} {theirs:10.3f}  {mine:10.3f}  {mine - theirs:+8.3f}")
    print("# code  every code (MHz)  model (MHz)  difference (MHz)")
    for code in codes:
        print(f"# {code:4d}  {full[code]:10.3f}  {fitted[code]:10.3f}  {fitted[code] - full[code]:+8.3f}")
    post.emit("worst_frequency_difference_mhz", np.abs(fitted - full).max())
    post.emit("worst_step_difference_mhz", np.abs(fitted_steps - steps).max())


def main():
    folder = post.run_dir()
    {"settling": settling, "carry": carry, "method": method, "model": model}[sys.argv[1]](folder)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    post.emit("cpu_s", used.ru_utime + used.ru_stime)


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, bank_model.FitError, KeyError, IndexError) as error:
        post.fail(str(error))
