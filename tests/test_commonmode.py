"""Common-mode figures: cmc warm-up, hold's CM ripple and start-up's CM error."""
import numpy as np
import pytest

import synthetic
from ramres import commonmode, hold, settle, startup, waves

VDD = synthetic.VDD


def test_limit_cycle_of_period_two_does_not_move():
    cycle = [0.62, 0.58] * 8
    assert commonmode.movement(cycle) == pytest.approx(0.0, abs=1e-15)
    assert commonmode.movement(cycle[1:]) == pytest.approx(0.0, abs=1e-15)


@pytest.mark.parametrize("sign", [1, -1])
def test_ramp_gives_its_span_in_both_orders(sign):
    # 1 mV a conversion over 16 conversions: the pair means run from 0.5 to 14.5 mV
    ramp = 0.6 + sign * 1e-3 * np.arange(16)
    assert commonmode.movement(ramp) == pytest.approx(14e-3, rel=1e-9)
    assert commonmode.movement(ramp[::-1]) == pytest.approx(14e-3, rel=1e-9)


def test_ramp_under_a_limit_cycle():
    values = 0.6 + 0.5e-3 * np.arange(12) + np.tile([20e-3, -20e-3], 6)
    assert commonmode.movement(values) == pytest.approx(5e-3, rel=1e-9)


def test_largest_pair_mean_early_or_late():
    early = [0.610, 0.614, 0.600, 0.600, 0.601, 0.600]
    late = early[::-1]
    assert commonmode.movement(early) == pytest.approx(12e-3, rel=1e-9)
    assert commonmode.movement(late) == pytest.approx(12e-3, rel=1e-9)


@pytest.mark.parametrize("bad", [[], [0.6, 0.61], [0.6, float("nan"), 0.6, 0.6], "garbled", [[0.6, 0.6], [0.6, 0.6]]])
def test_bad_cmc_fails(bad):
    with pytest.raises(ValueError):
        commonmode.movement(bad)


def test_cmc_sampled_at_instants():
    time = np.linspace(0, 100e-9, 10001)
    cmc = 0.6 + 1e5 * time
    # read at 10, 30, 50 and 70 ns: pair means at 20, 40 and 60 ns, 4 mV apart
    assert commonmode.cmc_move_mv(time, cmc, [10e-9, 30e-9, 50e-9, 70e-9]) == pytest.approx(4.0, rel=1e-6)
    with pytest.raises(waves.WaveError):
        commonmode.cmc_move_mv(time, cmc, [10e-9, 30e-9, 150e-9])


def test_settle_prints_the_cmc_movement(tmp_path):
    vins = [0.0] * 8 + [0.6, -0.6, 0.305, -0.305, 0.155, -0.145, 0.005, 0.45]
    # cmc alternates by 30 mV and walks 2 mV a conversion over the record
    time, columns = synthetic.conversions(vins, cmc=lambda k: 0.6 + 0.015 * (-1) ** k + 2e-3 * k)
    path = tmp_path / "settle.dat"
    synthetic.write(str(path), time, columns)
    figures, _ = settle.measure(str(path), VDD)
    # read at the sampling instants of conversions 8 to 15: pair means from 17 to 29 mV above 0.6 V
    assert figures["cmc_move_mv"] == pytest.approx(12.0, rel=1e-6)


