"""Behavioural model of the stage and the pipeline, on curves with known answers."""
import importlib.util
import os

import numpy as np
import pytest

from ramres import model

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
spec = importlib.util.spec_from_file_location("sdr_bench", os.path.join(ROOT, "benches", "sdr.py"))
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

BETA = 0.44
SLOPE = -1 / 1300


def stage(cube=0.0, scatter=0.0, noise=0.0, sampling=2.0, dac=1.0, beta=BETA, slope=SLOPE, **offsets):
    return model.Stage(sampling, dac, model.Transfer(0.0, slope, 0.0, cube, scatter, beta), noise, **offsets)


def test_fit_recovers_a_known_curve_and_scatter():
    vo = np.tile(np.linspace(-0.55, 0.55, 9), 2)
    stops = 2e-6 * np.resize([1.0, -1.0, -1.0, 1.0], vo.size)
    vx = 1e-6 + SLOPE * vo + 3e-6 * vo ** 2 - 5e-5 * vo ** 3 + stops
    transfer = model.fit_transfer(vo, vx, BETA)
    assert transfer.cube == pytest.approx(-5e-5, rel=0.1)
    assert transfer.gain == pytest.approx(-1300, rel=0.01)
    assert transfer.scatter == pytest.approx(2e-6, rel=0.25)
    assert transfer.beta == BETA


@pytest.mark.parametrize("vo, vx, beta", [
    ([], [], BETA),
    (np.linspace(-0.5, 0.5, 9), np.full(9, np.nan), BETA),
    (np.linspace(-0.5, 0.5, 9), np.linspace(-0.5, 0.5, 9) / 1000, BETA),
    (np.linspace(-0.5, 0.5, 9), np.linspace(0.5, -0.5, 9) / 1000, 0.0),
    (np.linspace(0.0, 0.5, 9), np.linspace(0.5, 0.0, 9) / 1000, BETA),
])
def test_fit_refuses_bad_runs(vo, vx, beta):
    with pytest.raises(ValueError):
        model.fit_transfer(vo, vx, beta)


def test_decisions_follow_the_thresholds_and_their_offsets():
    vin = np.array([-0.16, -0.14, 0.14, 0.16])
    assert list(model.decide(stage(), vin)) == [-1, 0, 0, 1]
    assert list(model.decide(stage(upper_offset=0.02, lower_offset=-0.02), vin)) == [0, 0, 0, 0]


def test_residue_gain_follows_the_loop():
    vo, vx, code = model.convert(stage(), np.array([0.1, 0.4]))
    gain = 1 / (1 - SLOPE / BETA)
    assert list(code) == [0, 1]
    assert vo == pytest.approx([gain * 0.2, gain * (0.8 - 0.6)], rel=1e-9)
    assert vx == pytest.approx(SLOPE * vo, rel=1e-9)


def test_sdr_of_a_pure_cube_matches_a_direct_estimate():
    cube = -5e-5
    value = model.stage_sdr(stage(cube=cube))

    # direct: the ideal residues, the summing node on the cube, the estimator's projection by hand
    vin = model.sine(64, 7)
    code = (vin > 0.15).astype(int) + (vin > -0.15).astype(int) - 1
    vo = (2 * vin - 0.6 * code) / (1 - SLOPE / BETA)
    vo = vo - vo.mean()
    bend = cube * vo ** 3
    bend = bend - bend.mean()
    v_nd = bend - (vo @ bend) / (vo @ vo) * vo
    assert value == pytest.approx(10 * np.log10(BETA ** 2 * np.var(vo) / np.var(v_nd)), abs=0.05)

    # twice the cube costs 6 dB, and twice beta gains 6 dB
    assert model.stage_sdr(stage(cube=2 * cube)) == pytest.approx(value - 6.02, abs=0.05)
    assert model.stage_sdr(stage(cube=cube, beta=2 * BETA)) == pytest.approx(value + 6.02, abs=0.1)


def test_sdr_of_scatter_alone_is_its_variance():
    vo, _, _ = model.convert(stage(), model.sine(64, 7))
    value = model.stage_sdr(stage(scatter=2e-6))
    assert value == pytest.approx(10 * np.log10(BETA ** 2 * np.var(vo) / 4e-12), abs=0.01)


def test_sdr_without_distortion_fails():
    with pytest.raises(ValueError):
        model.stage_sdr(stage())


def test_hd3_of_a_cube():
    cube = -5e-5
    gain = 1 / (1 - SLOPE / BETA)
    amplitude = 0.55 * gain
    expected = 20 * np.log10(gain * abs(cube) * amplitude ** 2 / (4 * BETA))
    assert model.hd3_dbc(stage(cube=cube)) == pytest.approx(expected, abs=0.1)
    assert model.hd3_dbc(stage(cube=2 * cube)) == pytest.approx(expected + 6.02, abs=0.1)


def test_settling_error_takes_the_scatter_at_three_sigma():
    clean = model.settling_error(stage())
    assert clean < 1e-9
    assert model.settling_error(stage(scatter=2e-6)) == pytest.approx(3 * 2e-6 / BETA, rel=1e-3)
    by_code = model.settling_by_code({13: stage(scatter=1e-6), 2: stage(scatter=4e-6)})
    assert list(by_code) == [2, 13]
    assert by_code[2] > by_code[13]
    with pytest.raises(ValueError):
        model.settling_by_code({})


def test_pipeline_of_an_ideal_stage_is_a_10_bit_quantizer():
    ideal = stage(slope=-1e-12)
    assert model.pipeline_sndr(ideal) == pytest.approx(6.02 * 10 + 1.76 - 0.5, abs=0.3)


