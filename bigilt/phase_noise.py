"""Phase noise estimates of the free-running PO and reference and of the injection-locked output.

Each oscillator is a tank of capacitance C and loaded Q driven by a white noise current density
i_n (single-sided, A/rtHz) at a fundamental amplitude V (peak):

    L(df) = i_n^2 R^2 / V^2 * (1 + (f0 / (2 Q df))^2),    R = Q / (2 pi f0 C)

which is Leeson's formula with F = i_n^2 R / 4kT and P = V^2 / 2R, and whose 1/df^2 part equals
the impulse-sensitivity form Gamma_rms^2 i_n^2 / (2 (C V)^2 (2 pi df)^2) of a sinusoid. The locked
output follows the reference through the first-order low-pass of the linearised Adler equation,
with its corner at f_L cos(phi), and the PO through the complementary high-pass.
"""

import math
import re

import numpy as np

from bigilt import adler

BOLTZMANN = 1.380649e-23
GAMMA_RMS_SINE = 1 / math.sqrt(2)


class PhaseNoiseError(ValueError):
    pass


def _positive(**values):
    for name, value in values.items():
        try:
            array = np.asarray(value, dtype=float)
        except (TypeError, ValueError):
            raise PhaseNoiseError(f"{name} is not a number: {value!r}") from None
        if array.size == 0 or not np.all(np.isfinite(array)) or np.any(array <= 0):
            raise PhaseNoiseError(f"{name} must be finite and positive, got {value!r}")


def _dbc(ratio):
    return 10 * np.log10(ratio)


# FREE-RUNNING OSCILLATOR

def leeson(noise_factor, signal_power, loaded_q, f0, offset, temperature=290.0):
    """Leeson's single-sideband phase noise in dBc/Hz, with no flicker corner."""
    _positive(noise_factor=noise_factor, signal_power=signal_power, loaded_q=loaded_q, f0=f0,
              offset=offset, temperature=temperature)
    offset = np.asarray(offset, dtype=float)
    floor = 2 * noise_factor * BOLTZMANN * temperature / signal_power
    return _dbc(floor * (1 + (f0 / (2 * loaded_q * offset)) ** 2))


def tank_resistance(capacitance, loaded_q, f0):
    _positive(capacitance=capacitance, loaded_q=loaded_q, f0=f0)
    return loaded_q / (2 * math.pi * f0 * capacitance)


def free_running(noise_density, capacitance, loaded_q, amplitude, f0, offset):
    """Leeson's formula with the noise given as a current density into the tank, in dBc/Hz."""
    _positive(noise_density=noise_density, amplitude=amplitude)
    resistance = tank_resistance(capacitance, loaded_q, f0)
    # F and P are formed at 290 K, and the temperature cancels in Leeson's 2FkT/P.
    noise_factor = np.asarray(noise_density, dtype=float) ** 2 * resistance / (4 * BOLTZMANN * 290.0)
    return leeson(noise_factor, amplitude ** 2 / (2 * resistance), loaded_q, f0, offset)


def impulse_sensitivity(noise_density, capacitance, amplitude, offset, gamma_rms=GAMMA_RMS_SINE):
    """The 1/df^2 region from the impulse sensitivity function, in dBc/Hz."""
    _positive(noise_density=noise_density, capacitance=capacitance, amplitude=amplitude, offset=offset,
              gamma_rms=gamma_rms)
    charge = capacitance * amplitude
    offset = np.asarray(offset, dtype=float)
    density = np.asarray(noise_density, dtype=float) ** 2
    return _dbc(gamma_rms ** 2 * density / (2 * charge ** 2 * (2 * math.pi * offset) ** 2))


# RESONATOR SEEN FROM ITS TERMINALS

def terminal_capacitance(frequency, motional_inductance, motional_capacitance):
    """C0 and the circuit together, from the frequency at which they tune the motional branch."""
    _positive(frequency=frequency, motional_inductance=motional_inductance,
              motional_capacitance=motional_capacitance)
    excess = (2 * math.pi * frequency) ** 2 * motional_inductance - 1 / motional_capacitance
    if excess <= 0:
        raise PhaseNoiseError("the frequency lies at or below the motional branch's series resonance")
    return 1 / excess


def resonator_capacitance(terminal, motional):
    """Capacitance of the parallel tank that stores the resonator's energy at its terminals.

    A charge put on the terminals moves the oscillation by Cm / (Cm + C_T) of what it would move
    in a plain tank of C_T, so the resonator acts as C_T (1 + C_T / Cm), which is also half the
    slope of its terminal susceptance.
    """
    _positive(terminal=terminal, motional=motional)
    return terminal * (1 + terminal / motional)


def motional_loss_density(resistance, terminal, frequency, temperature):
    """Noise current of the motional resistance at the terminals, at the carrier, in A/rtHz."""
    _positive(resistance=resistance, terminal=terminal, frequency=frequency, temperature=temperature)
    return math.sqrt(4 * BOLTZMANN * temperature * resistance) * 2 * math.pi * frequency * terminal


def resonator_loaded_q(frequency, motional_inductance, motional_resistance, circuit_resistance):
    """Q of the motional branch with the circuit's series loss added."""
    _positive(frequency=frequency, motional_inductance=motional_inductance,
              motional_resistance=motional_resistance)
    if not math.isfinite(circuit_resistance) or circuit_resistance < 0:
        raise PhaseNoiseError(f"circuit resistance must be finite and not negative, got {circuit_resistance!r}")
    return 2 * math.pi * frequency * motional_inductance / (motional_resistance + circuit_resistance)


# NOISE DENSITY AT AN OFFSET

