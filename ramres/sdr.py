"""SDR estimator of a residue amplifier from its summing-node and output voltages.

The estimator follows the journal paper 'A 4-GS/s 10-ENOB 75-mW Ringamp ADC in
16-nm CMOS With Background Monitoring of Distortion', section IV-A, equations (3) to (5).
"""
import numpy as np


def _series(name, values):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 4:
        raise ValueError(f"{name} needs at least 4 samples")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name} holds values that are not finite")
    return values


def open_loop_gain(vx, vo):
    """A_ol = sum(Vo^2) / sum(Vo*Vx), both mean-removed."""
    vx = _series("vx", vx)
    vo = _series("vo", vo)
    if vx.size != vo.size:
        raise ValueError("vx and vo differ in length")
    vx = vx - vx.mean()
    vo = vo - vo.mean()
    cross = vo @ vx
    if cross == 0:
        raise ValueError("vx and vo are uncorrelated, so the gain is undefined")
    return (vo @ vo) / cross


def estimate(vx, vo, beta):
    """Return (sdr_db, a_ol) from the estimator."""
    if not np.isfinite(beta) or beta <= 0:
        raise ValueError("beta must be a positive number")
    vx = _series("vx", vx)
    vo = _series("vo", vo)
    a_ol = open_loop_gain(vx, vo)
    vx = vx - vx.mean()
    vo = vo - vo.mean()
    v_nd = vx - vo / a_ol
    noise = np.var(v_nd)
    if noise == 0:
        raise ValueError("V_nd is exactly zero, so the SDR is unbounded")
    return 10 * np.log10(beta ** 2 * np.var(vo) / noise), a_ol


def fft_sdr(residue, code, vref, gain, cycles):
    """SDR from a spectrum of the residue with the ideal sub-DAC staircase put back.

    The staircase gain*code*vref is added back, which leaves the sampled sine and
    the stage's errors. Removing the DC and the sine's bin (`cycles`, coherent
    sampling) from the spectrum leaves the distortion, whose power is compared with
    the same signal power var(Vo) as the estimator's.
    """
    residue = _series("residue", residue)
    code = np.asarray(code, dtype=float)
    if code.shape != residue.shape:
        raise ValueError("code and residue differ in length")
    n = residue.size
    if int(cycles) != cycles or not 0 < cycles < n / 2:
        raise ValueError("cycles must be a whole number between 0 and n/2")
    spectrum = np.fft.rfft(residue + gain * code * vref)
    spectrum[0] = 0
    spectrum[int(cycles)] = 0
    distortion = np.fft.irfft(spectrum, n)
    power = np.var(distortion)
    if power == 0:
        raise ValueError("no distortion power, so the SDR is unbounded")
    return 10 * np.log10(np.var(residue) / power)
