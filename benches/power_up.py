"""Power-up record: bias, Pierce with its resonator and loads, the amplitude detector, the reference
prescaler and the controller in d_cosim, from a supply ramp with en tied high and from an en edge
with vdd settled, at the fixed step that --at step_ps=N sets.

Every figure is taken as the controller sees it: its bridges read each input at half the settled
vdd, so a ref_div edge is a crossing of that level.
"""

import os
import resource
import sys
from pathlib import Path

import numpy as np

from bigilt import measure, post

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "cosim" / "bigilt_ctrl.vvp"
FIXTURE = ROOT / "benches" / "power_up.sp"

CASES = {"ramp": {"ramp": 1, "ton": 1.5e-6}, "enable": {"ramp": 0, "ton": 0.2e-6}}
START = {"ramp": 0.0, "enable": 0.2e-6}
STOP = 3.5e-6
FINAL = 100e-9          # the settled amplitude is the mean over the run's last 100 ns
ENVELOPE = 5e-9         # envelope of xout in 5 ns pieces, at least nine reference cycles
REPLAYED = 64           # ref_div edges after the release written for the logic bench
SIGNALS = ("vdd", "en", "bias_ok", "ref_ok", "xout", "ref_div", "ref_ps_on", "po_ps_on")


def deck(case, step):
    model = ('.model power_up_ctrl d_cosim simulation="ivlng" sim_args=["./bigilt_ctrl.vvp"] delay=10p')
    stop = (round(STOP / step) + 0.5) * step
    return [f"power-up, {case}, {step * 1e12:.0f} ps", f'.include "{os.environ["SIGNOFF_HEADER"]}"',
            f'.include "{os.environ["SIGNOFF_NETLIST"]}"',
            *[f".param {key}={value:.9g}" for key, value in CASES[case].items()],
            f'.include "{FIXTURE}"', model, ".option method=trap trtol=1000", ".control", "set num_threads=1",
            # ngspice cuts trtol to 1 in a circuit with XSPICE devices unless xtrtol is set.
            # A step beside the en edge prints as an equal time unless numdgt is raised.
            "set xtrtol=1000", "set wr_singlescale", "set wr_vecnames", "set numdgt=15",
            "save " + " ".join(f"v({name})" for name in SIGNALS),
            f"tran {step:.6g} {stop:.6g} 0 {step:.6g}",
            f"wrdata {case}.txt " + " ".join(f"v({name})" for name in SIGNALS), ".endc", ".end"]


def crossings(time, value, level):
    """Times and directions (1 rising, 0 falling) at which value passes level."""
    above = value >= level
    index = np.nonzero(above[1:] != above[:-1])[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index]), above[index + 1].astype(int)


def first_rise(time, value, level, after):
    times, levels = crossings(time, value, level)
    rises = times[(levels == 1) & (times >= after)]
    if rises.size == 0:
        raise measure.MeasureError(f"no rise through {level:.3f} V after {after * 1e6:.2f} us")
    return float(rises[0])


def envelope(time, value):
    """Half the peak-to-peak of xout in each piece, at the piece's centre."""
    edges = np.arange(time[0], time[-1], ENVELOPE)
    index = np.searchsorted(time, edges)
    centres, halves = [], []
    for a, b in zip(index[:-1], index[1:]):
        if b > a + 1:
            centres.append((time[a] + time[b - 1]) / 2)
            halves.append((np.max(value[a:b]) - np.min(value[a:b])) / 2)
    return np.array(centres), np.array(halves)


def read_run(path):
    """The run's waveforms, the last row kept where XSPICE events repeat a time point.

    Beside a bridge's event ngspice takes steps of 1e-21 s and writes some time points twice, which
    even 15 digits print as equal.
    """
    with open(path) as handle:
        names = handle.readline().split()
    try:
        data = np.loadtxt(path, skiprows=1)
    except ValueError as error:
        raise measure.MeasureError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(names) or data.shape[0] < 2:
        raise measure.MeasureError(f"{path}: no header or no data")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise measure.MeasureError(f"{path}: time falls")
    keep = np.append(np.diff(time) > 0, True)
    return {name: data[keep, index] for index, name in enumerate(names)}


