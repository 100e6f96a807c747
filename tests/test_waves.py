"""Waveform reading and the post scripts' figures."""
import math

import numpy as np
import pytest

from ramres import noise, settle, waves

VDD = 1.2


def write(path, time, columns):
    data = np.column_stack([x for column in columns for x in (time, column)])
    np.savetxt(path, data)


def test_edges_interpolate_both_ways():
    time = np.linspace(0, 4e-9, 401)
    square = np.where((time % 2e-9) < 1e-9, VDD, 0.0)
    ramp = np.convolve(square, np.ones(5) / 5, mode="same")
    falls = waves.edges(time, ramp, VDD / 2, rising=False)
    rises = waves.edges(time, ramp, VDD / 2, rising=True)
    assert falls[0] == pytest.approx(1e-9, abs=20e-12)
    assert rises[0] == pytest.approx(2e-9, abs=20e-12)


@pytest.mark.parametrize("text", ["", "1 2 3\n", "0 0.1 0 nan\n1e-9 0.2 1e-9 0.3\n", "garbled text\n"])
def test_bad_files_fail(tmp_path, text):
    path = tmp_path / "bad.dat"
    path.write_text(text)
    with pytest.raises(waves.WaveError):
        waves.read_wrdata(str(path), ["a", "b"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(waves.WaveError):
        waves.read_wrdata(str(tmp_path / "none.dat"), ["a"])


def synthetic_settle(tmp_path, bump_mv, bump_at):
    """Conversions of 20 ns with known inputs, ideal residues times 0.998 and one error."""
    period = 20e-9
    step = 10e-12
    vins = [0.0] * 8 + [0.6, -0.6, 0.305, -0.305, 0.155, -0.145, 0.005, 0.45]
    steps = int(round(period / step))
    count = np.arange((len(vins) + 1) * steps)
    time = count * step
    index = count // steps
    phase = (count % steps) * step
    clk = np.where(phase < period / 2, VDD, 0.0)
    phi1e = np.where((phase > 0.6e-9) & (phase < 10.1e-9), VDD, 0.0)
    phi1 = np.where((phase > 0.6e-9) & (phase < 10.4e-9), VDD, 0.0)
    clk_cmp = np.where((phase > 10.3e-9) & (phase < 11.4e-9), VDD, 0.0)
    phi2 = np.where((phase > 11.7e-9) | (phase < 0.3e-9), VDD, 0.0)
    # the conversion sampled in period k is amplified until after the clock edge that opens period k + 1
    converting = np.where(phase < 10.5e-9, index - 1, index).clip(0, len(vins) - 1)
    held = np.array(vins)[index.clip(0, len(vins) - 1)]
    vin = np.array(vins)[converting]
    code = np.where(vin > 0.15, 1, np.where(vin < -0.15, -1, 0))
    out = 0.998 * (2 * vin - 0.6 * code)
    out = out + np.where(converting == bump_at, bump_mv * 1e-3, 0.0)
    d1 = np.where(code > 0, VDD, 0.0)
    d0 = np.where(code >= 0, VDD, 0.0)
    zeros = np.zeros_like(time)
    columns = [0.6 + held / 2, 0.6 - held / 2, 0.6 + out / 2, 0.6 - out / 2, 0.6 + out / 2, 0.6 - out / 2, phi2,
               d1, d0, phi1, phi1e, clk_cmp, zeros + 0.6, zeros + 0.6, zeros + 0.6, zeros, clk]
    path = tmp_path / "settle.dat"
    write(str(path), time, columns)
    return str(path)


def test_settle_finds_a_known_error(tmp_path):
    path = synthetic_settle(tmp_path, 0.4, 12)
    figures, errors = settle.measure(path, VDD)
    assert figures["gain"] == pytest.approx(0.998, abs=2e-4)
    assert figures["error_mv"] == pytest.approx(0.4, rel=0.1)
    assert figures["codes_off_ideal"] == 0


def test_settle_error_sign_does_not_matter(tmp_path):
    up, _ = settle.measure(synthetic_settle(tmp_path, 0.4, 10), VDD)
    down, _ = settle.measure(synthetic_settle(tmp_path, -0.4, 10), VDD)
    assert up["error_mv"] == pytest.approx(down["error_mv"], rel=0.05)


def test_noise_terms():
    figures = noise.input_noise(amp_out=200e-6, cx=0.55e-12, ratio=0.9, temp_c=27)
    kt = 1.380649e-23 * 300.15
    sampled = math.sqrt(2 * kt * 0.55e-12 / (0.495e-12) ** 2)
    assert figures["ktc_uv"] == pytest.approx(1e6 * sampled, rel=1e-9)
    assert figures["amplify_uv"] == pytest.approx(100.0)
    assert figures["input_uv"] == pytest.approx(math.hypot(1e6 * sampled, 100.0))


@pytest.mark.parametrize("bad", [dict(amp_out=float("nan")), dict(cx=0.0), dict(ratio=1.5)])
def test_noise_rejects_bad_values(bad):
    values = dict(amp_out=200e-6, cx=0.55e-12, ratio=0.9, temp_c=27)
    values.update(bad)
    with pytest.raises(ValueError):
        noise.input_noise(**values)
