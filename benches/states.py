"""Record of the PO's f0 in both trim states, in the core fixture and in bigilt_analog, side by side.

The fixture holds xin and xout on 1 kohm to 0.6 V, while in bigilt_analog the Pierce loads them
with its own devices and the resonator, detuned and at rest. Both read the same three windows at
the bank bench's step with the remainder at the code added, from a
short run repeated at half the step.
"""

import os
import resource

import numpy as np

from benches import settling, transmit
from benches.trim import STATES
from bigilt import bank_model, fixed_step, measure, post

# CORE FIXTURE

def fixture_deck(code, vdd, step, prescalers, injection):
    options = [line for line in settling.bank_lines() if line.startswith(".option")]
    text = settling.head(f"core at code {code}, prescalers {prescalers}, injection {injection}")
    text.append(f'.include "{settling.FIXTURE.resolve()}"')
    text += [f"vc{bit} c{bit}s 0 {vdd * ((code >> bit) & 1):.6g}" for bit in range(bank_model.BITS)]
    text += [*options, ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             "save v(rfp) v(rfn)", f"alter vps dc = {vdd * prescalers:.6g}",
             f"alter vfi dc = {vdd * injection:.6g}",
             f"tran {step:.6g} {transmit.FREE_STOP:.6g} 0 {step:.6g}",
             "let vo = v(rfp) - v(rfn)", "wrdata state.txt vo", ".endc", ".end"]
    return text


def fixture_readings(folder, name, code, vdd, step, state):
    place = folder / name
    place.mkdir(exist_ok=True)
    post.run_deck(place, "state", fixture_deck(code, vdd, step, state["prescalers"], state["injection"]))
    wave = measure.read_wrdata(place / "state.txt")
    return [measure.trapezoidal_corrected(fixed_step.frequency(wave["time"], wave["vo"], *window), step)
            for window in transmit.FREE_WINDOWS]


def main():
    folder = post.run_dir()
    vdd = post.corner_value("VDD")
    step = settling.csparam("step_c")
    if "SIGNOFF_CODE" not in os.environ:
        raise measure.MeasureError("SIGNOFF_CODE is not set")
    code = int(float(os.environ["SIGNOFF_CODE"]))

    if step != transmit.FREE_STEP:
        raise measure.MeasureError(f"bank step {step * 1e12:.0f} ps, free runs {transmit.FREE_STEP * 1e12:.0f} ps")
    early = transmit.free_running(folder, f"search_{code}", code, transmit.SEARCH_STOP, [transmit.SEARCH_WINDOW])[0]
    extra = transmit.remainder(folder, code, early)
    post.emit("code", code)
    post.emit("remainder_mhz", extra / 1e6)

    found = {}
    places = [("fixture", 7)] + [("ip", power) for power in (7, 0)]
    for place, power in places:
        transmit.POWER_CODE[0] = power
        transmit.FREE_RUN[:] = ([transmit.FREE_STOP, transmit.FREE_WINDOWS] if power else
                                [transmit.LONG_FREE_STOP, transmit.LONG_FREE_WINDOWS])
        for state in STATES:
            name = f"{place}_pwr{power}_{state}"
            if place == "fixture":
                readings = fixture_readings(folder, name, code, vdd, step, STATES[state])
                windows = transmit.FREE_WINDOWS
            else:
                readings = transmit.free_running(folder, name, code, *transmit.FREE_RUN, **STATES[state])
                windows = transmit.FREE_RUN[1]
            readings = [value + extra for value in readings]
            found[place, power, state] = measure.geometric_limit(readings, transmit.SETTLED)
            print(f"# {name}: f0 " + ", ".join(f"{value / 1e6:.3f}" for value in readings) + " MHz over "
                  + ", ".join(f"{start * 1e9:.0f}-{stop * 1e9:.0f}" for start, stop in windows) + " ns", flush=True)

    print("# where      pwr  calibration (MHz)  transmit (MHz)  shift (MHz)", flush=True)
    for place, power in places:
        calibrating, transmitting = found[place, power, "calibration"], found[place, power, "transmit"]
        print(f"# {place:9s}  {power}    {calibrating / 1e6:10.3f}      {transmitting / 1e6:10.3f}    "
              f"{(transmitting - calibrating) / 1e6:+7.3f}", flush=True)
        post.emit(f"{place}_pwr{power}_calibration_mhz", calibrating / 1e6)
        post.emit(f"{place}_pwr{power}_transmit_mhz", transmitting / 1e6)
        post.emit(f"{place}_pwr{power}_shift_mhz", (transmitting - calibrating) / 1e6)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    post.emit("cpu_s", used.ru_utime + used.ru_stime)


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        post.fail(str(error))
