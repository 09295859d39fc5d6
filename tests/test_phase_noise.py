import math

import numpy as np
import pytest

from bigilt import adler, phase_noise

BOLTZMANN = 1.380649e-23


# LEESON

def test_leeson_textbook_case():
    # f0 1 GHz, loaded Q 20, 1 mW in the tank, F = 1, 290 K, 100 kHz off:
    # 2kT/P = 8.008e-18 (-170.96 dB), (f0 / 2 Q df)^2 = 250^2 = 62500 (+47.96 dB), so -123.0 dBc/Hz.
    assert phase_noise.leeson(1.0, 1e-3, 20, 1e9, 100e3) == pytest.approx(-123.006, abs=0.01)

    # 100 MHz off lies on the floor, 2kT/P times 1.0625
    assert phase_noise.leeson(1.0, 1e-3, 20, 1e9, 100e6) == pytest.approx(-170.70, abs=0.01)


def test_noise_factor_and_power_scale_as_leeson():
    base = phase_noise.leeson(1.0, 1e-3, 20, 1e9, 100e3)
    assert phase_noise.leeson(2.0, 1e-3, 20, 1e9, 100e3) == pytest.approx(base + 3.0103, abs=1e-3)
    assert phase_noise.leeson(1.0, 2e-3, 20, 1e9, 100e3) == pytest.approx(base - 3.0103, abs=1e-3)
    assert phase_noise.leeson(1.0, 1e-3, 40, 1e9, 100e3) == pytest.approx(base - 6.0206, abs=1e-3)


def test_tank_noise_alone_is_the_textbook_case():
    # The same case as a tank: R from the Q and C, the tank's own 4kT/R, and 1 mW at the amplitude.
    capacitance = 1e-12
    resistance = phase_noise.tank_resistance(capacitance, 20, 1e9)
    assert resistance == pytest.approx(20 / (2 * math.pi * 1e9 * 1e-12))
    density = math.sqrt(4 * BOLTZMANN * 290 / resistance)
    amplitude = math.sqrt(2 * resistance * 1e-3)
    found = phase_noise.free_running(density, capacitance, 20, amplitude, 1e9, 100e3)
    assert found == pytest.approx(-123.006, abs=0.01)


# IMPULSE SENSITIVITY

def test_impulse_sensitivity_known_answer():
    # 10 pA/rtHz on 1 pF at 1 V, 1 MHz off: 0.5 x 1e-22 / (2 x 1e-24 x (2 pi 1e6)^2) = 6.33e-13
    assert phase_noise.impulse_sensitivity(10e-12, 1e-12, 1.0, 1e6) == pytest.approx(-121.98, abs=0.01)


def test_impulse_sensitivity_matches_leeson_below_the_corner():
    for offset in (10e3, 100e3, 1e6):
        leeson = phase_noise.free_running(20e-12, 1.4e-12, 2.7, 0.9, 1.9e9, offset)
        impulse = phase_noise.impulse_sensitivity(20e-12, 1.4e-12, 0.9, offset)
        assert leeson == pytest.approx(impulse, abs=0.01)

    # Past f0 / 2Q Leeson's floor takes over and the two part.
    far = 300e6
    assert phase_noise.free_running(20e-12, 1.4e-12, 2.7, 0.9, 1.9e9, far) > \
        phase_noise.impulse_sensitivity(20e-12, 1.4e-12, 0.9, far) + 1.0


# RESONATOR

def test_resonator_capacitance_is_half_the_susceptance_slope():
    terminal, motional, inductance = 0.8e-12, 26e-15, 0.28e-6
    frequency = math.sqrt((1 / motional + 1 / terminal) / inductance) / (2 * math.pi)
    assert phase_noise.terminal_capacitance(frequency, inductance, motional) == pytest.approx(terminal, rel=1e-9)

    def susceptance(omega):
        return omega * terminal - 1 / (omega * inductance - 1 / (omega * motional))

    omega, step = 2 * math.pi * frequency, 2 * math.pi * 1e3
    slope = (susceptance(omega + step) - susceptance(omega - step)) / (2 * step)
    assert phase_noise.resonator_capacitance(terminal, motional) == pytest.approx(slope / 2, rel=1e-6)
    assert phase_noise.resonator_capacitance(terminal, motional) == pytest.approx(25.415e-12, rel=1e-4)


def test_motional_loss_density_known_answer():
    # sqrt(4 k 300 K x 3.2 ohm) = 0.2302 nV/rtHz, over 1 / (2 pi 1.9 GHz x 0.8 pF) = 104.7 ohm
    found = phase_noise.motional_loss_density(3.2, 0.8e-12, 1.9e9, 300.0)
    assert found == pytest.approx(2.199e-12, rel=1e-3)