def test_pipeline_adds_noise_in_power():
    noise = 300e-6
    lsb = 1.2 / 1024
    power = model.AMPLITUDE ** 2 / 2
    expected = 10 * np.log10(power / (lsb ** 2 / 12 + noise ** 2))
    assert model.pipeline_sndr(stage(slope=-1e-12, noise=noise)) == pytest.approx(expected, abs=0.3)


def test_pipeline_sees_a_gain_slip_and_a_flipped_dac():
    good = model.pipeline_sndr(stage())
    assert model.pipeline_sndr(stage(sampling=15 / 7, dac=8 / 7)) < good - 10
    assert model.pipeline_sndr(stage(dac=-1.0)) < good - 20


def test_array_ratios_read_the_units_of_both_sides():
    sampling, dac = bench.array_ratios(os.path.join(ROOT, "tests", "cases", "mdac_array_units.spice"))
    # Cs 90 + 90 um2, Cf 60 + 60 um2
    assert dac == pytest.approx(1.5)
    assert sampling == pytest.approx(2.5)


def test_array_ratios_fail_without_units(tmp_path):
    netlist = tmp_path / "array.spice"
    netlist.write_text(".subckt mdac_array in_s_p in_f_p x_p\nXCs_p1 x_p in_s_p cap_cmim w=6u l=5u m=1\n.ends\n")
    with pytest.raises(SystemExit):
        bench.array_ratios(str(netlist))


def test_offsets_are_read_from_the_log_and_fail_when_missing():
    log = "step 10 upper 0.15\nupper_mv = 2.5\nlower_mv = -1.25\nresolution_mv = 0.2\n"
    assert bench.offsets(log) == pytest.approx((2.5e-3, -1.25e-3))
    with pytest.raises(SystemExit):
        bench.offsets("upper_mv = 2.5\n")
    with pytest.raises(SystemExit):
        bench.offsets("upper_mv = two\nlower_mv = 1\n")


def test_ramp_of_an_ideal_stage_hits_every_code_once_per_lsb():
    missing, dnl = model.linearity(stage(slope=-1e-12))
    assert missing == 0
    assert abs(dnl) < 0.01


def test_ramp_finds_the_codes_that_a_gain_slip_leaves_out():
    # one sampling unit of eight moved onto the flip plate: gain 16/9, so the backend sees too small a residue
    missing, dnl = model.linearity(stage(sampling=16 / 9, dac=7 / 9))
    assert missing > 20
    assert dnl == -1.0
    # a loop gain of 1300 leaves every code, with the steps at the sub-DAC's edges off by under half an LSB
    missing, dnl = model.linearity(stage())
    assert missing == 0
    assert 0.1 < abs(dnl) < 0.5


def test_offsets_inside_the_redundancy_change_no_pipeline_figure():
    clean = stage(cube=-5e-5, noise=200e-6)
    shifted = stage(cube=-5e-5, noise=200e-6, upper_offset=0.026, lower_offset=-0.026)
    assert model.pipeline_sndr(shifted) == pytest.approx(model.pipeline_sndr(clean), abs=0.1)
    assert model.linearity(shifted)[0] == 0
    # beyond the redundancy the residue leaves the backend's range
    assert model.pipeline_sndr(stage(cube=-5e-5, noise=200e-6, upper_offset=0.2)) < model.pipeline_sndr(clean) - 10


@pytest.mark.parametrize("text, value", [("6.4u", 6.4e-6), ("6.4e-6", 6.4e-6), ("2", 2.0), ("1.5meg", 1.5e6), (".5p", 0.5e-12)])
def test_spice_numbers_take_their_scale(text, value):
    assert bench.spice_number(text) == pytest.approx(value)


def test_spice_numbers_refuse_garbage():
    with pytest.raises(ValueError):
        bench.spice_number("6.4x")


def test_array_ratios_mix_suffixed_and_plain_sizes(tmp_path):
    netlist = tmp_path / "array.spice"
    netlist.write_text(".subckt mdac_array in_s_p in_f_p in_s_n in_f_n x_p x_n\n"
                       "XCs_p x_p in_s_p cap_cmim w=6.4u l=6.4u m=1\nXCf_p x_p in_f_p cap_cmim w=6.4e-6 l=6.4e-6 m=1\n"
                       "XCs_n x_n in_s_n cap_cmim w=6.4u l=6.4u m=1\nXCf_n x_n in_f_n cap_cmim w=6.4e-6 l=6.4e-6 m=1\n.ends\n")
    assert bench.array_ratios(str(netlist)) == pytest.approx((2.0, 1.0))


@pytest.mark.parametrize("line", ["Error: measure  dzn  find(AT) : out of interval",
                                  "doAnalyses: TRAN:  Timestep too small; initial timepoint",
                                  "Warning : IC on non-existent node - xdut.xcmfb_csf, ignored",
                                  "tran simulation(s) aborted"])
def test_block_logs_with_trouble_fail(tmp_path, line):
    path = str(tmp_path / "loop.sp")
    open(path + ".log", "w").write(f"Circuit: loop\n{line}\nloop: waveforms written\n")

    class Done:
        def wait(self):
            return 0

    with pytest.raises(SystemExit):
        bench.finish_ngspice(Done(), path, "loop: waveforms written")
    open(path + ".log", "w").write("Circuit: loop\nNo. of Data Rows : 10\nloop: waveforms written\n")
    assert "written" in bench.finish_ngspice(Done(), path, "loop: waveforms written")
