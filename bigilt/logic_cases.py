import math
from fractions import Fraction
from pathlib import Path

import numpy as np

from bigilt import bank_model, calibration

CODES = 1 << calibration.BITS
DIVIDE = calibration.DIVIDE
FS = 1e15  # the logic bench runs in whole fs, and the model gets the frequencies of those half periods
MHZ = 1e6


class CaseError(ValueError):
    pass


# CLOCKS

def half_period(frequency):
    """Half period in fs of the divided clock of a frequency in Hz, rounded to the fs."""
    if not math.isfinite(frequency) or frequency <= 0:
        raise CaseError(f"frequency {frequency} is not positive")
    return round(DIVIDE / 2 * FS / frequency)


def frequency(half):
    """Frequency in Hz ahead of the divider whose divided half period is half fs."""
    if half <= 0:
        raise CaseError(f"half period {half} fs is not positive")
    return DIVIDE / 2 * FS / half


def window_edges(opened, closed, first, half):
    """po_div edges in the window [opened, closed), the first at fs time first, then every half.

    Returns the count and whether an edge falls exactly on either end, where the bench cannot
    tell which side the controller takes.
    """
    if half <= 0 or closed <= opened or first < opened:
        raise CaseError("the window must close after it opens and the first edge not lie before it")
    ambiguous = first == opened
    if first >= closed:
        return 0, ambiguous
    span = closed - first
    ambiguous = ambiguous or span % half == 0
    return -(-span // half), ambiguous


def window_phase(opened, first, half):
    """Opening phase of a window in half periods, as the calibration model takes it."""
    phase = (first - opened) / half
    if not 0 <= phase < 1:
        raise CaseError(f"first edge {first - opened} fs after the window opened, half period {half} fs")
    return phase


# TABLES

def case_lines(path):
    """Line number, text and fields of every line of a case file that holds more than a comment."""
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if line:
            yield number, line, line.split()


def read_table(path):
    """f0 in Hz of every code from a file of lines 'code f0_MHz'."""
    values = {}
    for number, line, fields in case_lines(path):
        try:
            code, f0 = int(fields[0]), float(fields[1])
        except (IndexError, ValueError):
            raise CaseError(f"{path}:{number}: expected a code and a frequency, got {line!r}") from None
        if len(fields) != 2 or not 0 <= code < CODES or code in values:
            raise CaseError(f"{path}:{number}: bad or repeated code in {line!r}")
        if not math.isfinite(f0) or f0 <= 0:
            raise CaseError(f"{path}:{number}: frequency {f0} is not positive")
        values[code] = f0 * MHZ
    if len(values) != CODES:
        raise CaseError(f"{path}: {len(values)} codes, {CODES} needed")
    return np.array([values[code] for code in range(CODES)])


def read_power_up(path):
    """bias_ok's time and the ref_div edges of a recorded power-up, in fs from ref_ok's rise.

    Lines are 'bias_ok T', 'ref_ok 0' and 'edge T LEVEL' with T in ns; the edges must rise and fall
    in turn, from ref_div low.
    """
    bias_ok, reference, edges = None, None, []
    for number, line, fields in case_lines(path):
        try:
            if fields[0] == "edge" and len(fields) == 3:
                edges.append((round(float(fields[1]) * 1e6), int(fields[2])))
            elif fields[0] in ("bias_ok", "ref_ok") and len(fields) == 2:
                value = round(float(fields[1]) * 1e6)
                bias_ok, reference = (value, reference) if fields[0] == "bias_ok" else (bias_ok, value)
            else:
                raise ValueError
        except ValueError:
            raise CaseError(f"{path}:{number}: cannot read {line!r}") from None
    if bias_ok is None or reference != 0 or not edges:
        raise CaseError(f"{path}: bias_ok, ref_ok at 0 and at least one edge are needed")
    times = [time for time, _ in edges]
    levels = [level for _, level in edges]
    if times != sorted(times) or len(set(times)) != len(times):
        raise CaseError(f"{path}: edge times must rise")
    if levels != [(index + 1) % 2 for index in range(len(levels))]:
        raise CaseError(f"{path}: edges must rise and fall in turn from ref_div low")
    return bias_ok, edges


def read_crossings(path):
    """Crossing name to (f0 of codes 0, 64 and 127, largest step, smallest step), all in Hz."""
    rows = {}
    for number, line, fields in case_lines(path):
        try:
            values = [float(field) * MHZ for field in fields[1:]]
        except ValueError:
            raise CaseError(f"{path}:{number}: unreadable figure in {line!r}") from None
        if len(values) != 5 or not all(math.isfinite(value) and value > 0 for value in values):
            raise CaseError(f"{path}:{number}: expected a name and five positive figures")
        rows[fields[0]] = tuple(values)
    if not rows:
        raise CaseError(f"{path}: no crossing")
    return rows


def crossing_table(typical, row, tolerance=0.1 * MHZ):
    """The typical table stretched piecewise linearly onto a crossing's codes 0, 64 and 127.

    The stretch keeps the typical table's carries, and the result must show the crossing's
    largest and smallest steps within the tolerance.
    """
    f_0, f_64, f_127, step_max, step_min = row
    table = np.empty(CODES)
    upper = (f_0 - f_64) / (typical[0] - typical[64])
    lower = (f_64 - f_127) / (typical[64] - typical[127])
    table[:65] = f_64 + (typical[:65] - typical[64]) * upper
    table[64:] = f_64 + (typical[64:] - typical[64]) * lower
    steps = table[:-1] - table[1:]
    if abs(steps.max() - step_max) > tolerance or abs(steps.min() - step_min) > tolerance:
        raise CaseError(
            f"stretched steps {steps.max() / MHZ:.3f} to {steps.min() / MHZ:.3f} MHz miss the crossing's "
            f"{step_max / MHZ:.3f} to {step_min / MHZ:.3f} MHz")
    return table


def model_table(typical, seed, mismatch=0.01, shift=0.04):
    """A table from the capacitor model fitted to the typical table's measured codes, with every
    bit's weight and the whole table moved at random.
    """
    codes = np.array(bank_model.MEASURED)
    model = bank_model.fit(codes, typical[codes])
    generator = np.random.default_rng(seed)
    weights = model.weights * (1 + mismatch * generator.standard_normal(calibration.BITS))
    weights[0] = 1.0
    scale = 1 + shift * generator.uniform(-1, 1)
    return bank_model.BankModel(weights, model.quadratic / scale ** 2).table()


def counted_half(reference_half, cycles, count):
    """po_div half period in fs for which a window of cycles spans count edges, rounded up.

    Rounding up leaves the window a shade short of the count. For a whole count, only a window
    that opens within a few parts per million of a half period after an edge then holds one
    fewer, and a count of K + 1/2 holds K + 1 or K by the window's phase.
    """
    count = Fraction(count)
    if count <= 0 or reference_half <= 0 or cycles <= 0:
        raise CaseError("the count, the reference's half period and the cycles must be positive")
    return math.ceil(2 * cycles * reference_half / count)
