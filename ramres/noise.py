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


def read(path, temp):
    row = np.loadtxt(path, ndmin=2)
    if row.shape != (1, 6):
        raise ValueError(f"{path}: expected one row of six columns, found {row.shape}")
    print("noise: an estimate from .noise of the amplify network and kT/C of the sampling network")
    return input_noise(row[0, 1], row[0, 3], row[0, 5], temp)


def main(argv=None):
    temp = waves.env_value("TEMP", 27)
    return waves.post("noise", __doc__, lambda paths: read(paths[0], temp), argv)


if __name__ == "__main__":
    sys.exit(main())
