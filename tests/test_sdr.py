"""SDR estimator and its FFT reference."""
import numpy as np
import pytest

from ramres import residue, sdr

BETA = 0.42


def record(gain_ol, cubic, n=64, cycles=7, amplitude=0.566):
    """Synthetic stage: Vo is the ideal residue, Vx = Vo/A_ol + cubic*Vo^3."""
    k = np.arange(n)
    vin = amplitude * np.sin(2 * np.pi * cycles * k / n + 0.3)
    code = residue.decision(vin)
    vo = residue.ideal_residue(vin, code)
    vx = vo / gain_ol + cubic * vo ** 3
    return vin, code, vo, vx


def expected_sdr(vo, vx, gain_ol):
    """The same third-order term, referred as the estimator defines it."""
    vo = vo - vo.mean()
    v_nd = vx - vx.mean() - vo / gain_ol
    return 10 * np.log10(BETA ** 2 * np.var(vo) / np.var(v_nd))


def test_gain_is_recovered():
    _, _, vo, vx = record(1000.0, 0.0)
    assert sdr.open_loop_gain(vx, vo) == pytest.approx(1000.0, rel=1e-9)


def test_known_third_order_term():
    _, _, vo, vx = record(800.0, 2e-3)
    value, a_ol = sdr.estimate(vx, vo, BETA)
    # a linear gain takes part of the cubic term; the rest sets the SDR
    assert a_ol == pytest.approx(800.0, rel=0.5)
    assert value == pytest.approx(expected_sdr(vo, vx, a_ol), abs=1e-6)
    # doubling the distortion costs 6 dB, so a factor of 2 is caught
    double, _ = sdr.estimate(record(800.0, 4e-3)[3], vo, BETA)
    assert value - double == pytest.approx(6.02, abs=0.05)


def test_sign_of_the_gain_matters():
    _, _, vo, vx = record(1000.0, 1e-3)
    _, a_ol = sdr.estimate(vx, vo, BETA)
    assert a_ol > 0
    _, flipped = sdr.estimate(-vx, vo, BETA)
    assert flipped < 0


def test_beta_scales_the_estimate():
    _, _, vo, vx = record(1000.0, 1e-3)
    low, _ = sdr.estimate(vx, vo, BETA)
    high, _ = sdr.estimate(vx, vo, 2 * BETA)
    assert high - low == pytest.approx(6.02, abs=0.01)


def test_fft_reference_sees_the_same_distortion():
    vin, code, vo, _ = record(1000.0, 0.0)
    gain = 0.998
    distortion = 1e-4 * np.sin(2 * np.pi * 21 * np.arange(64) / 64)
    residue_out = gain * vo + distortion
    value = sdr.fft_sdr(residue_out, code, residue.VREF, gain, 7)
    assert value == pytest.approx(10 * np.log10(np.var(residue_out) / np.var(distortion)), abs=0.01)
    # a wrong staircase sign leaves the steps in the spectrum
    assert sdr.fft_sdr(residue_out, -code, residue.VREF, gain, 7) < value - 20


@pytest.mark.parametrize("bad", [[], [1.0, float("nan"), 2.0, 3.0], ["a", "b", "c", "d"]])
def test_bad_input_fails(bad):
    with pytest.raises(ValueError):
        sdr.estimate(bad, bad, BETA)


def test_bad_beta_fails():
    _, _, vo, vx = record(1000.0, 1e-3)
    with pytest.raises(ValueError):
        sdr.estimate(vx, vo, 0.0)
