"""SDR estimator of a residue amplifier from its summing-node and output voltages.

The estimator follows the journal paper 'A 4-GS/s 10-ENOB 75-mW Ringamp ADC in
16-nm CMOS With Background Monitoring of Distortion', section IV-A, equations (3) to (5).
"""
import numpy as np

from ramres import residue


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


def dc_gain(residue_out, vin, code):
    """Stage gain G from static conversions: one gain through the origin against 2*vin - D*vref."""
    code = np.asarray(code, dtype=float)
    if not (np.any(code == 1) and np.any(code == -1)):
        raise ValueError("static conversions must include sub-DAC codes +1 and -1")
    gain, errors = residue.fit(residue_out, vin, code)
    return gain, errors


def fft_sdr(residue_out, code, vref, gain, cycles):
    """SDR from a spectrum of the residue with the sub-DAC staircase put back.

    The staircase gain*code*vref is added back, which leaves the sampled sine and
    the stage's errors. Removing the DC and the sine's bin (`cycles`, coherent
    sampling) from the spectrum leaves the distortion, whose power is compared with
    the same signal power var(Vo) as the estimator's. The gain must be the stage's
    DC gain from static conversions, because a gain fitted on the sine itself takes
    the sampling instant's timing error into the staircase.
    """
    residue_out = _series("residue", residue_out)
    code = _series("code", code)
    if code.shape != residue_out.shape:
        raise ValueError("code and residue differ in length")
    if not np.all(np.isin(code, (-1, 0, 1))):
        raise ValueError("code must be -1, 0 or +1")
    if not np.isfinite(gain) or gain <= 0:
        raise ValueError(f"the stage gain must be a positive number, got {gain}")
    if not np.isfinite(vref) or vref <= 0:
        raise ValueError(f"vref must be a positive number, got {vref}")
    n = residue_out.size
    if int(cycles) != cycles or not 0 < cycles < n / 2:
        raise ValueError("cycles must be a whole number between 0 and n/2")
    spectrum = np.fft.rfft(residue_out + gain * code * vref)
    spectrum[0] = 0
    spectrum[int(cycles)] = 0
    distortion = np.fft.irfft(spectrum, n)
    power = np.var(distortion)
    if power == 0:
        raise ValueError("no distortion power, so the SDR is unbounded")
    return 10 * np.log10(np.var(residue_out) / power)


def free_staircase(residue_out, code, vref, cycles):
    """Staircase gain that leaves the least power outside the DC and the sine's bin, and the SDR it gives.

    This is the sub-DAC's own gain as the spectrum sees it. A stage whose sub-DAC gain differs
    from its DC gain shows the difference here and not in the estimator.
    """
    residue_out = _series("residue", residue_out)
    code = _series("code", code)
    if code.shape != residue_out.shape:
        raise ValueError("code and residue differ in length")

    # remove the DC and the tone from both parts, then fit the staircase by least squares
    def outside(values):
        spectrum = np.fft.rfft(values)
        spectrum[0] = 0
        spectrum[int(cycles)] = 0
        return np.fft.irfft(spectrum, values.size)

    left = outside(residue_out)
    steps = outside(code * vref)
    if steps @ steps == 0:
        raise ValueError("the staircase lies wholly in the DC and the sine's bin, so no step can be fitted")
    gain = -(left @ steps) / (steps @ steps)
    return gain, fft_sdr(residue_out, code, vref, gain, cycles)
