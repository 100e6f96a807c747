"""Input-referred noise estimate of the stage: sampled kT/C plus the amplify phase's .noise."""
import math
import sys

import numpy as np

from ramres import waves

BOLTZMANN = 1.380649e-23
STAGE_GAIN = 2.0


def input_noise(amp_out, cx, ratio, temp_c):
    """Return a dict of the noise terms, in volts rms, differential and input-referred."""
    for name, value in (("amp_out", amp_out), ("cx", cx), ("ratio", ratio)):
        if not math.isfinite(value) or value <= 0:
            raise ValueError(f"{name} must be a positive number, got {value}")
    if ratio > 1:
        raise ValueError(f"the array cannot hold more than the summing node's capacitance (ratio {ratio})")
    kt = BOLTZMANN * (temp_c + 273.15)
    array = cx * ratio
    # each side samples kT*Cx on its summing node; the charge is read back through Cs+Cf
    sampled = math.sqrt(2 * kt * cx / array ** 2)
    amplify = amp_out / STAGE_GAIN
    return {
        "input_uv": 1e6 * math.hypot(sampled, amplify),
        "ktc_uv": 1e6 * sampled,
        "amplify_uv": 1e6 * amplify,
        "array_ff": 1e15 * array,
        "parasitic_ff": 1e15 * (cx - array),
    }


def read(path, temp, vdd):
    """Figures from noise.dat: amplify noise, summing-node capacitance, array ratio and the DAC's dzn and dzp."""
    try:
        row = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise waves.WaveError(f"cannot read {path}: {error}") from error
    if row.shape != (1, 10):
        raise ValueError(f"{path}: expected one row of ten columns, found {row.shape}")
    amp_out, cx, ratio, dzn, dzp = row[0, 1::2]
    for name, value in (("dzn", dzn), ("dzp", dzp)):
        if not 0 < value < vdd:
            raise ValueError(f"{name} of {value} V lies outside the supply, so the bias DAC's transient failed")
    print("noise: an estimate from .noise of the amplify network and kT/C of the sampling network")
    figures = input_noise(amp_out, cx, ratio, temp)
    figures["cx_ff"] = 1e15 * cx
    figures["ratio"] = ratio
    figures["dzn_v"] = dzn
    figures["dzp_v"] = dzp
    return figures


def main(argv=None):
    temp = waves.env_value("TEMP", 27)
    vdd = waves.env_value("VDD", 1.2)
    return waves.post("noise", __doc__, lambda paths: read(paths[0], temp, vdd), argv)


if __name__ == "__main__":
    sys.exit(main())
