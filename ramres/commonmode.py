"""Common-mode figures: warm-up of cmc, output CM ripple and deviation."""
import numpy as np

from ramres import waves


def _values(name, values, least):
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} must be numbers: {error}") from error
    if values.ndim != 1 or values.size < least:
        raise ValueError(f"{name} needs at least {least} values, got {values.size if values.ndim == 1 else values.shape}")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name} holds values that are not finite")
    return values


def pair_means(values):
    """Mean of each two consecutive values, so a limit cycle of period two reads as a constant."""
    values = _values("cmc", values, 3)
    return (values[1:] + values[:-1]) / 2


def movement(values):
    """Largest minus smallest pair mean over the record, in the unit of the values."""
    means = pair_means(values)
    return float(means.max() - means.min())


def sampled(time, signal, instants):
    """Signal at each instant, which must lie inside the record."""
    instants = _values("instants", instants, 1)
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise waves.WaveError("an instant lies outside the record")
    return waves.at(time, signal, instants)


def cmc_move_mv(time, cmc, instants):
    """Movement of the pair mean of cmc, read at one instant of each recorded conversion, in mV."""
    return 1e3 * movement(sampled(time, cmc, instants))


def ripple(time, signal, start, end):
    """Peak-to-peak of signal between start and end."""
    span = (time >= start) & (time <= end)
    if np.count_nonzero(span) < 2:
        raise waves.WaveError(f"fewer than two points between {start:.4g} and {end:.4g} s")
    return float(np.ptp(signal[span]))


def deviation(time, signal, target, start, end):
    """Largest distance of signal from target between start and end."""
    span = (time >= start) & (time <= end)
    if np.count_nonzero(span) < 2:
        raise waves.WaveError(f"fewer than two points between {start:.4g} and {end:.4g} s")
    return float(np.max(np.abs(signal[span] - target)))
