"""Ringing of the outputs at the end of long amplify phases (bench hold)."""
import sys

import numpy as np

from ramres import waves

NAMES = ["vout_p", "vout_n", "phi2", "d1", "d0", "cmc", "clk"]


def measure(path, vdd, window=5e-9, longest=30e-9):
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
    figures = {}
    ring = []
    for index, (start, end) in enumerate(phases):
        span = (time >= end - window) & (time <= end)
        swing = [np.ptp(wave[name][span]) for name in ("vout_p", "vout_n")]
        ring.append(max(swing))
        residue = waves.at(time, wave["vout_p"] - wave["vout_n"], end)
        figures[f"residue_{index}_v"] = residue
        figures[f"ring_{index}_mv"] = 1e3 * ring[-1]
    figures["ring_mv"] = 1e3 * max(ring)
    figures["phases"] = len(phases)
    return figures


def main(argv=None):
    vdd = waves.env_value("VDD", 1.2)
    return waves.post("hold", __doc__, lambda paths: measure(paths[0], vdd), argv)


if __name__ == "__main__":
    sys.exit(main())
