"""Waveform reading and the post scripts' figures."""
import math

import numpy as np
import pytest

import synthetic
from ramres import noise, settle, waves

VDD = 1.2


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
    vins = [0.0] * 8 + [0.6, -0.6, 0.305, -0.305, 0.155, -0.145, 0.005, 0.45]
    time, columns = synthetic.conversions(vins, bump_mv=bump_mv, bump_at=bump_at)
    path = tmp_path / "settle.dat"
    synthetic.write(str(path), time, columns)
    return str(path)


def test_settle_finds_a_known_error(tmp_path):
    path = synthetic_settle(tmp_path, 0.4, 12)
    figures, errors = settle.measure(path, VDD)
    assert figures["gain"] == pytest.approx(0.998, abs=2e-4)
    assert figures["error_mv"] == pytest.approx(0.4, rel=0.1)
    assert figures["codes_off_ideal"] == 0


def settle_record(tmp_path, vins=None, phi2=None, **options):
    """Figures of settle on a synthetic record; phi2(time, column) may reshape the phi2 column."""
    vins = vins or [0.0] * 8 + [0.6, -0.6, 0.305, -0.305, 0.155, -0.145, 0.005, 0.45]
    time, columns = synthetic.conversions(vins, **options)
    if phi2:
        columns[6] = phi2(time, columns[6])
    path = tmp_path / "settle.dat"
    synthetic.write(str(path), time, columns)
    figures, _ = settle.measure(str(path), VDD)
    return figures


@pytest.mark.parametrize("bump_mv", [0.4, -0.4])
def test_settle_reads_after_the_clock_edge_before_phi2_falls(tmp_path, bump_mv):
    """A step between the clock edge (period start) and phi2's fall (0.3 ns) is part of the residue."""
    figures = settle_record(tmp_path, bump_mv=bump_mv, bump_at=12, bump_phase=(0.1e-9, 0.3e-9))
    assert figures["drift_mv"] == pytest.approx(0.4, rel=0.02)
    assert figures["error_mv"] == pytest.approx(0.4, rel=0.1)


def test_settle_leaves_out_what_follows_phi2s_fall(tmp_path):
    figures = settle_record(tmp_path, bump_mv=5.0, bump_at=12, bump_phase=(0.32e-9, 0.5e-9))
    assert figures["drift_mv"] < 1e-6
    assert figures["error_mv"] < 1e-3


def test_settle_ignores_a_dip_of_phi2_in_amplify(tmp_path):
    """phi2 dips to 85 % of vdd 3 ns into the amplify phase of conversion 12 and recovers."""
    def dip(time, column):
        inside = (time > 12 * 20e-9 + 15e-9) & (time < 12 * 20e-9 + 15.2e-9)
        return np.where(inside, 0.85 * VDD, column)

    figures = settle_record(tmp_path, phi2=dip, bump_mv=0.4, bump_at=12, bump_phase=(0.1e-9, 0.3e-9))
    assert figures["error_mv"] == pytest.approx(0.4, rel=0.1)
    assert figures["drift_mv"] == pytest.approx(0.4, rel=0.02)


def test_settle_fails_when_phi2_is_high_through_sampling(tmp_path):
    """A phi2 pulse from 9.9 to 10.3 ns of each period spans the sampling instant at 10.1 ns."""
    def overlap(time, column):
        phase = time % 20e-9
        return np.where((phase > 9.9e-9) & (phase < 10.3e-9), VDD, column)

    with pytest.raises(waves.WaveError, match="phi2 is high at the sample"):
        settle_record(tmp_path, phi2=overlap)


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


def noise_file(tmp_path, values):
    path = tmp_path / "noise.dat"
    path.write_text(" ".join(f"0 {value}" for value in values) + "\n")
    return str(path)


def test_noise_file_gives_dzn_dzp_and_capacitances(tmp_path):
    figures = noise.read(noise_file(tmp_path, [200e-6, 0.55e-12, 0.9, 1.05, 0.15]), 27, VDD)
    assert figures["dzn_v"] == pytest.approx(1.05)
    assert figures["dzp_v"] == pytest.approx(0.15)
    assert figures["cx_ff"] == pytest.approx(550.0)
    assert figures["array_ff"] == pytest.approx(495.0)
    assert figures["parasitic_ff"] == pytest.approx(55.0)
    assert figures["amplify_uv"] == pytest.approx(100.0)


@pytest.mark.parametrize("values", [[200e-6, 0.55e-12, 0.9, 1.05], [200e-6, 0.55e-12, 0.9, 1.05, -0.1],
                                    [200e-6, 0.55e-12, 0.9, 1.3, 0.15], [200e-6, 0.55e-12, float("nan"), 1.05, 0.15]])
def test_noise_file_rejects_bad_rows(tmp_path, values):
    with pytest.raises(ValueError):
        noise.read(noise_file(tmp_path, values), 27, VDD)


def test_noise_file_missing(tmp_path):
    with pytest.raises(ValueError):
        noise.read(str(tmp_path / "none.dat"), 27, VDD)



@pytest.mark.parametrize("offset_mv", [3.0, -3.0])
def test_settle_fits_an_output_offset_apart(tmp_path, offset_mv):
    vins = [0.0] * 8 + [0.6, -0.6, 0.305, -0.305, 0.155, -0.145, 0.005, 0.45]
    time, columns = synthetic.conversions(vins)
    half = offset_mv * 1e-3 / 2
    for plus, minus in ((2, 3), (4, 5)):
        columns[plus], columns[minus] = columns[plus] + half, columns[minus] - half
    path = tmp_path / "settle.dat"
    synthetic.write(str(path), time, columns)
    figures, _ = settle.measure(str(path), VDD)
    assert figures["offset_mv"] == pytest.approx(offset_mv, rel=1e-3)
    assert figures["error_fit_mv"] < 1e-3
    assert figures["error_mv"] > 1.0
