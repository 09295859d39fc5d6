"""Capacitor model of the bank: the tuning table from a few measured codes.

The tank's capacitance is C0 + Cu x, where x is the code's weight in units of the LSB slice,
x = sum of b_k w_k with w_0 = 1, so each bit's own weight (its mismatch included) is fitted. The
PO's swing moves its device capacitance with the code, which a quadratic term takes up:

    1 / f^2 = q0 + q1 x + q2 x^2
"""

import numpy as np

BITS = 7
CODES = 1 << BITS

# Both ends, each bit alone and each bit missing, and the three largest carries.
MEASURED = (0, 1, 2, 4, 8, 16, 31, 32, 63, 64, 95, 96, 111, 119, 123, 125, 126, 127)


class FitError(ValueError):
    pass


def bits(codes):
    codes = np.asarray(codes)
    return (codes[:, None] >> np.arange(BITS)) & 1


class BankModel:
    def __init__(self, weights, quadratic):
        self.weights = np.asarray(weights, float)
        self.quadratic = np.asarray(quadratic, float)

    def frequency(self, codes):
        x = bits(codes) @ self.weights
        return np.polyval(self.quadratic, x) ** -0.5

    def table(self):
        return self.frequency(np.arange(CODES))


def _model(parameters, rows):
    weights = np.concatenate([[1.0], parameters[:BITS - 1]])
    return np.polyval(parameters[BITS - 1:], rows @ weights) ** -0.5


def fit(codes, frequencies, iterations=100):
    """Least-squares fit (Levenberg-Marquardt) of the weights and q0 to q2 to measured codes."""
    codes = np.asarray(codes, int)
    frequencies = np.asarray(frequencies, float)
    if codes.shape != frequencies.shape or len(set(codes.tolist())) != len(codes):
        raise FitError("codes and frequencies must pair up, each code once")
    if len(codes) < BITS + 3 or not np.all(np.isfinite(frequencies)) or np.any(frequencies <= 0):
        raise FitError(f"{len(codes)} usable codes, at least {BITS + 3} needed")
    rows = bits(codes)
    for bit in range(BITS):
        if len(set(rows[:, bit])) < 2:
            raise FitError(f"bit {bit} is never toggled among the measured codes")

    # Start from binary weights and a straight line in 1/f^2, in units that keep the terms near 1.
    scale = frequencies.mean()
    measured = frequencies / scale
    start = 2.0 ** np.arange(1, BITS)
    x = rows @ np.concatenate([[1.0], start])
    parameters = np.concatenate([start, np.polyfit(x, measured ** -2, 2)])

    damping = 1e-3
    error = _model(parameters, rows) - measured
    for _ in range(iterations):
        jacobian = np.empty((len(codes), len(parameters)))
        for index, value in enumerate(parameters):
            delta = 1e-7 * max(1.0, abs(value))
            shift = np.zeros_like(parameters)
            shift[index] = delta
            jacobian[:, index] = (_model(parameters + shift, rows) - _model(parameters - shift, rows)) / (2 * delta)
        normal = jacobian.T @ jacobian
        step = np.linalg.solve(normal + damping * np.diag(np.diag(normal)), -jacobian.T @ error)
        trial = parameters + step
        trial_error = _model(trial, rows) - measured
        if np.sum(trial_error ** 2) < np.sum(error ** 2):
            parameters, error = trial, trial_error
            damping *= 0.3
        else:
            damping *= 10
    if not np.all(np.isfinite(parameters)):
        raise FitError("the fit diverged")

    # Back to hertz: 1/f^2 scales by 1/scale^2.
    weights = np.concatenate([[1.0], parameters[:BITS - 1]])
    return BankModel(weights, parameters[BITS - 1:] / scale ** 2)
