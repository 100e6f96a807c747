"""Common mode and residue after a start from rail-charged trapped nodes (bench startup)."""
import os
import sys

import numpy as np

from ramres import commonmode, residue, settle, waves


def measure(paths, vdd, vcm=0.6, first=20, window=1e-9):
    figures = {}
    cm_worst, error_worst = 0.0, 0.0
    for path in paths:
        label = os.path.splitext(os.path.basename(path))[0].split("_")[-1]
        time, wave = waves.read_wrdata(path, settle.NAMES)
        pairs = settle.conversions(time, wave, vdd, warmup=0)
        if len(pairs) < first + 2:
            raise waves.WaveError(f"{path}: {len(pairs)} conversions, fewer than {first + 2}")
        out = wave["vout_p"] - wave["vout_n"]
        common = (wave["vout_p"] + wave["vout_n"]) / 2
        # largest distance from vcm over the last 1 ns of each amplify phase, not its value at one instant
        cm = [commonmode.deviation(time, common, vcm, end - window, end) for _, end in pairs]
        late = pairs[first - 1:]
        vin = [waves.at(time, wave["vinp"] - wave["vinn"], sample) for sample, _ in late]
        res = [waves.at(time, out, end) for _, end in late]
        code = [settle.code_of(waves.at(time, wave["d1"], end), waves.at(time, wave["d0"], end), vdd) for _, end in late]
        _, errors = residue.fit(res, vin, code)
        cm_late = np.array(cm[first - 1:])
        figures[f"cm_{label}_mv"] = 1e3 * float(cm_late.max())
        figures[f"cm_{label}_cycle1_mv"] = 1e3 * cm[0]
        figures[f"residue_{label}_mv"] = 1e3 * residue.worst(errors)
        cm_worst = max(cm_worst, float(cm_late.max()))
        error_worst = max(error_worst, residue.worst(errors))
    figures["cm_error_mv"] = 1e3 * cm_worst
    figures["residue_error_mv"] = 1e3 * error_worst
    return figures


def main(argv=None):
    vdd = waves.env_value("VDD", 1.2)
    vcm = waves.env_value("VCM", 0.6)
    return waves.post("startup", __doc__, lambda paths: measure(paths, vdd, vcm), argv, many=True)


if __name__ == "__main__":
    sys.exit(main())
