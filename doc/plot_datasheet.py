import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "runs"
DOC = ROOT / "doc"
CORNERS = ("typical", "slow_cold", "fast_hot")
COLOURS = {"typical": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
COIL_NH = 5.0  # models/coil.lib at lscale 1
TARGET_MHZ = 1900.0
TRIM_LIMIT_MHZ = 3.0
SIZE = (5.6, 3.4)
DPI = 100

NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"


class RecordError(ValueError):
    """A record that does not hold what a plot needs."""


def read_lines(path):
    try:
        return Path(path).read_text().splitlines()
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error}") from error


# RECORDS

def trajectories(path):
    """Phase after the key on transistors and in the model, for each offset, from a model bench record.

    A record of attempts keeps only its last attempt.
    """
    lines = read_lines(path)
    attempts = [index for index, line in enumerate(lines) if re.match(r"# Attempt \d+", line)]
    label = Path(path).name
    if attempts:
        last = re.match(r"# Attempt (\d+)", lines[attempts[-1]]).group(1)
        first = next(index for index in attempts if lines[index].startswith(f"# Attempt {last}"))
        lines = lines[first:]
        label += f", attempt {last}"
    found, offset, block = {}, None, None
    for number, line in enumerate(lines, 1):
        figure = re.match(rf"offset_mhz = ({NUMBER})$", line)
        if figure:
            offset, block = float(figure.group(1)), None
        elif line.startswith("# time after key (ns)"):
            if offset is None:
                raise RecordError(f"{path}: a trajectory with no offset before it")
            block = found.setdefault(offset, ([], [], []))
        elif block is not None:
            row = re.match(rf"#\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})$", line)
            if not row:
                block = None
                continue
            for column, text in zip(block, row.groups()):
                column.append(float(text))
    if not found:
        raise RecordError(f"{path}: no phase trajectory")
    if not (any(offset > 0 for offset in found) and any(offset < 0 for offset in found)):
        raise RecordError(f"{path}: trajectories at one offset sign only ({sorted(found)} MHz)")
    for offset, (time, _, _) in found.items():
        if len(time) < 5:
            raise RecordError(f"{path}: {len(time)} points at {offset} MHz")
    return found, label


def bank_codes(path):
    """f0 of every code at each corner, the bench's own runs, from the bank model record."""
    found, corner = {}, None
    for line in read_lines(path):
        header = re.match(r"# .*bank_model --corner (\w+)", line)
        if header:
            corner = header.group(1)
            found[corner] = {}
            continue
        row = re.match(rf"#\s+(\d+)\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})$", line)
        if row:
            if corner is None:
                raise RecordError(f"{path}: a code before any corner")
            found[corner][int(row.group(1))] = float(row.group(2))
    for corner in CORNERS:
        if sorted(found.get(corner, {})) != list(range(128)):
            raise RecordError(f"{path}: {corner} lacks some of the 128 codes")
    return found


def trim_sweep(path):
    """Worst f0 - f1 in transmit at each coil scale and corner, from the trim record."""
    found, corner = {}, None
    for line in read_lines(path):
        header = re.match(r"trim (\w+):", line)
        if header:
            corner = header.group(1)
            continue
        row = re.match(rf"#\s+(\d\.\d+)\s+({NUMBER})\s+(\d+)\s+\S", line)
        if row:
            if corner is None:
                raise RecordError(f"{path}: a sweep line before any corner")
            found.setdefault(corner, []).append((float(row.group(1)), float(row.group(2))))
    for corner in CORNERS:
        if len(found.get(corner, [])) < 3:
            raise RecordError(f"{path}: no coil sweep at {corner}; the trim record must keep the bench's "
                              "comment lines")
    return found


def supply_table(path):
    """Time, vdd and vpo currents over each reference cycle, and the keying time, from the supply record."""
    lines = read_lines(path)
    start = next((index for index, line in enumerate(lines) if line.startswith("# time (ns)")), None)
    if start is None:
        raise RecordError(f"{path}: no table of supply currents")
    key = re.search(rf"key at ({NUMBER}) ns", lines[start])
    if not key:
        raise RecordError(f"{path}: the table does not give the keying time")
    rows = []
    for line in lines[start + 1:]:
        if not line.strip():
            continue
        try:
            values = [float(text) for text in line.split()]
        except ValueError as error:
            raise RecordError(f"{path}: unparsed line {line!r}") from error
        if len(values) != 3:
            raise RecordError(f"{path}: {len(values)} columns in {line!r}")
        rows.append(values)
    if len(rows) < 10:
        raise RecordError(f"{path}: {len(rows)} rows")
    time = [row[0] for row in rows]
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise RecordError(f"{path}: time does not increase")
    return time, [row[1] for row in rows], [row[2] for row in rows], float(key.group(1))


