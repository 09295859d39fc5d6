"""Keyed transmitter benches tx and function on the whole of bigilt_analog.

Each run takes three simulations: the PO's free-running frequency f0 as the calibration sees it,
the reference alone with its transmit loads until Lm puts it at f0 plus the wanted offset, and
the keyed run, which starts the resonator with the motional current of that pre-run.
"""

import argparse
import math
import os
import resource
import subprocess
import sys

import numpy as np

from bigilt import measure, post

CODE = 64
RESONATOR = {"c0": 0.5e-12, "cm": 26e-15, "rm": 3.2}
STEP = {"tx": "25p", "function": "30p", "series": "25p"}
KEY_TIME = 0.3e-6
LOCK_TOLERANCE_MHZ = 0.05
PRERUN_LIMIT = 6
BURSTS = ((0.3e-6, 1.5e-6), (1.8e-6, 3.0e-6))
# The 3 us function runs are the longest of a sign-off run, so their simulations are started
# ahead of the others in the scheduler. This changes no result, only which run finishes first.
FUNCTION_NICE = -10


# DECKS

def control_sources(vdd, key_edges, prescalers_on):
    """Controls through 1 kohm with 50 ps edges; key_edges lists (time, high) for po_on and inj_on."""
    code = [(CODE >> bit) & 1 for bit in range(7)]
    lines = [f"ven ens 0 {vdd}", "ren ens en 1k", f"vpwr pwrs 0 {vdd}"]
    lines += [f"rpwr{bit} pwrs p{bit} 1k" for bit in range(3)]
    lines += [f"vc{bit} c{bit}s 0 {vdd * code[bit]}\nrc{bit} c{bit}s c{bit} 1k" for bit in range(7)]
    for name, edges in (("po", key_edges["po"]), ("inj", key_edges["inj"])):
        points, level = ["0 0"], 0
        for time, high in edges:
            points += [f"{time:.6g} {level}", f"{time + 50e-12:.6g} {vdd * high}"]
            level = vdd * high
        lines += [f"v{name}on {name}s 0 pwl({' '.join(points)})", f"r{name}on {name}s {name}_on 1k"]
    level = vdd if prescalers_on else 0
    # Prescalers are enabled after the operating point, because a running TSPC chain has none.
    lines += [f"vpson pss 0 pwl(0 0 1n 0 1.05n {level})", "rpson pss po_ps_on 1k", "rrpson pss ref_ps_on 1k"]
    return lines


def resonator(lm, motional_current):
    # The current source holds the motional current in Lm at the operating point and lets go at t = 0.
    return [f"c0res xin xout {RESONATOR['c0']}", f"cmres xin m1 {RESONATOR['cm']}", f"lmres m1 m2 {lm}",
            f"rmres m2 xout {RESONATOR['rm']}", f"ires m1 m2 pwl(0 {motional_current} 10p 0)"]


def whole_circuit(lm, motional_current, vdd, vpo, key_edges, prescalers_on, kick):
    lines = ["xdut vdd vpo 0 rfp rfn xin xout en c6 c5 c4 c3 c2 c1 c0 p2 p1 p0",
             "+ po_on inj_on po_ps_on ref_ps_on po_div ref_div bigilt_analog",
             "rload rfp rfn 200", "cdivp po_div 0 5f", "cdivr ref_div 0 5f",
             f"vdd vdd 0 {vdd}", f"vpo vpo 0 {vpo}"]
    lines += resonator(lm, motional_current)
    lines += control_sources(vdd, key_edges, prescalers_on)
    if kick:
        # A free-running tank has no noise to start from in ngspice.
        lines.append("ikick 0 rfp pwl(0 0 2n 0 2.05n 200u 2.15n 200u 2.2n 0)")
    return lines


def reference_alone(lm, motional_current, vdd, vpo):
    """Bias and Pierce with the injection gates on and the reference prescaler's input off."""
    lines = ["xbias vdd 0 en vbp vbn vb_po vb_inj bias", "xpierce vdd 0 xin xout vbp vbn pierce",
             "xinj vpo vpo 0 vb_inj xin xout foot inj", "xcref xout ref_tap cap_cmim w=3.65u l=3.65u m=1",
             "xps vdd 0 0 ref_tap ref_div prescaler", "cdivr ref_div 0 5f",
             f"vdd vdd 0 {vdd}", f"vpo vpo 0 {vpo}", f"ven ens 0 {vdd}", "ren ens en 1k",
             f"vfoot foots 0 {vdd}", "rfoot foots foot 1k"]
    return lines + resonator(lm, motional_current)


