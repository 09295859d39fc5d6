"""Phase noise estimate of each corner from the runs of the two phase noise decks in build/.

Usage: phase_noise_record.py RECORD DATA CORNER:CODE...
"""

import datetime
import math
import sys
from pathlib import Path

import numpy as np

from bigilt import phase_noise

# The tx bench keys the reference 6 MHz from f0 either side, the widest offset the lock rows judge.
OFFSET = 6e6
RECORD_OFFSETS = (100e3, 1e6, 10e6)
CURVE_OFFSETS = np.logspace(4, 8, 41)

PO_FIGURES = ("f0_mhz", "amplitude_v", "amplitude_drift_pct", "tank_pf", "q_loaded", "ginj_ms", "in_carrier_pa", "cpu_s")
REFERENCE_FIGURES = ("f1_mhz", "amplitude_v", "amplitude_drift_pct", "motional_ma", "lm_nh", "cm_ff", "rm_ohm",
                     "temperature_c", "circuit_ohm", "in_carrier_pa", "cpu_s")
COMMAND = "signoff sim benches/records.toml BENCH --corner NAME --samples 0 [--at code=N]"


def run_key(bench, corner, code=None):
    return f"{bench}.{corner}" + (f".code={code}" if code is not None else "")


def run_log(bench, corner, code=None):
    key = run_key(bench, corner, code)
    logs = sorted(Path(f"build/signoff/records.{key}/spec/{bench}").glob("*/run.log"))
    if len(logs) != 1:
        raise phase_noise.PhaseNoiseError(f"{key}: {len(logs)} run logs found, one expected")
    return logs[0].read_text(errors="replace")


def signoff_output(bench, corner, code=None):
    path = Path(f"build/records/{run_key(bench, corner, code)}.txt")
    return path.read_text(errors="replace").strip() if path.exists() else f"{path}: missing"


def po_estimate(figures, offsets):
    f0 = figures["f0_mhz"] * 1e6
    capacitance = figures["tank_pf"] * 1e-12
    density = phase_noise.sideband_density(phase_noise.density_samples(figures), offsets)
    return phase_noise.free_running(density, capacitance, figures["q_loaded"], figures["amplitude_v"], f0, offsets)


def reference_tank(figures):
    f1 = figures["f1_mhz"] * 1e6
    inductance = figures["lm_nh"] * 1e-9
    motional = figures["cm_ff"] * 1e-15
    terminal = phase_noise.terminal_capacitance(f1, inductance, motional)
    return {"f1": f1, "terminal": terminal,
            "capacitance": phase_noise.resonator_capacitance(terminal, motional),
            "loaded_q": phase_noise.resonator_loaded_q(f1, inductance, figures["rm_ohm"], figures["circuit_ohm"]),
            "unloaded_q": phase_noise.resonator_loaded_q(f1, inductance, figures["rm_ohm"], 0.0),
            "loss_density": phase_noise.motional_loss_density(figures["rm_ohm"], terminal, f1,
                                                              figures["temperature_c"] + 273.15),
            "terminal_from_current": figures["motional_ma"] * 1e-3 / (2 * math.pi * f1 * figures["amplitude_v"])}


def reference_estimate(figures, tank, offsets):
    circuit = phase_noise.sideband_density(phase_noise.density_samples(figures), offsets)
    density = np.sqrt(circuit ** 2 + tank["loss_density"] ** 2)
    return phase_noise.free_running(density, tank["capacitance"], tank["loaded_q"], figures["amplitude_v"],
                                    tank["f1"], offsets)


def lock(po, reference):
    f0 = po["f0_mhz"] * 1e6
    capacitance = po["tank_pf"] * 1e-12
    ratio = phase_noise.injection_ratio(po["ginj_ms"] * 1e-3, reference["amplitude_v"], po["amplitude_v"],
                                        capacitance, po["q_loaded"], f0)
    f_lock, phase, corner = phase_noise.lock_corner(f0, po["q_loaded"], ratio, OFFSET)
    return ratio, f_lock, phase, corner


def corner_estimate(po, reference, offsets):
    """Free-running and locked phase noise of one corner at the offsets, from both decks' figures."""
    tank = reference_tank(reference)
    ratio, f_lock, phase, corner = lock(po, reference)
    po_dbc = po_estimate(po, offsets)
    reference_dbc = reference_estimate(reference, tank, offsets)
    return {"tank": tank, "ratio": ratio, "f_lock": f_lock, "phase": phase, "corner": corner, "po": po_dbc,
            "reference": reference_dbc, "locked": phase_noise.locked(reference_dbc, po_dbc, offsets, corner)}


