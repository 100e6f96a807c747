"""Ringing of the outputs at the end of long amplify phases (bench hold)."""
import sys

import numpy as np

from ramres import commonmode, waves

NAMES = ["vout_p", "vout_n", "phi2", "d1", "d0", "cmc", "clk", "phi1e", "cm_kick", "csf", "csc"]


def measure(path, vdd, window=5e-9, longest=30e-9, warmup=8):
    time, wave = waves.read_wrdata(path, NAMES)
    rises = waves.edges(time, wave["phi2"], vdd / 2, rising=True)
    # end each window at the clock edge that starts the phases, before they disturb the outputs
    falls = waves.edges(time, wave["clk"], vdd / 2, rising=True)
    phases = []
    for start in rises:
        later = falls[falls > start]
        if later.size and later[0] - start > longest:
            phases.append((start, later[0]))
    if not phases:
        raise waves.WaveError(f"no amplify phase longer than {longest * 1e9:.0f} ns in the record")

    # each long phase must have taken its common-mode step after it started
    kicks = np.concatenate([waves.edges(time, wave["cm_kick"], vdd / 2, rising=True),
                            waves.edges(time, wave["cm_kick"], vdd / 2, rising=False)])
    common = (wave["vout_p"] + wave["vout_n"]) / 2
    figures = {}
    ring, ripple = [], []
    for index, (start, end) in enumerate(phases):
        inside = kicks[(kicks > start) & (kicks < end - window)]
        if not inside.size:
            raise waves.WaveError(f"long phase {index} has no common-mode step before its last {window * 1e9:.0f} ns")
        swing = [commonmode.ripple(time, wave[name], end - window, end) for name in ("vout_p", "vout_n")]
        ring.append(max(swing))
        ripple.append(commonmode.ripple(time, common, end - window, end))
        figures[f"residue_{index}_v"] = waves.at(time, wave["vout_p"] - wave["vout_n"], end)
        figures[f"ring_{index}_mv"] = 1e3 * ring[-1]
        figures[f"cm_ripple_{index}_mv"] = 1e3 * ripple[-1]
        # size of the step, from the output CM just before and 100 ps after its edge
        figures[f"cm_step_{index}_mv"] = 1e3 * (waves.at(time, common, inside[0] + 100e-12)
                                                - waves.at(time, common, inside[0] - 100e-12))
    figures["ring_mv"] = 1e3 * max(ring)
    figures["cm_ripple_mv"] = 1e3 * max(ripple)
    figures["phases"] = len(phases)

    # warm-up of cmc over the conversions after the warm-up ones
    samples = waves.edges(time, wave["phi1e"], vdd / 2, rising=False)
    if samples.size < warmup + 3:
        raise waves.WaveError(f"only {samples.size} conversions in the record, {warmup} of them warm-up")
    figures["cmc_move_mv"] = commonmode.cmc_move_mv(time, wave["cmc"], samples[warmup:])
    return figures


def main(argv=None):
    vdd = waves.env_value("VDD", 1.2)
    return waves.post("hold", __doc__, lambda paths: measure(paths[0], vdd), argv)


if __name__ == "__main__":
    sys.exit(main())
