"""Coarse common-mode steps, read at the CMFB's sense node."""
import numpy as np

from ramres import waves

# a pump capacitor within a tenth of vdd of a rail, and that far from cmc, was charged by its pump
RAIL = 0.1

# Read the sense error before phi2's edge begins. Within 100 ps of its crossing the edge kicks
# ocm - ref by about 10 mV, which is gone again 50 ps after it.
BEFORE = 200e-12


def decisions(time, ocm, ref, csc, cmc, phi2, phi1e, vdd):
    """Instant and sense error ocm - ref of each decision, and the coarse pump's action after it.

    The action is +1 where the up pump charged C_SC to vdd (cmc rises, the output common mode falls),
    -1 where the down pump discharged it, and 0 where neither fired. A C_SC that holds cmc from the
    last sharing reads as no firing, even with cmc near a rail.
    """
    half = vdd / 2
    fires = waves.edges(time, phi2, half, rising=False)
    charged = waves.edges(time, phi1e, half, rising=False)
    instants, errors, actions = [], [], []
    for fire in fires:
        later = charged[charged > fire]
        if not later.size or fire - BEFORE < time[0]:
            continue
        instants.append(fire)
        errors.append(float(waves.at(time, ocm - ref, fire - BEFORE)))
        level = waves.at(time, csc, later[0])
        pumped = abs(level - waves.at(time, cmc, later[0])) > RAIL * vdd
        actions.append(0 if not pumped else 1 if level > (1 - RAIL) * vdd else -1 if level < RAIL * vdd else 0)
    if len(errors) < 2:
        raise waves.WaveError(f"only {len(errors)} common-mode decisions in the record")
    return np.array(instants), np.array(errors), np.array(actions)


def figures(errors, actions, recorded_from=0):
    """Window and step of the coarse path at ocm, in mV.

    coarse_window_mv bounds the window from above: the least error at which the up pump fired less
    the greatest at which the down pump fired. quiet_span_mv bounds it from below: the span of the
    errors at which neither fired. coarse_step_mv is the median change of the error over the conversion
    after a coarse firing. coarse_fires counts firings from recorded_from on, and coarse_reversals
    counts firings opposite to the one in the conversion before, over the whole record.
    """
    errors = np.asarray(errors, dtype=float)
    actions = np.asarray(actions)
    if errors.ndim != 1 or errors.size != actions.size or errors.size < 2:
        raise ValueError("errors and actions must be lists of the same length, at least two")
    if not np.all(np.isfinite(errors)):
        raise ValueError("errors hold values that are not finite")
    if not np.all(np.isin(actions, (-1, 0, 1))):
        raise ValueError("actions must be -1, 0 or +1")

    out = {
        "coarse_fires": int(np.count_nonzero(actions[recorded_from:])),
        "coarse_reversals": int(np.count_nonzero(actions[1:] * actions[:-1] < 0)),
    }
    up, down, quiet = errors[actions > 0], errors[actions < 0], errors[actions == 0]
    if up.size and down.size:
        out["coarse_window_mv"] = 1e3 * (up.min() - down.max())
    if quiet.size:
        out["quiet_span_mv"] = 1e3 * np.ptp(quiet)
    fired = np.nonzero(actions[:-1])[0]
    if fired.size:
        out["coarse_step_mv"] = 1e3 * float(np.median(np.abs(errors[fired + 1] - errors[fired])))
    return out