def test_resonator_loaded_q():
    assert phase_noise.resonator_loaded_q(1.9e9, 0.28e-6, 3.2, 0.0) == pytest.approx(1044.5, rel=1e-3)
    assert phase_noise.resonator_loaded_q(1.9e9, 0.28e-6, 3.2, 3.2) == pytest.approx(1044.5 / 2, rel=1e-3)


# DENSITY AT AN OFFSET

SAMPLES = {-1e6: 3e-12, 0.0: 4e-12, 1e6: 5e-12}


def test_sideband_density_is_the_power_mean_of_both_sides():
    assert phase_noise.sideband_density(SAMPLES, 1e6)[0] == pytest.approx(math.sqrt((25 + 9) / 2) * 1e-12)
    mirrored = {-key: value for key, value in SAMPLES.items()}
    assert phase_noise.sideband_density(mirrored, 1e6)[0] == pytest.approx(math.sqrt((25 + 9) / 2) * 1e-12)
    assert phase_noise.sideband_density(SAMPLES, 0.5e6)[0] == pytest.approx(math.sqrt((4.5 ** 2 + 3.5 ** 2) / 2) * 1e-12)


def test_sideband_density_refuses_offsets_beyond_the_samples():
    with pytest.raises(phase_noise.PhaseNoiseError):
        phase_noise.sideband_density(SAMPLES, 2e6)
    with pytest.raises(phase_noise.PhaseNoiseError):
        phase_noise.sideband_density({0.0: 4e-12, 1e6: 5e-12}, 0.5e6)
    with pytest.raises(phase_noise.PhaseNoiseError):
        phase_noise.sideband_density({}, 0.5e6)
    with pytest.raises(phase_noise.PhaseNoiseError):
        phase_noise.sideband_density({-1e6: 3e-12, 0.0: -4e-12, 1e6: 5e-12}, 0.5e6)


# LOCKED OUTPUT

CORNER = 10e6


@pytest.mark.parametrize("reference, po", [(-130.0, -100.0), (-100.0, -130.0)])
def test_locked_follows_the_reference_inside_and_the_po_outside(reference, po):
    assert phase_noise.locked(reference, po, CORNER / 1000, CORNER) == pytest.approx(reference, abs=0.01)
    assert phase_noise.locked(reference, po, CORNER * 1000, CORNER) == pytest.approx(po, abs=0.01)


@pytest.mark.parametrize("reference, po", [(-130.0, -120.0), (-120.0, -130.0)])
def test_locked_at_the_corner_is_the_mean_power(reference, po):
    expected = 10 * math.log10((10 ** (reference / 10) + 10 ** (po / 10)) / 2)
    found = phase_noise.locked(reference, po, CORNER, CORNER)
    assert found == pytest.approx(expected, abs=1e-9)
    assert min(reference, po) < found < max(reference, po)


def test_locked_response_is_first_order():
    # Reference silent beside the PO: a 20 dB/decade high-pass below the corner.
    near = phase_noise.locked(-300.0, -100.0, CORNER / 100, CORNER)
    nearer = phase_noise.locked(-300.0, -100.0, CORNER / 1000, CORNER)
    assert near - nearer == pytest.approx(20.0, abs=0.01)


# INJECTION LOCK

def test_lock_corner_of_the_adler_known_case():
    f_lock, phase, corner = phase_noise.lock_corner(1.9e9, 4, 0.05, 6e6)
    assert f_lock == pytest.approx(11.875e6)
    assert math.degrees(phase) == pytest.approx(30.35, abs=0.01)
    assert corner == pytest.approx(10.2477e6, rel=1e-4)
    assert phase_noise.lock_corner(1.9e9, 4, 0.05, -6e6)[2] == pytest.approx(corner)
    assert phase_noise.lock_corner(1.9e9, 4, 0.05, 2e6)[2] > corner


def test_injection_ratio_gives_a_lock_range_free_of_q():
    # f_L = f0 / 2Q x I_inj R / V = G V_ref / (4 pi C V_po), whatever the loaded Q
    conductance, reference, po, capacitance, f0 = 0.65e-3, 0.54, 0.89, 1.406e-12, 1.898e9
    expected = conductance * reference / (4 * math.pi * capacitance * po)
    for loaded_q in (2.7, 4.0):
        ratio = phase_noise.injection_ratio(conductance, reference, po, capacitance, loaded_q, f0)
        assert adler.lock_range(f0, loaded_q, ratio) == pytest.approx(expected, rel=1e-9)
    assert expected == pytest.approx(22.3e6, rel=1e-2)


def test_offset_outside_the_lock_range_fails():
    with pytest.raises(phase_noise.PhaseNoiseError):
        phase_noise.lock_corner(1.9e9, 4, 0.05, 13e6)
    with pytest.raises(phase_noise.PhaseNoiseError):
        phase_noise.lock_corner(1.9e9, 4, 0.0, 6e6)


# GARBLED INPUTS

