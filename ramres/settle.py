"""Settled-residue figures of a stage transient (benches settle and settle80)."""
import sys

import numpy as np

from ramres import coarse, commonmode, residue, waves

NAMES = ["vinp", "vinn", "vout_p", "vout_n", "load_p", "load_n", "phi2", "d1", "d0",
         "phi1", "phi1e", "clk_cmp", "x_p", "x_n", "cmc", "idd", "clk", "csf", "csc", "ocm", "ref"]


# Amplify ends as phi2 falls and the next stage holds what is on the outputs. The residue is read
# 50 ps before phi2 falls through 90 % of vdd: after the clock edge and what it sets off inside the
# stage, before phi2's own edge couples into the outputs.
END_LEVEL = 0.9
END_LEAD = 50e-12


def conversions(time, wave, vdd, warmup):
    """Sampling instant and end of amplify of each recorded conversion."""
    samples = waves.edges(time, wave["phi1e"], vdd / 2, rising=False)
    rises = waves.edges(time, wave["phi2"], vdd / 2, rising=True)
    falls = waves.edges(time, wave["phi2"], vdd / 2, rising=False)
    leaving = waves.edges(time, wave["phi2"], END_LEVEL * vdd, rising=False)
    pairs = []
    for sample in samples:
        rise = rises[rises > sample]
        fall = falls[falls > sample]
        if not rise.size or not fall.size:
            continue
        if fall[0] < rise[0]:
            raise waves.WaveError(f"phi2 is high at the sample at {sample * 1e9:.3f} ns")

        # the last crossing before phi2 falls through half, so a dip in amplify does not end it
        edge = leaving[(leaving > rise[0]) & (leaving <= fall[0])]
        if not edge.size:
            raise waves.WaveError(f"phi2 falls at {fall[0] * 1e9:.3f} ns without crossing {END_LEVEL:.0%} of vdd")
        pairs.append((sample, edge[-1] - END_LEAD))
    if len(pairs) <= warmup:
        raise waves.WaveError(f"only {len(pairs)} whole conversions in the record, {warmup} of them warm-up")
    return pairs[warmup:]


def code_of(d1, d0, vdd):
    if d1 > vdd / 2:
        return 1
    return 0 if d0 > vdd / 2 else -1


def measure(path, vdd, vcm=0.6, warmup=8):
    time, wave = waves.read_wrdata(path, NAMES)
    out = wave["vout_p"] - wave["vout_n"]
    load = wave["load_p"] - wave["load_n"]
    vin, res, code, drift, hold, cm = [], [], [], [], [], []
    recorded = conversions(time, wave, vdd, warmup)
    for sample, end in recorded:
        vin.append(waves.at(time, wave["vinp"] - wave["vinn"], sample))
        res.append(waves.at(time, out, end))
        code.append(code_of(waves.at(time, wave["d1"], end), waves.at(time, wave["d0"], end), vdd))
        window = (time >= end - 1e-9) & (time <= end)
        drift.append(np.max(np.abs(out[window] - res[-1])))
        opened = waves.edges(time, wave["phi2"], vdd / 2, rising=False)
        opened = opened[opened > end]
        if not opened.size:
            raise waves.WaveError("phi2 does not fall after the last amplify phase")
        hold.append(waves.at(time, load, opened[0] + 0.3e-9) - res[-1])
        cm.append(waves.at(time, (wave["vout_p"] + wave["vout_n"]) / 2, end) - vcm)
    gain, errors = residue.fit(res, vin, code)
    _, offset, fitted = residue.fit_offset(res, residue.ideal_residue(vin, code))
    figures = {
        "error_mv": 1e3 * residue.worst(errors),
        "drift_mv": 1e3 * max(drift),
        "gain": gain,
        "error_fit_mv": 1e3 * residue.worst(fitted),
        "offset_mv": 1e3 * offset,
        "hold_mv": 1e3 * np.max(np.abs(hold)),
        "cm_end_mv": 1e3 * np.max(np.abs(cm)),
        "cmc_move_mv": commonmode.cmc_move_mv(time, wave["cmc"], [sample for sample, _ in recorded]),
    }
    for value in (-1, 0, 1):
        chosen = np.array(code) == value
        if chosen.any():
            figures[f"code_{'mpz'[value + 1]}_mean_mv"] = 1e3 * float(np.mean(errors[chosen]))
    wrong = np.array(code) != residue.decision(np.array(vin))
    figures["codes_off_ideal"] = int(wrong.sum())
    figures.update(diagnostics(time, wave, vdd, vcm))

    # coarse common-mode steps over the whole run, warm-up included
    instants, sensed, actions = coarse.decisions(time, wave["ocm"], wave["ref"], wave["csc"], wave["cmc"],
                                                 wave["phi2"], wave["phi1e"], vdd)
    figures.update(coarse.figures(sensed, actions, int(np.count_nonzero(instants < recorded[0][0]))))
    return figures, errors


def diagnostics(time, wave, vdd, vcm):
    half = vdd / 2
    falls = waves.edges(time, wave["phi1e"], half, rising=False)
    fires = waves.edges(time, wave["clk_cmp"], half, rising=True)
    skews = [fires[fires > t][0] - t for t in falls if np.any(fires > t)]
    phi1_falls = waves.edges(time, wave["phi1"], half, rising=False)
    phi2_rises = waves.edges(time, wave["phi2"], half, rising=True)
    reset = 0.0
    for start in phi1_falls:
        later = phi2_rises[phi2_rises > start]
        if later.size:
            window = (time > start) & (time < later[0])
            for name in ("vout_p", "vout_n"):
                reset = max(reset, np.max(np.abs(wave[name][window] - vcm)))
    cmc = [waves.at(time, wave["cmc"], t) for t in falls]
    return {
        "skew_ps": 1e12 * min(skews) if skews else float("nan"),
        "reset_mv": 1e3 * reset,
        "cmc_first_v": cmc[0] if cmc else float("nan"),
        "cmc_last_v": cmc[-1] if cmc else float("nan"),
    }


def main(argv=None):
    vdd = waves.env_value("VDD", 1.2)
    vcm = waves.env_value("VCM", 0.6)

    def compute(paths):
        figures, errors = measure(paths[0], vdd, vcm)
        print("settle: errors in mV " + " ".join(f"{1e3 * e:.3f}" for e in errors))
        return figures

    return waves.post("settle", __doc__, compute, argv)


if __name__ == "__main__":
    sys.exit(main())
