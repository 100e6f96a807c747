"""Behavioural model of the stage, and of a 10-bit pipeline with the stage first."""
from dataclasses import dataclass, replace

import numpy as np

from ramres import residue, sdr

VREF = residue.VREF
THRESHOLD = VREF / 4
BITS = 10
AMPLITUDE = 0.6 * 10 ** (-0.5 / 20)
SEARCH = 0.6
STEP = 1e-3


def _values(name, values, least):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < least:
        raise ValueError(f"{name} needs at least {least} values")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name} holds values that are not finite")
    return values


@dataclass(frozen=True)
class Transfer:
    """Summing node at the end of amplify against the output: x = offset + slope*vo + square*vo^2 + cube*vo^3.

    scatter is the rms of x about that curve, where the ringamp stops inside its dead zone, and beta is the
    feedback factor of the loop that the curve was taken in.
    """
    offset: float
    slope: float
    square: float
    cube: float
    scatter: float
    beta: float

    def __call__(self, vo):
        return self.offset + vo * (self.slope + vo * (self.square + vo * self.cube))

    @property
    def gain(self):
        """Open-loop gain at balance, negative for the inverting loop."""
        return 1 / self.slope


def fit_transfer(vo, vx, beta):
    """Fit the transfer to settled (vo, vx) pairs of a loop run."""
    vo = _values("vo", vo, 8)
    vx = _values("vx", vx, 8)
    if vo.size != vx.size:
        raise ValueError("vo and vx differ in length")
    if not np.isfinite(beta) or not 0 < beta < 1:
        raise ValueError(f"beta must lie between 0 and 1, got {beta}")
    if vo.max() < 0.4 or vo.min() > -0.4:
        raise ValueError("the residues must reach at least 0.4 V of both signs")
    cube, square, slope, offset = np.polyfit(vo, vx, 3)
    if slope >= 0:
        raise ValueError("the summing node follows the output, so the loop is not inverting")
    scatter = float(np.sqrt(np.sum((vx - np.polyval([cube, square, slope, offset], vo)) ** 2) / (vo.size - 4)))
    return Transfer(offset, slope, square, cube, scatter, beta)


@dataclass(frozen=True)
class Stage:
    """Parameters of the stage at one corner and bias code."""
    sampling: float          # (Cs + Cf) / Cf of the array
    dac: float               # Cs / Cf of the array
    transfer: Transfer
    noise: float             # input-referred rms, V
    upper_offset: float = 0.0
    lower_offset: float = 0.0


def decide(stage, vin):
    """Sub-DAC code from the two comparators, hi + lo - 1."""
    vin = np.asarray(vin, dtype=float)
    hi = vin > THRESHOLD + stage.upper_offset
    lo = vin > -THRESHOLD + stage.lower_offset
    return hi.astype(int) + lo.astype(int) - 1


def convert(stage, vin, rng=None, code=None):
    """Settled output and summing node of each conversion: (vo, vx, code).

    With rng given, each conversion takes the transfer's scatter and the input noise as draws of it.
    """
    vin = np.asarray(vin, dtype=float)
    code = decide(stage, vin) if code is None else np.broadcast_to(code, vin.shape)
    held = vin if rng is None else vin + rng.normal(0.0, stage.noise, vin.shape)
    stop = np.zeros_like(vin) if rng is None else rng.normal(0.0, stage.transfer.scatter, vin.shape)
    ideal = stage.sampling * held - stage.dac * code * VREF

    # charge balance vo = ideal + vx / beta, with vx on the loop's transfer: the root nearest the ideal residue
    def balance(vo):
        return vo - ideal - (stage.transfer(vo) + stop) / stage.transfer.beta

    # search outwards from the ideal residue, one millivolt interval at a time, nearest first
    low = np.full_like(ideal, np.nan)
    high = np.full_like(ideal, np.nan)
    count = int(round(SEARCH / STEP))
    for index in sorted(range(-count, count), key=lambda k: min(abs(k), abs(k + 1))):
        missing = np.isnan(low)
        if not np.any(missing):
            break
        a = ideal + index * STEP
        b = ideal + (index + 1) * STEP
        found = missing & (balance(a) * balance(b) <= 0)
        low[found], high[found] = a[found], b[found]
    if np.any(np.isnan(low)):
        raise ArithmeticError(f"the loop equation has no root within {SEARCH} V of the ideal residue")
    for _ in range(60):
        middle = (low + high) / 2
        same = np.sign(balance(middle)) == np.sign(balance(low))
        low = np.where(same, middle, low)
        high = np.where(same, high, middle)
    vo = (low + high) / 2
    return vo, stage.transfer(vo) + stop, code


