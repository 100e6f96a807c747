"""Core bench figures: residue error through the origin, and with gain and offset fitted."""
import numpy as np
import pytest

import synthetic
from ramres import core, residue, waves

VINS = [0.0] * 8 + [0.14, -0.14, 0.005, -0.005, 0.14, -0.14, 0.005, -0.005]


def write_core(path, offset_mv=0.0, **options):
    time, columns = synthetic.conversions(VINS, **options)
    half = offset_mv * 1e-3 / 2
    vout_p, vout_n = columns[2] + half, columns[3] - half
    synthetic.write(path, time, [columns[0], columns[1], vout_p, vout_n, columns[12], columns[13],
                                 columns[10], columns[16], columns[14], columns[17], columns[18]])
    return path


def test_known_gain_gives_no_error(tmp_path):
    figures = core.measure(write_core(tmp_path / "core.dat", gain=0.995), synthetic.VDD)
    assert figures["gain"] == pytest.approx(0.995, rel=1e-6)
    assert figures["error_mv"] < 1e-6
    assert figures["offset_mv"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("bump_mv, bump_at", [(0.4, 9), (-0.4, 14), (0.4, 15)])
def test_one_residue_off_is_found_with_its_size(tmp_path, bump_mv, bump_at):
    figures = core.measure(write_core(tmp_path / "core.dat", bump_mv=bump_mv, bump_at=bump_at), synthetic.VDD)
    # the fitted gain takes a little of the bump, so the worst error lies just under it
    assert 0.3 < figures["error_mv"] <= 0.4 + 1e-6


@pytest.mark.parametrize("offset_mv", [3.0, -3.0])
def test_output_offset_is_its_own_figure(tmp_path, offset_mv):
    figures = core.measure(write_core(tmp_path / "core.dat", offset_mv=offset_mv), synthetic.VDD)
    assert figures["offset_mv"] == pytest.approx(offset_mv, rel=1e-6)
    assert figures["error_fit_mv"] < 1e-6
    assert figures["error_mv"] > 1.0


def test_fit_offset_needs_spread():
    with pytest.raises(ValueError):
        residue.fit_offset([0.1, 0.1, 0.1], [0.2, 0.2, 0.2])
    with pytest.raises(ValueError):
        residue.fit_offset([0.1, 0.2], [0.2, 0.4])


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "core.dat"
    path.write_text("0 0.6 0 0.6\n1e-9 garbled 1e-9 0.6\n")
    with pytest.raises((waves.WaveError, ValueError)):
        core.measure(path, synthetic.VDD)


def test_too_few_conversions_fail(tmp_path):
    time, columns = synthetic.conversions([0.0] * 4)
    path = tmp_path / "core.dat"
    synthetic.write(path, time, [columns[i] for i in (0, 1, 2, 3, 12, 13, 10, 16, 14, 17, 18)])
    with pytest.raises(waves.WaveError):
        core.measure(path, synthetic.VDD)
