import os
import resource

import numpy as np

from benches import transmit
from bigilt import measure, post

TABLE = "supply_table.txt"
SETTLE_SHARE = 0.05


def cycle_means(time, value, edges):
    """Time average of value between successive edges, trapezoidal on the simulator's own steps."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2:
        raise measure.MeasureError("fewer than two edges")
    if np.any(np.diff(edges) <= 0):
        raise measure.MeasureError("edges do not increase")
    if time.size < 2 or edges[0] < time[0] or edges[-1] > time[-1]:
        raise measure.MeasureError("edges outside the waveform")
    grid = np.union1d(time, edges)
    level = np.interp(grid, time, value)
    integral = np.concatenate([[0.0], np.cumsum(np.diff(grid) * (level[1:] + level[:-1]) / 2)])
    at_edges = integral[np.searchsorted(grid, edges)]
    return np.diff(at_edges) / np.diff(edges)


def main():
    folder = post.run_dir()
    vdd, vpo = post.corner_value("VDD"), post.corner_value("VPO")
    if "SIGNOFF_OFFSET_MHZ" not in os.environ:
        raise measure.MeasureError("SIGNOFF_OFFSET_MHZ is not set")
    offset = float(os.environ["SIGNOFF_OFFSET_MHZ"]) * 1e6

    # One keyed run, as tx runs it
    code, f0, lm, current, _ = transmit.prepare(folder, offset)
    key = transmit.PREROLL
    stop = key + transmit.TX_KEYED[0]
    wave = transmit.keyed(folder, code, lm, current, [key], stop)
    time = wave["time"]
    before = transmit.corrected(time, wave["vr"], (key - transmit.BEFORE_KEY, key))
    post.emit("offset_mhz", (before - f0) / 1e6)

    # Means over each reference cycle
    edges = measure.rising_crossings(time, wave["vr"])
    edges = edges[edges <= stop]
    vdd_current = cycle_means(time, wave["ivdd"], edges)
    vpo_current = cycle_means(time, wave["ivpo"], edges)
    starts = edges[:-1]
    np.savetxt(folder / TABLE, np.column_stack([starts * 1e9, vdd_current * 1e3, vpo_current * 1e3]),
               fmt=["%8.3f", "%8.4f", "%8.4f"],
               header="time (ns), cycle start  i_vdd (mA)  i_vpo (mA), means over each reference cycle, "
                      f"key at {key * 1e9:.0f} ns")

    # Before the key and over the final window
    for name, start, end in (("before", key - transmit.BEFORE_KEY, key),
                             ("keyed", stop - transmit.FINAL_WINDOW, stop)):
        drawn_vdd = measure.mean(time, wave["ivdd"], start, end)
        drawn_vpo = measure.mean(time, wave["ivpo"], start, end)
        post.emit(f"i_vdd_{name}_ma", drawn_vdd * 1e3)
        post.emit(f"i_vpo_{name}_ma", drawn_vpo * 1e3)
        post.emit(f"power_{name}_mw", (vdd * drawn_vdd + vpo * drawn_vpo) * 1e3)
    load = measure.mean_power(time, wave["vo"], 200.0, stop - transmit.FINAL_WINDOW, stop)
    post.emit("pout_dbm", measure.dbm(load))

    # Inrush and settling of the vpo current after the key
    after = starts >= key
    final = measure.mean(time, wave["ivpo"], stop - transmit.FINAL_WINDOW, stop)
    post.emit("i_vpo_peak_ma", float(np.max(vpo_current[after])) * 1e3)
    settle = measure.settle_time(starts[after], vpo_current[after], final, SETTLE_SHARE * abs(final))
    post.emit("i_vpo_settle_ns", (settle - key) * 1e9)


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, KeyError) as error:
        post.fail(str(error))
    finally:
        used = resource.getrusage(resource.RUSAGE_CHILDREN)
        post.emit("cpu_s", used.ru_utime + used.ru_stime)