def hold_waves(tmp_path, ring_mv=0.0, cm_ring_mv=0.0, kick=True):
    """The hold bench's clock with three 42 ns amplify phases; ringing in the second one's last 5 ns."""
    step = synthetic.STEP
    time = np.arange(0, 378e-9, step)
    lows = [(10e-9 + 20e-9 * k, 20e-9 + 20e-9 * k) for k in range(8)]
    lows += [(170e-9, 212e-9), (222e-9, 232e-9), (242e-9, 284e-9), (294e-9, 304e-9), (314e-9, 356e-9), (366e-9, 378e-9)]
    clk = np.full_like(time, VDD)
    phi2 = np.zeros_like(time)
    phi1e = np.zeros_like(time)
    for start, end in lows:
        clk[(time >= start) & (time < end)] = 0.0
        phi2[(time >= start + 1.7e-9) & (time < end + 0.3e-9)] = VDD
        phi1e[(time >= end + 0.6e-9) & (time < end + 10.1e-9)] = VDD
    phi1e[time < 10.1e-9] = VDD
    kick_times = [180e-9, 252e-9, 324e-9] if kick else [400e-9]
    cm_kick = np.zeros_like(time)
    for index, when in enumerate(kick_times):
        cm_kick[time >= when] = VDD if index % 2 == 0 else 0.0
    # a 1 GHz tone over the second long phase's last 10 ns, differential and common-mode parts
    tail = (time > 274e-9) & (time < 284e-9)
    tone = np.where(tail, np.sin(2 * np.pi * 1e9 * time), 0.0)
    diff = 0.3 + 1e-3 * ring_mv / 2 * tone
    common = 0.6 + 1e-3 * cm_ring_mv / 2 * tone
    zeros = np.zeros_like(time)
    columns = [common + diff / 2, common - diff / 2, phi2, zeros, zeros, zeros + 0.6, clk, phi1e, cm_kick,
               zeros + 0.6, zeros + 0.6]
    path = tmp_path / "hold.dat"
    synthetic.write(str(path), time, columns)
    return str(path)


def test_hold_ring_and_cm_ripple(tmp_path):
    figures = hold.measure(hold_waves(tmp_path, ring_mv=0.4, cm_ring_mv=2.0), VDD)
    assert figures["phases"] == 3
    # either output carries half the differential tone plus the whole CM tone
    assert figures["ring_mv"] == pytest.approx(2.2, rel=0.02)
    assert figures["cm_ripple_mv"] == pytest.approx(2.0, rel=0.02)
    assert figures["ring_0_mv"] == pytest.approx(0.0, abs=1e-9)
    assert figures["cmc_move_mv"] == pytest.approx(0.0, abs=1e-9)
    swapped = hold.measure(hold_waves(tmp_path, ring_mv=2.0, cm_ring_mv=0.4), VDD)
    assert swapped["ring_mv"] == pytest.approx(1.4, rel=0.02)
    assert swapped["cm_ripple_mv"] == pytest.approx(0.4, rel=0.02)


def test_hold_without_its_cm_step_fails(tmp_path):
    with pytest.raises(waves.WaveError):
        hold.measure(hold_waves(tmp_path, kick=False), VDD)


def startup_file(tmp_path, name, swing_mv, offset_mv):
    """Full-scale residues; from conversion 18 on the CM swings inside the last 1 ns but sits at offset at the end."""
    vins = [0.6, -0.6, 0.45, -0.45] * 6

    def cm(time, phase):
        late = time > 18 * synthetic.PERIOD
        window = (phase > 19.2e-9) & (phase < 19.7e-9)
        return np.where(late & window, swing_mv * 1e-3, 0.0) + offset_mv * 1e-3

    time, columns = synthetic.conversions(vins, cm=cm)
    path = tmp_path / name
    synthetic.write(str(path), time, columns)
    return str(path)


def test_startup_cm_error_is_the_worst_of_the_last_ns(tmp_path):
    # the swing comes 0.3 ns before the clock edge, so a reading at the edge alone would see only the offset
    quiet = startup_file(tmp_path, "startup_vdd.dat", 0.0, 5.0)
    swinging = startup_file(tmp_path, "startup_vss.dat", -30.0, 5.0)
    figures = startup.measure([quiet, swinging], VDD)
    assert figures["cm_vdd_mv"] == pytest.approx(5.0, rel=1e-3)
    assert figures["cm_vss_mv"] == pytest.approx(25.0, rel=1e-3)
    assert figures["cm_error_mv"] == pytest.approx(25.0, rel=1e-3)
    reversed_order = startup.measure([swinging, quiet], VDD)
    assert reversed_order["cm_error_mv"] == pytest.approx(25.0, rel=1e-3)


def test_startup_rejects_a_short_record(tmp_path):
    vins = [0.6, -0.6] * 5
    time, columns = synthetic.conversions(vins)
    path = tmp_path / "startup_vdd.dat"
    synthetic.write(str(path), time, columns)
    with pytest.raises(waves.WaveError):
        startup.measure([str(path)], VDD)