@pytest.mark.parametrize("arguments", [
    (1.0, 0.0, 20, 1e9, 100e3),
    (1.0, -1e-3, 20, 1e9, 100e3),
    (1.0, 1e-3, 0, 1e9, 100e3),
    (math.nan, 1e-3, 20, 1e9, 100e3),
    (1.0, 1e-3, 20, 1e9, 0.0),
])
def test_leeson_refuses_garbled_inputs(arguments):
    with pytest.raises(phase_noise.PhaseNoiseError):
        phase_noise.leeson(*arguments)


def test_other_garbled_inputs_fail():
    with pytest.raises(phase_noise.PhaseNoiseError):
        phase_noise.free_running(20e-12, 1.4e-12, 2.7, 0.0, 1.9e9, 1e6)
    with pytest.raises(phase_noise.PhaseNoiseError):
        phase_noise.impulse_sensitivity(20e-12, 1.4e-12, 0.9, -1e6)
    with pytest.raises(phase_noise.PhaseNoiseError):
        phase_noise.locked(math.nan, -100.0, 1e6, CORNER)
    with pytest.raises(phase_noise.PhaseNoiseError):
        phase_noise.locked(-130.0, -100.0, 1e6, 0.0)
    with pytest.raises(phase_noise.PhaseNoiseError):
        phase_noise.terminal_capacitance(1.8e9, 0.28e-6, 26e-15)
    with pytest.raises(phase_noise.PhaseNoiseError):
        phase_noise.resonator_loaded_q(1.9e9, 0.28e-6, 3.2, -1.0)


# RUN LOGS

LOG = """\
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
xcore.slice_114_c1.c2                 0.787698
fourier_cos         =  1.88249e-09 from=  6.29657e-09 to=  1.47463e-08
f0_mhz = 1.8979455465e+03
amplitude_v = 8.9007785737e-01
in_carrier_pa = 1.8870503113e+01
in_above_5meg_pa = 1.8867585679e+01
in_below_5meg_pa = 1.8873444231e+01
"""


def test_read_figures_takes_name_number_lines_only():
    figures = phase_noise.read_figures(LOG, ["f0_mhz", "amplitude_v"])
    assert figures["f0_mhz"] == pytest.approx(1897.9455465)
    assert "fourier_cos" not in figures and "Doing" not in figures
    samples = phase_noise.density_samples(figures)
    assert samples == pytest.approx({0.0: 18.8705e-12, 5e6: 18.8676e-12, -5e6: 18.8734e-12}, rel=1e-4)


@pytest.mark.parametrize("text", [
    LOG.replace("amplitude_v = 8.9007785737e-01\n", ""),
    LOG.replace("8.9007785737e-01", "nan"),
    LOG.replace("8.9007785737e-01", "8.90.07"),
    LOG + "f0_mhz = 1900\n",
])
def test_read_figures_refuses_missing_garbled_and_repeated(text):
    with pytest.raises(phase_noise.PhaseNoiseError):
        phase_noise.read_figures(text, ["f0_mhz", "amplitude_v"])


def test_density_samples_need_both_sides():
    figures = phase_noise.read_figures(LOG.replace("in_below_5meg_pa = 1.8873444231e+01\n", ""), [])
    with pytest.raises(phase_noise.PhaseNoiseError):
        phase_noise.sideband_density(phase_noise.density_samples(figures), 1e6)
    with pytest.raises(phase_noise.PhaseNoiseError):
        phase_noise.density_samples({"in_above_5meg_pa": 18.0, "in_below_5meg_pa": 18.0})


# CURVES FILE

CURVES = """\
# generated by benches/phase_noise_record.py; phase noise ESTIMATE in dBc/Hz
corner,offset_hz,po_dbc,reference_dbc,locked_dbc
typical,10000,-78.42,-109.76,-109.76
typical,100000,-98.42,-129.73,-129.65
fast_hot,10000,-77.8,-105.2,-105.1
"""


def test_read_curves(tmp_path):
    path = tmp_path / "curves.csv"
    path.write_text(CURVES)
    curves = phase_noise.read_curves(path)
    assert sorted(curves) == ["fast_hot", "typical"]
    assert list(curves["typical"]["offset_hz"]) == [1e4, 1e5]
    assert curves["typical"]["locked_dbc"][1] == pytest.approx(-129.65)


@pytest.mark.parametrize("text", [
    "",
    CURVES.replace("corner,offset_hz", "corner,offset"),
    CURVES.replace("-129.65", "x"),
    CURVES.replace("-129.65", "nan"),
    CURVES.replace(",-129.65", ""),
    CURVES.split("typical,10000")[0],
])
def test_read_curves_refuses_garbled_files(tmp_path, text):
    path = tmp_path / "curves.csv"
    path.write_text(text)
    with pytest.raises(phase_noise.PhaseNoiseError):
        phase_noise.read_curves(path)
    with pytest.raises(phase_noise.PhaseNoiseError):
        phase_noise.read_curves(tmp_path / "missing.csv")
