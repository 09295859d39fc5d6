"""Adler's model of the injection-locked PO.

    d(phi)/dt = 2 pi (f1 - f0) - 2 pi f_L sin(phi),    f_L = f0 I_inj / (2 Q I_T)

phi is the PO's phase behind the reference, f1 the reference, f0 the PO's free-running frequency
and f_L the single-sided lock range.

A PO that starts at the keying edge is locked while its swing is still small, where the injection
weighs more. Its envelope A and phase follow the tank's narrow-band equations, with a van der Pol
limit to the growth rate sigma of the small-signal negative conductance:

    dA/dt   = sigma A (1 - (A / A_s)^2) + 2 pi f_L A_s cos(phi)
    dphi/dt = 2 pi (f1 - f0(t, A)) - 2 pi f_L (A_s / A) sin(phi)

A_s is the free-running swing, at which the second equation is Adler's. f0 depends on the swing,
because a PO that is still growing runs at its small-signal frequency.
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


def envelope_trajectory(offset, f_lock, growth, start_share, stop, drift=None, points=4001):
    """Swing, as a share of the free-running swing, and phase from the keying edge.

    offset is f1 - f0 with f0 settled, and drift(t, share) what f0 lies above its settled value at
    time t and that share of the free-running swing. The PO starts at start_share of its
    free-running swing, in phase with the injection.
    """
    if f_lock <= 0 or growth <= 0 or stop <= 0 or not 0 < start_share < 1:
        raise AdlerError("the lock range, growth rate and stop must be positive, the start share in (0, 1)")
    drift = drift or (lambda _, __: 0.0)

    def slope(time, state):
        share, phi = state
        return [growth * share * (1 - share ** 2) + 2 * math.pi * f_lock * math.cos(phi),
                2 * math.pi * (offset - drift(time, share)) - 2 * math.pi * f_lock * math.sin(phi) / share]

    time = np.linspace(0, stop, points)
    solution = solve_ivp(slope, (0, stop), [start_share, 0.0], t_eval=time, method="LSODA",
                         rtol=1e-8, atol=1e-10)
    if not solution.success:
        raise AdlerError(solution.message)
    return time, solution.y[0], solution.y[1]
