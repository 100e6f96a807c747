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


def stage(vin, gain, step):
    """Synthetic stage with gain error and a step error on every D = +1 residue."""
    vin = np.asarray(vin, dtype=float)
    code = residue.decision(vin)
    return gain * residue.ideal_residue(vin, code) + step * (code == 1), code


def by_hand(out, cycles):
    """SDR with the DC and the tone removed by a least-squares fit in time, not by an FFT."""
    k = np.arange(out.size)
    basis = np.column_stack([np.ones(out.size), np.sin(2 * np.pi * cycles * k / out.size),
                             np.cos(2 * np.pi * cycles * k / out.size)])
    left = out - basis @ np.linalg.lstsq(basis, out, rcond=None)[0]
    return left


def test_dc_gain_from_static_conversions():
    static = [0.45, 0.0, -0.45]
    out, code = stage(static, 0.997, 30e-6)
    gain, errors = sdr.dc_gain(out, static, code)
    # the fit through the origin takes half of a one-sided step into the gain: G = 0.997 + step / (2 * 0.3)
    assert gain == pytest.approx(0.997 + 30e-6 / 0.6, abs=1e-9)
    assert errors.tolist() == pytest.approx([15e-6, 0.0, 15e-6], abs=1e-10)
    doubled, _ = sdr.dc_gain(2 * out, static, code)
    assert doubled == pytest.approx(2 * gain, rel=1e-12)


def test_fft_reference_with_known_step_and_gain():
    static = [0.45, 0.0, -0.45]
    out, code = stage(static, 0.997, 30e-6)
    gain, _ = sdr.dc_gain(out, static, code)
    vin, _, _, _ = record(1000.0, 0.0)
    vo, code = stage(vin, 0.997, 30e-6)
    value = sdr.fft_sdr(vo, code, residue.VREF, gain, 7)

    # what is left once the staircase and the tone are gone: the step and the staircase's gain error
    left = by_hand(vo + gain * code * residue.VREF, 7)
    expected = 10 * np.log10(np.var(vo) / np.var(left))
    assert value == pytest.approx(expected, abs=0.01)
    assert 85 < value < 105
    leftover = 30e-6 * (code == 1) + (gain - 0.997) * code * residue.VREF
    assert np.var(left) == pytest.approx(np.var(by_hand(leftover, 7)), rel=1e-6)

    # twice the step costs 6 dB; a doubled or negative gain and a flipped staircase are caught
    out2, static_code = stage(static, 0.997, 60e-6)
    gain2, _ = sdr.dc_gain(out2, static, static_code)
    vo2, _ = stage(vin, 0.997, 60e-6)
    assert value - sdr.fft_sdr(vo2, code, residue.VREF, gain2, 7) == pytest.approx(6.02, abs=0.05)
    assert sdr.fft_sdr(vo, code, residue.VREF, 2 * gain, 7) < value - 40
    assert sdr.fft_sdr(vo, -code, residue.VREF, gain, 7) < value - 40
    with pytest.raises(ValueError):
        sdr.fft_sdr(vo, code, residue.VREF, -gain, 7)


def test_gain_fitted_on_the_sine_differs_from_the_dc_gain():
    # sampled 157 ps early, the sine's gain fit tilts the staircase
    vin, _, _, _ = record(1000.0, 0.0)
    vo, code = stage(vin, 0.997, 0.0)
    k = np.arange(64)
    early = 0.566 * np.sin(2 * np.pi * 7 * (k - 157e-12 / 20e-9) / 64 + 0.3)
    sine_gain, _ = residue.fit(vo, early, code)
    assert sdr.fft_sdr(vo, code, residue.VREF, sine_gain, 7) < sdr.fft_sdr(vo, code, residue.VREF, 0.997, 7) - 20


@pytest.mark.parametrize("bad", [[], [0.3, float("nan"), -0.3], ["a", "b", "c"]])
def test_dc_gain_rejects_bad_input(bad):
    with pytest.raises(ValueError):
        sdr.dc_gain(bad, [0.45, 0.0, -0.45][:len(bad)], [1, 0, -1][:len(bad)])


def test_dc_gain_needs_both_steps():
    with pytest.raises(ValueError):
        sdr.dc_gain([0.3, 0.0], [0.45, 0.0], [1, 0])


@pytest.mark.parametrize("bad", [[], [0.1, float("nan"), 0.2, 0.3, 0.1, 0.2, 0.3, 0.1]])
def test_fft_reference_rejects_bad_input(bad):
    with pytest.raises(ValueError):
        sdr.fft_sdr(bad, [0] * len(bad), residue.VREF, 1.0, 1)


def test_free_staircase_finds_the_sub_dac_gain():
    # input gain 0.998, sub-DAC gain 0.9985: the spectrum's own staircase gain is the sub-DAC's
    vin, _, _, _ = record(1000.0, 0.0)
    code = residue.decision(vin)
    vo = 0.998 * 2 * vin - 0.9985 * code * residue.VREF + 2e-6 * np.sin(2 * np.pi * 21 * np.arange(64) / 64)
    gain, value = sdr.free_staircase(vo, code, residue.VREF, 7)
    # the tone at bin 21 leans on the staircase a little, so the fit lands within 1e-5
    assert gain == pytest.approx(0.9985, abs=1e-5)
    assert value == pytest.approx(10 * np.log10(np.var(vo) / np.var(by_hand(vo + gain * code * residue.VREF, 7))), abs=0.01)
    assert value > sdr.fft_sdr(vo, code, residue.VREF, 0.998, 7) + 20
    # a DC gain from static levels at +-0.45 V is 3 * 0.998 - 2 * 0.9985, so its reference sees three times the step
    static = np.array([0.45, 0.0, -0.45])
    static_code = residue.decision(static)
    dc, _ = sdr.dc_gain(0.998 * 2 * static - 0.9985 * static_code * residue.VREF, static, static_code)
    assert dc == pytest.approx(3 * 0.998 - 2 * 0.9985, abs=1e-9)


@pytest.mark.parametrize("bad", [[], [0.1, float("nan"), 0.2, 0.3]])
def test_free_staircase_rejects_bad_input(bad):
    with pytest.raises(ValueError):
        sdr.free_staircase(bad, [1] * len(bad), residue.VREF, 1)
