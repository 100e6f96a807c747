"""Settled-residue fits against 2*vin - D*vref: one gain through the origin, or a gain and an offset."""
import numpy as np

VREF = 0.6


def decision(vin, threshold=VREF / 4):
    """Ideal sub-ADC code of a differential input."""
    return np.where(vin > threshold, 1, np.where(vin < -threshold, -1, 0))


def ideal_residue(vin, code, vref=VREF):
    vin = np.asarray(vin, dtype=float)
    return 2.0 * vin - np.asarray(code, dtype=float) * vref


def _check(name, values):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise ValueError(f"{name} must be a non-empty list of numbers")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name} holds values that are not finite")
    return values


def fit(residue, vin, code, vref=VREF):
    """Return (gain, errors): errors of the residues against gain * ideal, in volts."""
    residue = _check("residue", residue)
    vin = _check("vin", vin)
    code = _check("code", code)
    if not (residue.size == vin.size == code.size):
        raise ValueError("residue, vin and code differ in length")
    if not np.all(np.isin(code, (-1, 0, 1))):
        raise ValueError("code must be -1, 0 or +1")
    ideal = ideal_residue(vin, code, vref)
    power = ideal @ ideal
    if power == 0:
        raise ValueError("the ideal residues are all zero, so no gain can be fitted")
    gain = (residue @ ideal) / power
    return gain, residue - gain * ideal


def worst(errors):
    """Largest error magnitude, whatever its sign."""
    errors = _check("errors", errors)
    return float(np.max(np.abs(errors)))


def fit_offset(res, ideal):
    """Gain and offset by least squares; return (gain, offset, errors)."""
    res = _check("residue", res)
    ideal = _check("ideal", ideal)
    if res.size != ideal.size or res.size < 3:
        raise ValueError("need at least three residues, as many as ideal values")
    if np.ptp(ideal) == 0:
        raise ValueError("the ideal residues are all equal, so no gain can be fitted")
    gain, offset = np.polyfit(ideal, res, 1)
    return gain, offset, res - gain * ideal - offset
