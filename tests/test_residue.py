"""Settled-residue fit."""
import numpy as np
import pytest

from ramres import residue


def test_decision_and_ideal_residue():
    vin = np.array([0.6, 0.16, 0.14, -0.14, -0.16, -0.6])
    code = residue.decision(vin)
    assert code.tolist() == [1, 1, 0, 0, -1, -1]
    assert np.allclose(residue.ideal_residue(vin, code), [0.6, -0.28, 0.28, -0.28, 0.28, -0.6])


def test_fit_recovers_gain_and_a_known_error():
    vin = np.array([0.6, -0.6, 0.305, -0.305, 0.145, -0.145, 0.005, -0.005])
    code = residue.decision(vin)
    ideal = residue.ideal_residue(vin, code)
    bump = np.zeros_like(ideal)
    bump[3] = 0.4e-3
    gain, errors = residue.fit(0.997 * ideal + bump, vin, code)
    assert gain == pytest.approx(0.997, abs=1e-4)
    assert residue.worst(errors) == pytest.approx(0.4e-3, rel=0.05)
    # a residue read with the wrong sub-DAC code is a full Vref off
    wrong = code.copy()
    wrong[0] = 0
    _, errors = residue.fit(ideal, vin, wrong)
    assert residue.worst(errors) > 0.1


def test_worst_takes_either_sign_in_either_order():
    assert residue.worst([0.1e-3, -0.5e-3]) == pytest.approx(0.5e-3)
    assert residue.worst([-0.5e-3, 0.1e-3]) == pytest.approx(0.5e-3)
    assert residue.worst([0.5e-3, -0.1e-3]) == pytest.approx(0.5e-3)


@pytest.mark.parametrize("values", [[], [float("nan"), 0.1], "garbled"])
def test_bad_input_fails(values):
    with pytest.raises(ValueError):
        residue.fit(values, values, values)


def test_code_out_of_range_fails():
    with pytest.raises(ValueError):
        residue.fit([0.1, 0.2], [0.05, 0.1], [0, 2])
