"""Calibration model: both-edge counts of po_div over windows of ref_div, and the code search.

A window is N ref_div cycles, 32 N / f1 long. po_div has an edge every 16 / f0, so a window holds
2 N f0 / f1 edges, rounded up or down by the phase at which it opens. A count above 2 N means
f0 is above f1, and a larger code adds capacitance, so the trial bit is kept.
"""

import math
from dataclasses import dataclass, field

import numpy as np

BITS = 7
DIVIDE = 32

# Controller timing in ref_div cycles
WINDOW = 1900
WAIT = 1500     # first window only after a starting reference's fast ref_div has passed
SETTLE = 16     # PO and prescalers settle on a new trial code
READ = 10       # window end to decision: both synchronisers, four quiet cycles, the next code
RELEASE = 2     # reset synchroniser
DRAIN = 16      # window end to the error, when the counters have not stopped by then

# Half-counts that f0 is trimmed above f1. In bigilt_analog the injection foot moves f0 by 0.0 to
# -0.7 MHz at the key and the reference moves by up to +0.13 MHz, and of the offsets that the trim
# bench scans, 0 gives the smallest worst trim error over the three corners.
OFFSET = 0


class CalibrationError(ValueError):
    pass


def edge_count(f0, f1, cycles, phase):
    """Edges of po_div in one window, the first one phase half-periods after the window opens."""
    if f0 <= 0 or f1 <= 0 or cycles <= 0 or not 0 <= phase < 1:
        raise CalibrationError("frequencies and cycles must be positive and the phase in [0, 1)")
    window = DIVIDE * cycles / f1
    half_period = DIVIDE / 2 / f0
    return max(0, math.ceil(window / half_period - phase))


def cycles_to_ready(windows, cycles=WINDOW, wait=WAIT):
    """ref_div cycles from bias_ok to ready, at most, for a search that counted this many windows."""
    if windows < 1 or cycles <= 0 or wait < 0:
        raise CalibrationError("a search counts at least one window of a positive length")
    return RELEASE + wait + windows * (SETTLE + cycles + READ)


@dataclass
class Search:
    code: int | None
    windows: int
    trials: list = field(default_factory=list)  # (code, count, kept), kept None where an error ended it
    error: bool = False


def target(cycles, offset=0):
    return 2 * cycles + offset


def count_bounds(cycles):
    """Lowest and highest legitimate counts of a window, 0.85 and 1.16 of 2 N rounded inwards.

    Any code at any corner with the coil within 5% counts 0.868 to 1.153 of 2 N. A count outside
    means a PO or a prescaler that has stopped or runs wild, and the search ends in an error.
    """
    if cycles <= 0:
        raise CalibrationError("a window has a positive number of cycles")
    return (170 * cycles + 99) // 100, 232 * cycles // 100


def search(table, f1, cycles, phases, offset=0):
    """Seven decisions from the top bit, then the nearer of the last kept and last rejected trials.

    table gives f0 for every code, and phases the opening phase of each window in turn. A count
    above 2 N + offset keeps the trial bit. A count outside count_bounds ends the search at once
    with error set and no code.
    """
    table = np.asarray(table, float)
    if table.shape != (1 << BITS,) or not np.all(np.isfinite(table)) or np.any(table <= 0):
        raise CalibrationError(f"the tuning table must hold {1 << BITS} positive frequencies")
    phases = iter(phases)
    aim = target(cycles, offset)
    lowest, highest = count_bounds(cycles)
    result = Search(code=0, windows=0)

    def count(code):
        result.windows += 1
        try:
            phase = next(phases)
        except StopIteration:
            raise CalibrationError("fewer window phases than windows") from None
        counted = edge_count(table[code], f1, cycles, phase)
        if not lowest <= counted <= highest:
            result.error = True
        return counted

    def failed(trial, counted):
        result.trials.append((trial, counted, None))
        result.code = None
        return result

    code, kept, rejected = 0, None, None
    for bit in reversed(range(BITS)):
        trial = code | 1 << bit
        counted = count(trial)
        if result.error:
            return failed(trial, counted)
        keep = counted > aim
        result.trials.append((trial, counted, keep))
        if keep:
            code, kept = trial, counted
        else:
            rejected = counted

    # Both neighbours of f1 are counted by now, except code 0 when no bit was kept.
    if rejected is None:
        result.code = code
        return result
    if kept is None:
        kept = count(0)
        if result.error:
            return failed(0, kept)
        result.trials.append((0, kept, True))
    if abs(rejected - aim) < abs(kept - aim):
        code += 1
    result.code = code
    return result