def case_figures(folder, case, step):
    wave = read_run(folder / f"{case}.txt")
    time = wave["time"]
    start = START[case]
    supply = float(np.mean(wave["v(vdd)"][time >= time[-1] - FINAL]))
    half = supply / 2
    bias_ok = first_rise(time, wave["v(bias_ok)"], half, start)
    release = first_rise(time, wave["v(ref_ok)"], half, start)
    centres, amplitude = envelope(time, wave["v(xout)"])
    final = float(np.mean(amplitude[centres >= time[-1] - FINAL]))
    reached = centres[(amplitude >= 0.9 * final) & (centres >= start)]
    if reached.size == 0:
        raise measure.MeasureError(f"{case}: xout never reaches 90% of {final:.3f} V")
    ninety = float(reached[0])
    at_release = float(np.interp(release, centres, amplitude))
    edges, levels = crossings(time, wave["v(ref_div)"], half)
    before = int(np.sum(edges < release))
    after = edges >= release
    edges, levels = edges[after], levels[after]
    if edges.size < REPLAYED:
        raise measure.MeasureError(f"{case}: {edges.size} ref_div edges after the release, {REPLAYED} needed")
    if levels[0] != 1 or np.any(levels[1:] == levels[:-1]):
        raise measure.MeasureError(f"{case}: ref_div does not rise first and alternate after the release")
    halves = np.diff(edges[:REPLAYED])
    out_of_reset = first_rise(time, wave["v(po_ps_on)"], half, release)
    figures = {"bias_ok_us": (bias_ok - start) * 1e6, "release_us": (release - start) * 1e6,
               "ninety_us": (ninety - start) * 1e6, "release_lead_us": (ninety - release) * 1e6,
               "release_fraction": at_release / final, "amplitude_v": final,
               "edges_before_release": before, "first_edge_ns": (edges[0] - release) * 1e9,
               "half_min_ns": float(np.min(halves)) * 1e9, "half_max_ns": float(np.max(halves)) * 1e9,
               "out_of_reset_us": (out_of_reset - start) * 1e6}
    corner = os.environ.get("SIGNOFF_CORNER", "unknown corner")
    lines = [f"# Written by benches/power_up.py (make power-up-record): power-up, {case}, {corner}, "
             f"{step * 1e12:.0f} ps step", "# ref_div at the controller's input in ns from ref_ok's rise",
             f"bias_ok {(bias_ok - release) * 1e9:.4f}", "ref_ok 0",
             *[f"edge {(edge - release) * 1e9:.4f} {level}" for edge, level in zip(edges[:REPLAYED], levels)]]
    (folder / f"power_up_{case}.txt").write_text("\n".join(lines) + "\n")
    return figures


def main():
    folder = post.run_dir()
    if "SIGNOFF_STEP_PS" not in os.environ:
        raise measure.MeasureError("SIGNOFF_STEP_PS is not set")
    step = float(os.environ["SIGNOFF_STEP_PS"]) * 1e-12
    if not BUILD.exists():
        raise measure.MeasureError(f"{BUILD} is missing: run make cosim")
    # ngspice lowers the case of a path in sim_args, so the build is linked here.
    link = folder / BUILD.name
    link.unlink(missing_ok=True)
    link.symlink_to(BUILD)
    for case in sys.argv[1:] or CASES:
        if case not in CASES:
            raise measure.MeasureError(f"no case {case}, only {', '.join(CASES)}")
        post.run_deck(folder, case, deck(case, step))
        for name, value in case_figures(folder, case, step).items():
            post.emit(f"{case}_{name}", value)
        # About 100 MB a run at 5 ps; the figures and the edges are kept.
        (folder / f"{case}.txt").unlink()
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    post.emit("cpu_s", used.ru_utime + used.ru_stime)


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        post.fail(str(error))
