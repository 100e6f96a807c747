#!/usr/bin/env python3
"""Datasheet plots from the run folders that signoff leaves under build/signoff/ramres/spec."""
import argparse
import importlib.util
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from ramres import residue, settle, waves  # noqa: E402

CORNERS = {"tt": 1.2, "ss_cold": 1.08, "ff_hot": 1.32}


def load_bench():
    spec = importlib.util.spec_from_file_location("sdr_bench", os.path.join(ROOT, "benches", "sdr.py"))
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


def sdr_record(folder, vdd):
    """Input, residue and code of the 64 sine conversions of one sdr run."""
    bench = load_bench()
    devices = bench.bootstrap_devices(os.path.join(folder, "cells.spice"))
    probes = [net for net in sorted({net for _, pins in devices for net in pins}) if net != "0"]
    time, wave = waves.read_wrdata(os.path.join(folder, "sdr.dat"), bench.NAMES + probes)
    half = vdd / 2
    samples = waves.edges(time, wave["phi1e"], half, rising=False)
    ends = waves.edges(time, wave["clk"], half, rising=True)
    record = []
    for sample in samples:
        later = ends[ends > sample]
        if later.size and bench.WARMUP <= int(sample // bench.PERIOD) < bench.WARMUP + bench.RECORD:
            record.append((sample, later[0]))
    if len(record) != bench.RECORD:
        raise SystemExit(f"datasheet_plots: {len(record)} sine conversions in {folder}, {bench.RECORD} expected")
    # the bottom plates' voltage at the sampling instant, which the array holds
    vin = np.array([waves.at(time, wave["in_s_p"] - wave["in_s_n"], s) for s, _ in record])
    vo = np.array([waves.at(time, wave["vout_p"] - wave["vout_n"], e) for _, e in record])
    code = np.array([bench.code_of(time, wave, e, half) for _, e in record])
    return vin, vo, code, bench.CYCLES


def settle_errors(base, corner):
    """Input, residue and error against best-fit gain of each recorded conversion of one settle run."""
    vdd = CORNERS[corner]
    time, wave = waves.read_wrdata(os.path.join(base, "settle", corner, "settle.dat"), settle.NAMES)
    out = wave["vout_p"] - wave["vout_n"]
    vin, res, code = [], [], []
    for sample, end in settle.conversions(time, wave, vdd, 8):
        vin.append(waves.at(time, wave["vinp"] - wave["vinn"], sample))
        res.append(waves.at(time, out, end))
        code.append(settle.code_of(waves.at(time, wave["d1"], end), waves.at(time, wave["d0"], end), vdd))
    _, errors = residue.fit(res, vin, code)
    return np.array(vin), np.array(res), np.asarray(errors)


def plot_transfer(base, path):
    vin, res, _ = settle_errors(base, "tt")
    order = np.argsort(vin)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    top.plot(vin[order], res[order], "o-", markersize=4)
    top.set_ylabel("residue (V)")
    top.set_title("Settled residue of the step record, schematic")
    top.grid(True)
    for corner in ("tt", "ff_hot"):
        vin, _, errors = settle_errors(base, corner)
        bottom.plot(vin, 1e3 * errors, "o", markersize=4, label=corner)
    bottom.axhline(0.6, color="grey", linestyle="--")
    bottom.axhline(-0.6, color="grey", linestyle="--")
    bottom.set_xlabel("differential input (V)")
    bottom.set_ylabel("error against best-fit gain (mV)")
    bottom.set_ylim(-0.7, 0.7)
    bottom.legend()
    bottom.grid(True)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    print(f"datasheet_plots: wrote {path}")


def printed(folder, name):
    """A figure that the run printed in its command.log."""
    for line in open(os.path.join(folder, "command.log")):
        field, _, value = line.partition(" = ")
        if field == name:
            return float(value)
    raise SystemExit(f"datasheet_plots: {folder} printed no {name}")


def plot_spectrum(folder, path):
    _, vo, code, cycles = sdr_record(folder, CORNERS["tt"])

    # the staircase at the stage's DC gain, as the bench's FFT reference puts it back
    restored = vo + printed(folder, "dc_gain") * code * residue.VREF
    spectrum = np.abs(np.fft.rfft((restored - restored.mean()) * 1.0)) ** 2
    spectrum = 10 * np.log10(spectrum / spectrum[cycles] + 1e-30)
    figure, axis = plt.subplots(figsize=(6, 3.5))
    axis.plot(np.arange(spectrum.size) / vo.size * 50, spectrum, "o-", markersize=3)
    axis.set_xlabel("frequency (MHz), 50 MS/s")
    axis.set_ylabel("dBc")
    axis.set_ylim(-140, 5)
    axis.set_title("Residue, staircase put back, 64 conversions, tt, schematic")
    axis.grid(True)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    print(f"datasheet_plots: wrote {path}")


def plot_settling(base, path):
    figure, axis = plt.subplots(figsize=(6, 3.5))
    for corner, vdd in CORNERS.items():
        data = os.path.join(base, "settle", corner, "settle.dat")
        time, wave = waves.read_wrdata(data, settle.NAMES)
        recorded = settle.conversions(time, wave, vdd, 8)
        out = wave["vout_p"] - wave["vout_n"]
        # the first full-scale conversion of the record, against its value at the end of amplify
        sample, end = recorded[0]
        window = (time >= end - 8e-9) & (time <= end)
        final = waves.at(time, out, end)
        axis.plot(1e9 * (time[window] - end), 1e3 * (out[window] - final), label=corner)
    axis.set_xlabel("time before the end of amplify (ns)")
    axis.set_ylabel("output less its final value (mV)")
    axis.set_ylim(-5, 5)
    axis.set_title("Settling of a full-scale residue, schematic")
    axis.grid(True)
    axis.legend()
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    print(f"datasheet_plots: wrote {path}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", help="a build/signoff/ramres/spec folder of a whole run")
    parser.add_argument("--out", default=os.path.join(ROOT, "doc"))
    args = parser.parse_args()
    plot_transfer(args.spec, os.path.join(args.out, "datasheet_residue.png"))
    plot_spectrum(os.path.join(args.spec, "sdr", "tt"), os.path.join(args.out, "datasheet_spectrum.png"))
    plot_settling(args.spec, os.path.join(args.out, "datasheet_settling.png"))


if __name__ == "__main__":
    main()
