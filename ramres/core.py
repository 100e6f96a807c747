"""Settled residue of the ringamp core alone in its flip-around loop (bench core)."""
import sys

import numpy as np

from ramres import residue, waves

NAMES = ["vin_p", "vin_n", "vout_p", "vout_n", "x_p", "x_n", "phi1e", "clk", "cmc", "csf", "csc"]


def measure(path, vdd, vcm=0.6, warmup=8):
    time, wave = waves.read_wrdata(path, NAMES)
    half = vdd / 2
    samples = waves.edges(time, wave["phi1e"], half, rising=False)
    ends = waves.edges(time, wave["clk"], half, rising=True)
    pairs = [(s, ends[ends > s][0]) for s in samples if np.any(ends > s)]
    if len(pairs) <= warmup:
        raise waves.WaveError(f"only {len(pairs)} whole conversions in the record, {warmup} of them warm-up")
    out = wave["vout_p"] - wave["vout_n"]
    common = (wave["vout_p"] + wave["vout_n"]) / 2
    vin, res, drift, cm = [], [], [], []
    for sample, end in pairs[warmup:]:
        vin.append(waves.at(time, wave["vin_p"] - wave["vin_n"], sample))
        res.append(waves.at(time, out, end))
        window = (time >= end - 1e-9) & (time <= end)
        drift.append(np.max(np.abs(out[window] - res[-1])))
        cm.append(waves.at(time, common, end) - vcm)
    code = np.zeros(len(res))
    gain, errors = residue.fit(res, vin, code)
    fgain, offset, ferrors = residue.fit_offset(res, residue.ideal_residue(vin, code))
    print("core: errors in mV " + " ".join(f"{1e3 * e:.3f}" for e in errors))
    cmc = [waves.at(time, wave["cmc"], end) for _, end in pairs]
    return {
        "error_mv": 1e3 * residue.worst(errors),
        "drift_mv": 1e3 * max(drift),
        "gain": gain,
        "error_fit_mv": 1e3 * residue.worst(ferrors),
        "offset_mv": 1e3 * offset,
        "cm_end_mv": 1e3 * max(np.abs(cm)),
        "cmc_first_v": cmc[warmup],
        "cmc_last_v": cmc[-1],
    }


def main(argv=None):
    vdd = waves.env_value("VDD", 1.2)
    vcm = waves.env_value("VCM", 0.6)
    return waves.post("core", __doc__, lambda paths: measure(paths[0], vdd, vcm), argv)


if __name__ == "__main__":
    sys.exit(main())
