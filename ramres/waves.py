"""Waveform files written by ngspice's wrdata."""
import argparse
import os
import sys

import numpy as np


class WaveError(ValueError):
    pass


def read_wrdata(path, names):
    """Return (time, {name: values}) from a wrdata file of len(names) vectors."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise WaveError(f"cannot read {path}: {error}") from error
    if data.shape[0] < 2 or data.shape[1] != 2 * len(names):
        raise WaveError(f"{path}: expected {2 * len(names)} columns of data, found shape {data.shape}")
    if not np.all(np.isfinite(data)):
        raise WaveError(f"{path}: holds values that are not finite")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise WaveError(f"{path}: time does not increase")
    return time, {name: data[:, 2 * i + 1] for i, name in enumerate(names)}


def edges(time, signal, level, rising):
    """Times at which signal crosses level, rising or falling, by linear interpolation."""
    above = signal > level
    index = np.where(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def at(time, signal, when):
    return np.interp(when, time, signal)


def env_value(name, default):
    """A corner parameter that signoff passes to post scripts, such as SIGNOFF_VDD."""
    return float(os.environ.get(f"SIGNOFF_{name}", default))


def post(bench, description, compute, argv=None, many=False):
    """Command line of a post script: read data files in SIGNOFF_DIR, print 'name = value' lines."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("data", nargs="+" if many else None)
    args = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR", ".")
    names = args.data if many else [args.data]
    try:
        figures = compute([os.path.join(folder, name) for name in names])
    except (OSError, WaveError, ValueError) as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0