def sideband_density(samples, offset):
    """Noise current density for an offset, the power mean of both sides of the carrier.

    samples maps a signed offset in Hz (0 for the carrier) to a density. Between samples the
    density is interpolated linearly in frequency; outside them it is not extrapolated.
    """
    if not samples:
        raise PhaseNoiseError("no noise density samples")
    points = np.array(sorted(samples), dtype=float)
    values = np.array([samples[key] for key in sorted(samples)], dtype=float)
    _positive(noise_density=values)
    offset = np.atleast_1d(np.asarray(offset, dtype=float))
    _positive(offset=offset)
    if np.any(offset > points[-1]) or np.any(-offset < points[0]):
        raise PhaseNoiseError(f"offsets beyond the sampled {points[0]:g} to {points[-1]:g} Hz")
    above = np.interp(offset, points, values)
    below = np.interp(-offset, points, values)
    return np.sqrt((above ** 2 + below ** 2) / 2)


# INJECTION LOCK

def injection_ratio(injection_conductance, reference_amplitude, po_amplitude, capacitance, loaded_q, f0):
    """I_inj / I_osc: the injected current at the reference's amplitude over the PO's tank current."""
    _positive(injection_conductance=injection_conductance, reference_amplitude=reference_amplitude,
              po_amplitude=po_amplitude)
    oscillator_current = po_amplitude / tank_resistance(capacitance, loaded_q, f0)
    return injection_conductance * reference_amplitude / oscillator_current


def lock_corner(f0, loaded_q, ratio, offset):
    """Corner f_L cos(phi) of the locked phase's response, with f_L and phi from the Adler model."""
    try:
        f_lock = adler.lock_range(f0, loaded_q, ratio)
    except adler.AdlerError as error:
        raise PhaseNoiseError(str(error)) from error
    phase = adler.locked_phase(offset, f_lock)
    if phase is None:
        raise PhaseNoiseError(f"an offset of {offset / 1e6:g} MHz lies outside the lock range of {f_lock / 1e6:g} MHz")
    return f_lock, phase, f_lock * math.cos(phase)


def locked(reference_dbc, po_dbc, offset, corner):
    """Phase noise of the locked output in dBc/Hz: the reference low-passed and the PO high-passed."""
    _positive(offset=offset, corner=corner)
    for name, value in (("reference", reference_dbc), ("po", po_dbc)):
        if not np.all(np.isfinite(np.asarray(value, dtype=float))):
            raise PhaseNoiseError(f"{name} phase noise must be finite")
    low_pass = 1 / (1 + (np.asarray(offset, dtype=float) / corner) ** 2)
    reference = 10 ** (np.asarray(reference_dbc, dtype=float) / 10)
    po = 10 ** (np.asarray(po_dbc, dtype=float) / 10)
    return _dbc(low_pass * reference + (1 - low_pass) * po)


# FIGURES PRINTED BY THE DECKS

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
OFFSET_NAME = re.compile(r"^in_(above|below)_([0-9]+)meg_pa$")


def read_figures(text, required):
    """Every 'name = number' line of a run log; each required name must be there exactly once."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise PhaseNoiseError(f"figure {name} is not a number: {value!r}") from None
        if not math.isfinite(number):
            raise PhaseNoiseError(f"figure {name} is not finite: {value!r}")
        if name in figures:
            raise PhaseNoiseError(f"figure {name} is printed twice")
        figures[name] = number
    missing = [name for name in required if name not in figures]
    if missing:
        raise PhaseNoiseError(f"figures missing: {', '.join(missing)}")
    return figures


def density_samples(figures):
    """The noise density sweep of a deck, as signed offset in Hz to A/rtHz."""
    if "in_carrier_pa" not in figures:
        raise PhaseNoiseError("the noise sweep has no carrier figure")
    samples = {0.0: figures["in_carrier_pa"] * 1e-12}
    for name, value in figures.items():
        match = OFFSET_NAME.match(name)
        if match:
            side, megahertz = match.groups()
            samples[(1 if side == "above" else -1) * float(megahertz) * 1e6] = value * 1e-12
    if len(samples) < 3:
        raise PhaseNoiseError("the noise sweep holds no offsets on either side")
    return samples


# CURVES WRITTEN BY THE RECORD

CURVE_COLUMNS = ("offset_hz", "po_dbc", "reference_dbc", "locked_dbc")


def read_curves(path):
    """The record's curves as corner to column to array; every row complete and finite."""
    try:
        with open(path) as handle:
            lines = [line.strip() for line in handle if line.strip() and not line.startswith("#")]
    except OSError as error:
        raise PhaseNoiseError(f"cannot read {path}: {error}") from error
    if not lines or lines[0].split(",") != ["corner", *CURVE_COLUMNS]:
        raise PhaseNoiseError(f"{path}: no header corner,{','.join(CURVE_COLUMNS)}")
    curves = {}
    for line in lines[1:]:
        fields = line.split(",")
        if len(fields) != len(CURVE_COLUMNS) + 1:
            raise PhaseNoiseError(f"{path}: unparsed row {line!r}")
        try:
            values = [float(field) for field in fields[1:]]
        except ValueError:
            raise PhaseNoiseError(f"{path}: unparsed row {line!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise PhaseNoiseError(f"{path}: value that is not finite in {line!r}")
        columns = curves.setdefault(fields[0], {name: [] for name in CURVE_COLUMNS})
        for name, value in zip(CURVE_COLUMNS, values):
            columns[name].append(value)
    if not curves:
        raise PhaseNoiseError(f"{path}: no rows")
    return {corner: {name: np.array(values) for name, values in columns.items()} for corner, columns in curves.items()}