def write_deck(folder, name, body, stop, saves, outputs):
    text = [f"bigilt {name}", f'.include "{os.environ["SIGNOFF_HEADER"]}"',
            f'.include "{os.environ["SIGNOFF_NETLIST"]}"', *body,
            ".option method=trap reltol=1e-4", ".control", "set num_threads=1", "set wr_singlescale",
            "set wr_vecnames", f"save {' '.join(saves)}", f"tran {STEP[BENCH['name']]} {stop:.6g}",
            *[f"let {vector} = {expression}" for vector, expression in outputs.items()],
            f"wrdata {name}.txt {' '.join(outputs)}", ".endc", ".end"]
    path = folder / f"{name}.sp"
    path.write_text("\n".join(text) + "\n")
    return path


def raise_priority():
    try:
        os.nice(FUNCTION_NICE)
    except PermissionError:
        pass


PRIORITY = {"raised": False}
BENCH = {"name": "tx"}


def simulate(folder, name, body, stop, saves, outputs):
    deck = write_deck(folder, name, body, stop, saves, outputs)
    with open(folder / f"{name}.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                              preexec_fn=raise_priority if PRIORITY["raised"] else None)
    text = (folder / f"{name}.log").read_text(errors="replace")
    if done.returncode != 0 or "Timestep too small" in text or not (folder / f"{name}.txt").exists():
        raise measure.MeasureError(f"ngspice run {name} failed, see {folder / (name + '.log')}")
    return measure.read_wrdata(folder / f"{name}.txt")


# STEPS

def free_running(folder, vdd, vpo, lm):
    edges = {"po": [(0.5e-9, 1)], "inj": []}
    body = whole_circuit(lm, 2e-3, vdd, vpo, edges, prescalers_on=True, kick=True)
    wave = simulate(folder, "free_running", body, 50e-9, ["v(rfp)", "v(rfn)"], {"vo": "v(rfp) - v(rfn)"})
    return measure.frequency(wave["time"], wave["vo"], 25e-9, 50e-9)


def tune_reference(folder, vdd, vpo, target):
    """Scale Lm by (f1 / target)^2 until the reference alone sits within the tolerance of target."""
    # A Pierce runs above series resonance by fs Cm / 2(C0 + CL), about 1% here.
    lm = 1 / ((2 * math.pi * target / 1.01) ** 2 * RESONATOR["cm"])
    current = 2e-3
    for attempt in range(PRERUN_LIMIT):
        wave = simulate(folder, f"reference_{attempt}", reference_alone(lm, current, vdd, vpo), 300e-9,
                        ["v(xin)", "v(xout)", "lmres#branch"], {"vr": "v(xin) - v(xout)", "im": "lmres#branch"})
        f1 = measure.frequency(wave["time"], wave["vr"], 150e-9, 300e-9)
        late = wave["time"] >= 250e-9
        current = float(np.max(np.abs(wave["im"][late])))
        print(f"# prerun {attempt}: lm {lm:.6e} f1 {f1 / 1e6:.4f} MHz target {target / 1e6:.4f} MHz", flush=True)
        if abs(f1 - target) < LOCK_TOLERANCE_MHZ * 1e6:
            return lm, current, f1
        lm *= (f1 / target) ** 2
    raise measure.MeasureError(f"reference not within {LOCK_TOLERANCE_MHZ} MHz after {PRERUN_LIMIT} pre-runs")


def keyed(folder, vdd, vpo, lm, current, edges, stop):
    body = whole_circuit(lm, current, vdd, vpo, {"po": edges, "inj": edges}, prescalers_on=False, kick=False)
    saves = ["v(rfp)", "v(rfn)", "v(xin)", "v(xout)", "vdd#branch", "vpo#branch"]
    outputs = {"vo": "v(rfp) - v(rfn)", "vr": "v(xin) - v(xout)", "ivdd": "-vdd#branch", "ivpo": "-vpo#branch"}
    return simulate(folder, "keyed", body, stop, saves, outputs)


# FIGURES

def reference_amplitude_error(wave, key, stop):
    crossings = measure.rising_crossings(wave["time"], wave["vr"])
    amplitude = measure.cycle_amplitudes(wave["time"], wave["vr"], crossings)
    starts = crossings[:-1]
    at_key = amplitude[(starts > key - 20e-9) & (starts < key)]
    final = amplitude[starts > stop - 200e-9]
    if at_key.size == 0 or final.size == 0:
        raise measure.MeasureError("reference has no cycles at the keying edge or at the end")
    return abs(np.mean(at_key) / np.mean(final) - 1) * 100


def burst(wave, vdd, vpo, key, stop):
    """Lock time, load power and supply power of one burst, over its locked part."""
    time = wave["time"]
    lock, phase = measure.lock_time(time, wave["vo"], wave["vr"], key, stop)
    start = key + lock
    load = measure.mean_power(time, wave["vo"], 200.0, start, stop)
    drawn = vdd * measure.mean(time, wave["ivdd"], start, stop) + vpo * measure.mean(time, wave["ivpo"], start, stop)
    return lock, phase, load, drawn


def tx_bench(folder, vdd, vpo):
    offset = float(os.environ["SIGNOFF_OFFSET_MHZ"]) * 1e6 if "SIGNOFF_OFFSET_MHZ" in os.environ else None
    if offset is None:
        raise measure.MeasureError("SIGNOFF_OFFSET_MHZ is not set")
    stop = 0.6e-6
    f0 = free_running(folder, vdd, vpo, 1 / ((2 * math.pi * 1.9e9) ** 2 * RESONATOR["cm"]))
    lm, current, f1 = tune_reference(folder, vdd, vpo, f0 + offset)
    post.emit("f0_mhz", f0 / 1e6)
    post.emit("offset_mhz", (f1 - f0) / 1e6)
    wave = keyed(folder, vdd, vpo, lm, current, [(KEY_TIME, 1)], stop)
    post.emit("ref_amplitude_error_pct", reference_amplitude_error(wave, KEY_TIME, stop))
    lock, phase, load, drawn = burst(wave, vdd, vpo, KEY_TIME, stop)
    post.emit("lock_ns", lock * 1e9)
    post.emit("lock_phase_deg", phase)
    post.emit("pout_dbm", measure.dbm(load))
    post.emit("power_mw", drawn * 1e3)
    post.emit("efficiency_pct", load / drawn * 100)


def function_bench(folder, vdd, vpo):
    PRIORITY["raised"] = True
    stop = BURSTS[-1][1]
    f0 = free_running(folder, vdd, vpo, 1 / ((2 * math.pi * 1.9e9) ** 2 * RESONATOR["cm"]))
    lm, current, f1 = tune_reference(folder, vdd, vpo, f0 + 3e6)
    post.emit("offset_mhz", (f1 - f0) / 1e6)
    edges = [edge for start, end in BURSTS for edge in ((start, 1), (end, 0))][:-1]
    wave = keyed(folder, vdd, vpo, lm, current, edges, stop)
    time = wave["time"]
    counted = 0
    for number, (start, end) in enumerate(BURSTS, 1):
        try:
            lock, phase, load, _ = burst(wave, vdd, vpo, start, end)
        except measure.MeasureError as error:
            print(f"# burst {number}: not locked: {error}", flush=True)
            continue
        post.emit(f"burst{number}_lock_ns", lock * 1e9)
        post.emit(f"burst{number}_pout_dbm", measure.dbm(load))
        counted += lock <= 1e-6 and measure.dbm(load) >= -3
    gap = measure.mean_power(time, wave["vo"], 200.0, BURSTS[0][1] + 0.1e-6, BURSTS[1][0])
    burst_power = measure.mean_power(time, wave["vo"], 200.0, BURSTS[0][1] - 0.5e-6, BURSTS[0][1])
    isolation = 10 * math.log10(burst_power / gap) if gap > 0 else math.inf
    post.emit("gap_isolation_db", min(isolation, 200.0))
    if isolation < 30:
        counted = 0
    post.emit("bursts_locked", counted)


def series_resonance(folder, vdd, vpo):
    """Lm left at series resonance for f0 + 6 MHz, with no correction: the offset reached."""
    f0 = free_running(folder, vdd, vpo, 1 / ((2 * math.pi * 1.9e9) ** 2 * RESONATOR["cm"]))
    target = f0 + 6e6
    lm = 1 / ((2 * math.pi * target) ** 2 * RESONATOR["cm"])
    wave = simulate(folder, "reference_series", reference_alone(lm, 2e-3, vdd, vpo), 300e-9,
                    ["v(xin)", "v(xout)"], {"vr": "v(xin) - v(xout)"})
    f1 = measure.frequency(wave["time"], wave["vr"], 150e-9, 300e-9)
    post.emit("f0_mhz", f0 / 1e6)
    post.emit("offset_mhz", (f1 - f0) / 1e6)


BENCHES = {"tx": tx_bench, "function": function_bench, "series": series_resonance}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=sorted(BENCHES))
    bench = parser.parse_args().bench
    BENCH["name"] = bench
    folder = post.run_dir()
    vdd, vpo = post.corner_value("VDD"), post.corner_value("VPO")
    try:
        BENCHES[bench](folder, vdd, vpo)
    finally:
        used = resource.getrusage(resource.RUSAGE_CHILDREN)
        post.emit("cpu_s", used.ru_utime + used.ru_stime)


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, KeyError) as error:
        post.fail(str(error))