def power_sweep(path):
    """Output power, efficiency and lock time at each power code and corner, from the power record.

    The record holds one summary line a run, as signoff sim prints it.
    """
    found = {}
    for line in read_lines(path):
        run = re.match(r"power (\w+) power_code=(\d+)(?:\.0)?: (.*)$", line)
        if not run:
            continue
        corner, code, text = run.group(1), int(run.group(2)), run.group(3)
        figures = dict(re.findall(rf"(\w+)=({NUMBER})(?:\.\.{NUMBER})?(?:,|$)", text))
        missing = [name for name in ("pout_dbm", "efficiency_pct", "lock_ns") if name not in figures]
        if missing:
            raise RecordError(f"{path}: {corner} at pwr {code} lacks {', '.join(missing)}")
        found.setdefault(corner, {})[code] = tuple(float(figures[name]) for name in ("pout_dbm", "efficiency_pct",
                                                                                   "lock_ns"))
    for corner in CORNERS:
        codes = sorted(found.get(corner, {}))
        if codes != list(range(8)):
            raise RecordError(f"{path}: power codes {codes} at {corner}, not 0 to 7")
    return found


# PLOTS

def finish(figure, source, name):
    figure.text(0.01, 0.025, f"source: {source}", fontsize=7, color="0.35")
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    figure.savefig(DOC / name, dpi=DPI)
    plt.close(figure)
    return DOC / name


def lock_record():
    """The model bench's record when it holds both trajectories, else its last recorded attempt."""
    record = RUNS / "model_lock.txt"
    if record.exists():
        try:
            return trajectories(record)
        except RecordError as error:
            print(f"{error}; the last attempt is plotted instead", file=sys.stderr)
    return trajectories(RUNS / "model_lock_attempts.txt")


def plot_phase():
    found, label = lock_record()
    figure, axes = plt.subplots(figsize=SIZE)
    for offset in sorted(found, reverse=True):
        time, transistors, model = found[offset]
        colour = "tab:blue" if offset > 0 else "tab:red"
        axes.plot(time, transistors, color=colour, label=f"transistors, {offset:+.2f} MHz")
        axes.plot(time, model, color=colour, linestyle="--", label=f"Adler model, {offset:+.2f} MHz")
    axes.set_xlabel("time after the key (ns)")
    axes.set_ylabel("output against the injection (deg)")
    axes.set_title("Phase after the key, typical", fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    return finish(figure, f"runs/{label}", "datasheet_phase.png")


def plot_bank():
    found = bank_codes(RUNS / "bank_model.txt")
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        codes = sorted(found[corner])
        axes.plot(codes, [found[corner][code] for code in codes], color=COLOURS[corner], label=corner)
    axes.axhline(TARGET_MHZ, color="0.5", linewidth=0.8, linestyle=":")
    axes.set_xlabel("bank code")
    axes.set_ylabel("free-running f0 (MHz)")
    axes.set_xlim(0, 127)
    axes.set_title("f0 over the bank code, extracted core", fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    return finish(figure, "runs/bank_model.txt, all 128 codes of the bank bench", "datasheet_bank.png")


def plot_trim():
    found = trim_sweep(RUNS / "trim.txt")
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        scale, error = zip(*found[corner])
        axes.plot([COIL_NH * value for value in scale], error, marker=".", color=COLOURS[corner], label=corner)
    for limit in (-TRIM_LIMIT_MHZ, TRIM_LIMIT_MHZ):
        axes.axhline(limit, color="0.5", linewidth=0.8, linestyle=":")
    axes.set_xlabel("coil inductance (nH)")
    axes.set_ylabel("worst f0 - f1 in transmit (MHz)")
    axes.set_title("Trim error over the coil, calibration model", fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    return finish(figure, "runs/trim.txt, worst over the window phases", "datasheet_trim.png")


def plot_supply():
    time, vdd, vpo, key = supply_table(RUNS / "supply.txt")
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=SIZE)
    upper.plot(time, vpo, color="tab:red")
    upper.set_ylabel("i_vpo (mA)")
    lower.plot(time, vdd, color="tab:blue")
    lower.set_ylabel("i_vdd (mA)")
    lower.set_xlabel("time (ns)")
    for axes in (upper, lower):
        axes.axvline(key, color="0.5", linewidth=0.8, linestyle=":")
        axes.grid(alpha=0.3)
    upper.set_title("Supply currents, keyed at typical, +6 MHz, means over each reference cycle", fontsize=9)
    return finish(figure, "runs/supply.txt", "datasheet_supply.png")


def plot_power():
    found = power_sweep(RUNS / "power.txt")
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=SIZE)
    for corner in CORNERS:
        codes = sorted(found[corner])
        upper.plot(codes, [found[corner][code][0] for code in codes], marker="o", color=COLOURS[corner], label=corner)
        lower.plot(codes, [found[corner][code][1] for code in codes], marker="o", color=COLOURS[corner])
    upper.set_ylabel("output (dBm)")
    lower.set_ylabel("efficiency (%)")
    lower.set_xlabel("pwr[2:0]")
    for axes in (upper, lower):
        axes.grid(alpha=0.3)
    upper.legend(fontsize=8)
    upper.set_title("Locked output over the power code, +6 MHz, extracted core", fontsize=9)
    return finish(figure, "runs/power.txt", "datasheet_power.png")


def main():
    failed = []
    for plot in (plot_phase, plot_bank, plot_trim, plot_supply, plot_power):
        try:
            written = plot()
        except RecordError as error:
            failed.append(f"{plot.__name__}: {error}")
            continue
        print(f"{written.relative_to(ROOT)}: {written.stat().st_size} bytes")
    for message in failed:
        print(f"not plotted: {message}", file=sys.stderr)
    if failed:
        sys.exit(1)


if __name__ == "__main__":
    main()
