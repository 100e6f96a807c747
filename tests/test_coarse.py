"""Coarse common-mode steps: window, step and reversals at the CMFB's sense node."""
import numpy as np
import pytest

import synthetic
from ramres import coarse, waves

VDD = synthetic.VDD


def test_known_window_step_and_reversals():
    errors = np.array([40.0, -11.0, 38.0, -12.0, 5.0, 3.0]) * 1e-3
    actions = [1, -1, 1, -1, 0, 0]
    figures = coarse.figures(errors, actions, recorded_from=2)
    assert figures["coarse_window_mv"] == pytest.approx(38.0 + 11.0)
    assert figures["quiet_span_mv"] == pytest.approx(2.0)
    # changes after each firing: 51, 49, 50 and 17 mV
    assert figures["coarse_step_mv"] == pytest.approx(49.5)
    assert figures["coarse_reversals"] == 3
    assert figures["coarse_fires"] == 2


def test_window_bounds_pick_the_inner_firings_in_either_order():
    forward = coarse.figures(np.array([30.0, -20.0, 50.0, -5.0, 0.0]) * 1e-3, [1, -1, 1, -1, 0])
    backward = coarse.figures(np.array([50.0, -5.0, 30.0, -20.0, 0.0]) * 1e-3, [1, -1, 1, -1, 0])
    assert forward["coarse_window_mv"] == pytest.approx(35.0)
    assert backward["coarse_window_mv"] == pytest.approx(35.0)


def test_a_quiet_record_has_no_window_bound_from_above():
    figures = coarse.figures(np.array([4.0, -3.0, 5.0, -2.0]) * 1e-3, [0, 0, 0, 0])
    assert "coarse_window_mv" not in figures
    assert "coarse_step_mv" not in figures
    assert figures["quiet_span_mv"] == pytest.approx(8.0)
    assert figures["coarse_fires"] == 0
    assert figures["coarse_reversals"] == 0


def test_steps_in_one_direction_are_no_reversal():
    figures = coarse.figures(np.array([90.0, 40.0, -10.0, 0.0]) * 1e-3, [1, 1, 0, 0])
    assert figures["coarse_reversals"] == 0
    assert figures["coarse_step_mv"] == pytest.approx(50.0)


@pytest.mark.parametrize("errors, actions", [
    ([0.01, 0.02], [1]),
    ([0.01], [1]),
    ([0.01, float("nan")], [0, 0]),
    ([0.01, 0.02], [2, 0]),
])
def test_garbled_decisions_fail(errors, actions):
    with pytest.raises(ValueError):
        coarse.figures(errors, actions)


def write_decisions(tmp_path, sense, csc, cmc=None):
    time, columns = synthetic.conversions([0.0] * 6, sense=sense, csc=csc, cmc=cmc)
    return time, {"phi2": columns[6], "phi1e": columns[10], "cmc": columns[14], "csc": columns[18],
                  "ocm": columns[19], "ref": columns[20]}


def read(time, wave):
    return coarse.decisions(time, wave["ocm"], wave["ref"], wave["csc"], wave["cmc"], wave["phi2"],
                            wave["phi1e"], VDD)


def test_decisions_read_the_sense_error_and_the_pump_that_followed(tmp_path):
    sensed = [0.04, -0.06, 0.002, -0.003, 0.001, 0.02, -0.01]
    levels = [VDD, 0.0, 0.63, 0.63, 0.63, 0.63, 0.63]
    time, wave = write_decisions(tmp_path, lambda k: sensed[min(k, 6)], lambda k: levels[min(k, 6)])
    instants, errors, actions = read(time, wave)
    assert list(actions[:3]) == [1, -1, 0]
    assert errors[:3] == pytest.approx(sensed[:3])
    assert np.all(np.diff(instants) > 0)


def test_the_kick_of_the_phi2_edge_is_not_read(tmp_path):
    sensed = [0.03, -0.03, 0.01, -0.01, 0.02, -0.02, 0.0]
    time, wave = write_decisions(tmp_path, lambda k: sensed[min(k, 6)], lambda k: 0.6)
    phase = time % synthetic.PERIOD
    kicked = dict(wave, ocm=wave["ocm"] + np.where((phase > 0.2e-9) & (phase < 0.3e-9), 0.01, 0.0))
    _, errors, _ = read(time, kicked)
    assert errors[:6] == pytest.approx(sensed[:6])


def test_a_capacitor_that_holds_cmc_at_a_rail_did_not_fire(tmp_path):
    # cmc sits at 0.05 V, so C_SC holding it reads near vss without any pump
    levels = [0.05, 0.0, VDD, 0.05, 0.05, 0.05, 0.05]
    time, wave = write_decisions(tmp_path, lambda k: 0.0, lambda k: levels[min(k, 6)], cmc=lambda k: 0.05)
    _, _, actions = read(time, wave)
    assert list(actions[:3]) == [0, 0, 1]


def test_decisions_need_a_record(tmp_path):
    time = np.arange(0, 5e-9, 10e-12)
    flat = np.zeros_like(time)
    with pytest.raises(waves.WaveError):
        coarse.decisions(time, flat, flat, flat, flat, flat, flat, VDD)
