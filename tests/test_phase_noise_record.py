import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import phase_noise_record  # noqa: E402

from bigilt import phase_noise  # noqa: E402

# Figures of the typical corner's decks, rounded.
PO = {"f0_mhz": 1897.95, "amplitude_v": 0.890, "tank_pf": 1.406, "q_loaded": 2.675, "ginj_ms": 0.648,
      "in_carrier_pa": 18.87, "in_above_5meg_pa": 18.87, "in_below_5meg_pa": 18.87,
      "in_above_100meg_pa": 18.87, "in_below_100meg_pa": 18.87}
REFERENCE = {"f1_mhz": 1897.50, "amplitude_v": 0.536, "motional_ma": 5.09, "lm_nh": 279.40138, "cm_ff": 26.0,
             "rm_ohm": 3.2, "temperature_c": 27.0, "circuit_ohm": 0.4994,
             "in_carrier_pa": 5.08, "in_above_1meg_pa": 5.08, "in_below_1meg_pa": 5.08,
             "in_above_100meg_pa": 5.08, "in_below_100meg_pa": 5.08}
OFFSETS = np.array([100e3, 1e6, 10e6])


def test_typical_corner_by_hand():
    found = phase_noise_record.corner_estimate(PO, REFERENCE, OFFSETS)

    # PO: (18.87 pA)^2 / (4 (1.406 pF x 0.890 V)^2 (2 pi 1 MHz)^2) = 1.440e-12, with Leeson's floor 8e-6 below it
    assert found["po"][1] == pytest.approx(-118.42, abs=0.02)
    assert found["po"][0] - found["po"][1] == pytest.approx(20.0, abs=0.01)

    # Reference: C_T = 1 / (w^2 Lm - 1/Cm) = 798 fF, as a tank C_T (1 + C_T/Cm) = 25.29 pF,
    # Q_L = w Lm / (3.2 + 0.50 ohm) = 900, (5.08 pA)^2 + 4kT 3.2 ohm (w C_T)^2 = 30.6e-24 A^2/Hz,
    # 1.05e-13 at 100 kHz with the floor 0.9% of it
    tank = found["tank"]
    assert tank["terminal"] == pytest.approx(798e-15, rel=2e-3)
    assert tank["capacitance"] == pytest.approx(25.29e-12, rel=2e-3)
    assert tank["loaded_q"] == pytest.approx(900, rel=2e-3)
    assert found["reference"][0] == pytest.approx(-129.73, abs=0.02)
    assert found["reference"][2] == pytest.approx(-150.17, abs=0.02)

    # Lock: f_L = G V_ref / (4 pi C V_po) = 22.09 MHz, corner 22.09 cos(asin(6 / 22.09)) = 21.26 MHz
    assert found["f_lock"] == pytest.approx(22.09e6, rel=1e-3)
    assert found["corner"] == pytest.approx(21.26e6, rel=1e-3)
    assert found["locked"][2] == pytest.approx(-144.69, abs=0.02)
    # At 100 kHz the PO's -98.42 dBc/Hz still leaks in at (0.1 / 21.26)^2, 3% of the reference's
    assert found["locked"][0] == pytest.approx(-129.60, abs=0.02)


def test_a_weak_injection_that_cannot_lock_fails():
    weak = dict(PO, ginj_ms=0.1)
    with pytest.raises(phase_noise.PhaseNoiseError):
        phase_noise_record.corner_estimate(weak, REFERENCE, OFFSETS)


def test_a_noise_sweep_without_one_side_fails():
    one_sided = {key: value for key, value in REFERENCE.items() if not key.startswith("in_below")}
    with pytest.raises(phase_noise.PhaseNoiseError):
        phase_noise_record.corner_estimate(PO, one_sided, OFFSETS)
