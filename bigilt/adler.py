"""Adler's model of the injection-locked PO.

    d(phi)/dt = 2 pi (f1 - f0) - 2 pi f_L sin(phi),    f_L = f0 I_inj / (2 Q I_T)

phi is the PO's phase behind the reference, f1 the reference, f0 the PO's free-running frequency
and f_L the single-sided lock range.
"""

import math

import numpy as np
from scipy.integrate import solve_ivp


class AdlerError(ValueError):
    pass


def lock_range(f0, loaded_q, injection_ratio):
    """Single-sided lock range f_L for an injection current I_inj / I_T of injection_ratio."""
    if f0 <= 0 or loaded_q <= 0 or injection_ratio <= 0:
        raise AdlerError("f0, the loaded Q and the injection ratio must be positive")
    return f0 * injection_ratio / (2 * loaded_q)


def locked_phase(offset, f_lock):
    """Stable phase for a reference offset f1 - f0, or None when it lies outside the lock range."""
    if abs(offset) > f_lock:
        return None
    return math.asin(offset / f_lock)


def trajectory(offset, f_lock, start_phase, stop, points=2001):
    """Phase over time from start_phase, in radians."""
    if f_lock <= 0 or stop <= 0:
        raise AdlerError("the lock range and the stop time must be positive")

    def slope(_, phi):
        return 2 * math.pi * offset - 2 * math.pi * f_lock * np.sin(phi)

    time = np.linspace(0, stop, points)
    solution = solve_ivp(slope, (0, stop), [start_phase], t_eval=time, rtol=1e-9, atol=1e-12)
    if not solution.success:
        raise AdlerError(solution.message)
    return time, solution.y[0]


def settling_time(offset, f_lock, start_phase, tolerance_deg=10.0, stop=1e-6):
    """Time after which the phase stays within tolerance of the locked phase, or None."""
    final = locked_phase(offset, f_lock)
    if final is None:
        return None
    time, phase = trajectory(offset, f_lock, start_phase, stop)

    # The phase may settle a whole turn away from its start.
    error = np.degrees(np.angle(np.exp(1j * (phase - final))))
    outside = np.nonzero(np.abs(error) > tolerance_deg)[0]
    if outside.size == 0:
        return 0.0
    if outside[-1] == len(time) - 1:
        return None
    return float(time[outside[-1] + 1])
