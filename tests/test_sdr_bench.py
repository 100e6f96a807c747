"""Input schedule of the sdr command bench."""
import importlib.util
import os

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
spec = importlib.util.spec_from_file_location("sdr_bench", os.path.join(ROOT, "benches", "sdr.py"))
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def level_at(points, when):
    times, values = zip(*points)
    return float(np.interp(when, times, values))


def test_static_levels_are_held_while_their_conversions_track():
    points, sine_start = bench.static_steps()
    period = bench.PERIOD
    for index, value in enumerate(bench.STATIC):
        for held in range(bench.HELD):
            conversion = bench.SETTLING + bench.HELD * index + held
            # the stage tracks during the first half of the period and samples just after it
            for when in np.linspace(conversion * period, conversion * period + 11e-9, 12):
                assert level_at(points, when) == pytest.approx(value, abs=1e-12)
    # the sine starts from zero before the lead-in conversion tracks
    assert level_at(points, sine_start) == 0.0
    assert sine_start < (bench.WARMUP - bench.LEAD) * period
    assert bench.WARMUP == bench.SETTLING + bench.HELD * len(bench.STATIC) + bench.LEAD


def test_static_levels_give_every_code():
    codes = {int(np.sign(value)) if abs(value) > 0.15 else 0 for value in bench.STATIC}
    assert codes == {-1, 0, 1}