def estimate(corner, code):
    po = phase_noise.read_figures(run_log("phase_noise_po", corner, code), PO_FIGURES)
    reference = phase_noise.read_figures(run_log("phase_noise_reference", corner), REFERENCE_FIGURES)
    found = corner_estimate(po, reference, np.array(RECORD_OFFSETS))
    curve = corner_estimate(po, reference, CURVE_OFFSETS)
    tank = found["tank"]
    lines = [
        f"po (code {code}): f0 {po['f0_mhz']:.2f} MHz, fundamental {po['amplitude_v']:.3f} V peak differential "
        f"(drift {po['amplitude_drift_pct']:+.2f}% between the halves of its window), "
        f"tank {po['tank_pf']:.3f} pF, loaded Q {po['q_loaded']:.2f} (pairs off), "
        f"noise current {po['in_carrier_pa']:.2f} pA/rtHz at the carrier and injection {po['ginj_ms']:.3f} mS "
        f"(DC operating point), "
        f"cpu {po['cpu_s']:.0f} s",
        f"reference: f1 {reference['f1_mhz']:.2f} MHz, fundamental {reference['amplitude_v']:.3f} V peak across "
        f"xin and xout (drift {reference['amplitude_drift_pct']:+.2f}% between the halves of its window), "
        f"motional {reference['motional_ma']:.2f} mA, C0 and circuit {tank['terminal'] * 1e15:.0f} fF "
        f"({tank['terminal_from_current'] * 1e15:.0f} fF from the motional current), resonator as a tank "
        f"{tank['capacitance'] * 1e12:.2f} pF, loaded Q {tank['loaded_q']:.0f} (unloaded {tank['unloaded_q']:.0f}), "
        f"noise current {reference['in_carrier_pa']:.2f} pA/rtHz from the circuit and "
        f"{tank['loss_density'] * 1e12:.2f} from Rm at the carrier (DC operating point), cpu {reference['cpu_s']:.0f} s",
        f"lock: injection ratio {found['ratio']:.4f}, f_L {found['f_lock'] / 1e6:.2f} MHz, phase "
        f"{math.degrees(found['phase']):.1f} deg at {OFFSET / 1e6:.0f} MHz, corner f_L cos(phi) "
        f"{found['corner'] / 1e6:.2f} MHz",
        "phase noise estimate, dBc/Hz" + "".join(f" | {offset / 1e6:g} MHz" for offset in RECORD_OFFSETS),
    ]
    for key, label in (("po", "po free-running"), ("reference", "reference free-running"), ("locked", "locked output")):
        lines.append(f"{label} (estimate)" + "".join(f" | {value:.1f}" for value in found[key]))
    return lines, (CURVE_OFFSETS, curve["po"], curve["reference"], curve["locked"]), po["cpu_s"] + reference["cpu_s"]


def main():
    if len(sys.argv) < 4:
        sys.exit(__doc__)
    record, data = Path(sys.argv[1]), Path(sys.argv[2])
    corners = []
    for argument in sys.argv[3:]:
        corner, _, code = argument.partition(":")
        if not corner or not code.isdigit():
            sys.exit(f"not CORNER:CODE: {argument}")
        corners.append((corner, int(code)))

    today = datetime.datetime.now(datetime.timezone.utc).date().isoformat()
    text = [f"# make phase-noise-record: {COMMAND}, two runs at a time, {today}",
            "# ESTIMATE only. The noise currents come from .noise at each oscillator's DC operating point, which is",
            "# not its large-signal state, and the phase noise from Leeson's formula on them (bigilt/phase_noise.py).",
            f"# The locked output follows the Adler model's first-order response at a reference offset of {OFFSET / 1e6:.0f} MHz."]
    rows = [f"# generated by benches/phase_noise_record.py ({today}); phase noise ESTIMATE in dBc/Hz",
            "corner,offset_hz,po_dbc,reference_dbc,locked_dbc"]
    failed = []
    total_cpu = 0.0
    for corner, code in corners:
        text.append("")
        text.append(f"## {corner}")
        for bench, bench_code in (("phase_noise_po", code), ("phase_noise_reference", None)):
            text += [f"# {line}" for line in signoff_output(bench, corner, bench_code).splitlines()]
        try:
            lines, curve, cpu = estimate(corner, code)
        except (phase_noise.PhaseNoiseError, OSError) as error:
            failed.append(corner)
            text.append(f"FAILED: {error}")
            continue
        total_cpu += cpu
        text += lines
        for offset, po_dbc, reference_dbc, locked_dbc in zip(*curve):
            rows.append(f"{corner},{offset:.6g},{po_dbc:.2f},{reference_dbc:.2f},{locked_dbc:.2f}")

    text.append("")
    text.append(f"ngspice cpu of the runs estimated: {total_cpu:.0f} s")
    if failed:
        text.append(f"FAILED corners: {', '.join(failed)}")
    record.write_text("\n".join(text) + "\n")
    data.write_text("\n".join(rows) + "\n")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