def sine(points, cycles, amplitude=AMPLITUDE):
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(points) / points)


def stage_sdr(stage, points=64, cycles=7):
    """Estimator SDR of the model on the sine of the sdr bench, without noise, as a transient sees it.

    The curve's distortion is computed on the record, and the scatter adds its variance to that of V_nd,
    so that the figure does not hang on one draw of 64 stops.
    """
    vo, vx, _ = convert(stage, sine(points, cycles))
    a_ol = sdr.open_loop_gain(vx, vo)
    v_nd = (vx - vx.mean()) - (vo - vo.mean()) / a_ol
    distortion = np.var(v_nd) + stage.transfer.scatter ** 2
    # below 240 dB the figure is rounding, not distortion
    if distortion <= 1e-24 * np.var(vo):
        raise ValueError("the model has neither curvature nor scatter, so its SDR is unbounded")
    return 10 * np.log10(stage.transfer.beta ** 2 * np.var(vo) / distortion)


def hd3_dbc(stage, swing=0.55, points=4096, cycles=1021):
    """Third harmonic of the residue amplifier on a sine of the largest residue, sub-DAC held at its middle code."""
    vo, _, _ = convert(stage, sine(points, cycles, swing / stage.sampling), code=0)
    spectrum = np.abs(np.fft.rfft(vo)) ** 2
    third = (3 * cycles) % points
    third = min(third, points - third)
    return 10 * np.log10(spectrum[third] / spectrum[cycles])


def settling_error(stage, levels=np.linspace(-0.3, 0.3, 61)):
    """Largest residue error against best-fit gain over the sub-DAC's middle range, with the scatter at 3 sigma."""
    vo, _, code = convert(replace(stage, noise=0.0), levels)
    _, errors = residue.fit(vo, levels, code)
    return residue.worst(errors) + 3 * stage.transfer.scatter / stage.transfer.beta


def settling_by_code(stages):
    """Model residue error of each bias code, from a stage per code."""
    if not stages:
        raise ValueError("no bias code given")
    return {code: settling_error(stage) for code, stage in sorted(stages.items())}


def pipeline(stage, vin, rng=None):
    """Output of a 10-bit pipeline with this stage first and an ideal 9-bit backend that takes its gain as 2."""
    vo, _, code = convert(stage, vin, rng)
    step = 2 * VREF / 2 ** (BITS - 1)
    backend = np.clip(np.round(vo / step - 0.5) + 0.5, -2 ** (BITS - 2) + 0.5, 2 ** (BITS - 2) - 0.5) * step
    return (code * VREF + backend) / 2


def pipeline_sndr(stage, points=4096, cycles=1021, seed=1):
    """SNDR of the pipeline on a coherent sine at -0.5 dBFS, noise included."""
    out = pipeline(stage, sine(points, cycles), np.random.default_rng(seed))
    spectrum = np.abs(np.fft.rfft(out - out.mean())) ** 2
    tone = spectrum[cycles]
    return 10 * np.log10(tone / (spectrum[1:].sum() - tone))


def codes(stage, points=2 ** 17):
    """Output codes of the static pipeline on a slow full-scale ramp, without noise or scatter."""
    out = pipeline(stage, np.linspace(-VREF, VREF, points))
    lsb = 2 * VREF / 2 ** BITS
    return np.clip(np.floor(out / lsb) + 2 ** (BITS - 1), 0, 2 ** BITS - 1).astype(int)


def linearity(stage, points=2 ** 17):
    """(missing codes, worst DNL in LSB) from the ramp's histogram, the two end codes left out."""
    counts = np.bincount(codes(stage, points), minlength=2 ** BITS)[1:-1]
    dnl = counts / counts.mean() - 1
    return int(np.sum(counts == 0)), float(dnl[np.argmax(np.abs(dnl))])
