"""Synthetic stage waveforms in the benches' wrdata layout."""
import numpy as np

VDD = 1.2
PERIOD = 20e-9
STEP = 10e-12


def write(path, time, columns):
    data = np.column_stack([x for column in columns for x in (time, column)])
    np.savetxt(path, data)


def conversions(vins, gain=0.998, bump_mv=0.0, bump_at=None, bump_phase=None, cm=None, cmc=None, sense=None,
                csc=None):
    """Time and the settle bench's columns for conversions of the given inputs.

    bump_mv adds to the residue of conversion bump_at, only between the phases bump_phase = (start, stop)
    of a period when given. cm(time, phase) adds to the output common mode and cmc(index) sets cmc during conversion index.
    sense(k) sets ocm - ref as the CM comparators fire for the k-th time, and csc(k) sets C_SC's level
    from that decision on.
    """
    steps = int(round(PERIOD / STEP))
    count = np.arange((len(vins) + 1) * steps)
    time = count * STEP
    index = count // steps
    phase = (count % steps) * STEP
    clk = np.where(phase < PERIOD / 2, VDD, 0.0)
    phi1e = np.where((phase > 0.6e-9) & (phase < 10.1e-9), VDD, 0.0)
    phi1 = np.where((phase > 0.6e-9) & (phase < 10.4e-9), VDD, 0.0)
    clk_cmp = np.where((phase > 10.3e-9) & (phase < 11.4e-9), VDD, 0.0)
    phi2 = np.where((phase > 11.7e-9) | (phase < 0.3e-9), VDD, 0.0)

    # the conversion sampled in period k is amplified until after the clock edge that opens period k + 1
    converting = np.where(phase < 10.5e-9, index - 1, index).clip(0, len(vins) - 1)
    held = np.array(vins)[index.clip(0, len(vins) - 1)]
    vin = np.array(vins)[converting]
    code = np.where(vin > 0.15, 1, np.where(vin < -0.15, -1, 0))
    out = gain * (2 * vin - 0.6 * code)
    if bump_at is not None:
        bumped = converting == bump_at
        if bump_phase is not None:
            bumped &= (phase >= bump_phase[0]) & (phase < bump_phase[1])
        out = out + np.where(bumped, bump_mv * 1e-3, 0.0)
    common = 0.6 + (cm(time, phase) if cm else 0.0)
    d1 = np.where(code > 0, VDD, 0.0)
    d0 = np.where(code >= 0, VDD, 0.0)
    cmc_wave = np.array([cmc(k) for k in index]) if cmc else np.full_like(time, 0.6)
    zeros = np.zeros_like(time)

    # the CM comparators fire as phi2 falls, 0.3 ns into each period
    firing = np.where(phase < 0.3e-9, index, index + 1)
    ref = zeros + 0.6
    ocm = ref + (np.array([sense(k) for k in firing]) if sense else 0.0)
    csc_wave = np.array([csc(k) for k in (firing - 1).clip(0)]) if csc else zeros + 0.6
    columns = [0.6 + held / 2, 0.6 - held / 2, common + out / 2, common - out / 2, common + out / 2, common - out / 2,
               phi2, d1, d0, phi1, phi1e, clk_cmp, zeros + 0.6, zeros + 0.6, cmc_wave, zeros, clk,
               zeros + 0.6, csc_wave, ocm, ref]
    return time, columns
