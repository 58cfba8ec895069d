"""Held VREF against supply from the supply bench's staircase (its post script).

Each level of the staircase lasts three cycles; its VREF is the held value at the end of the last
one (track mode: one cycle's result). The reference is VREF at 1.98 V. Prints vref_<mV>_v for each
level, err_<mV>_mv against the reference, and vdd_valid_v: the supply, interpolated between levels,
below which VREF leaves 0.1 % of the reference (999 if no level is inside, the lowest level if all
are); ripple_track_mv, VREF's peak-to-peak over the last cycle at 1.70 V (DR-3; the 1.98 V level
starts at enable and may still be settling); mon_off_v, the highest level at whose end the supply monitor holds mon_ok low (its falling
trip lies between that level and the next one up); and margin_mv = mon_off_v - vdd_valid_v, which
must not be negative: below mon_off_v ready is low, above it VREF is valid.
"""

import os
import sys

import numpy as np

from . import measure, raw

TOLERANCE = 1e-3
FAIL_V = 999.0


def levels(t, vdd, held_edges, held_values, count=3, step=2e-3):
    """(level, VREF, end time) of each level that holds for at least count hold phases.

    Hold phases are grouped by the supply at their end; a level's VREF is its group's last held value.
    """
    supply = np.interp(held_edges, t, vdd)
    out, group = [], [0]
    for i in range(1, supply.size + 1):
        if i < supply.size and abs(supply[i] - supply[group[0]]) < step:
            group.append(i)
            continue
        if len(group) >= count:
            last = group[-1]
            out.append((float(np.median(supply[group])), float(held_values[last]), float(held_edges[last])))
        group = [i]
    return out


def valid_supply(pairs, reference):
    """Lowest supply at which VREF is within TOLERANCE of reference, interpolated down the staircase."""
    pairs = sorted(((level, vref) for level, vref, _ in pairs), reverse=True)
    band = TOLERANCE * reference
    if abs(pairs[0][1] - reference) > band:
        return FAIL_V
    for (v_hi, e_hi), (v_lo, e_lo) in zip(pairs, pairs[1:]):
        if abs(e_lo - reference) > band:
            err_hi, err_lo = abs(e_hi - reference), abs(e_lo - reference)
            return v_hi + (band - err_hi) / (err_lo - err_hi) * (v_lo - v_hi)
    return pairs[-1][0]


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        vec = raw.vectors(os.path.join(folder, "supply.raw"), "tran")
        for need in ("time", "v(vref)", "v(vdd)", "v(xdut.sh)", "v(mon_ok)"):
            if need not in vec:
                raise measure.MeasureError(f"supply.raw lacks {need}")
        t, vdd = vec["time"], vec["v(vdd)"]
        edges, held = measure.held_values(t, vec["v(vref)"], vec["v(xdut.sh)"] - vdd / 2, 0.0)
        pairs = levels(t, vdd, edges, held)
        top = [vref for level, vref, _ in pairs if abs(level - 1.98) < 5e-3]
        if not top or len(pairs) < 3:
            raise measure.MeasureError("the staircase has no 1.98 V level or too few levels")
        reference = top[0]
        end = next(stop for level, _, stop in pairs if abs(level - 1.70) < 5e-3)
        period = np.median(np.diff(edges))
        window = (t >= end - period) & (t <= end - 20e-9)
        ripple = float(np.ptp(vec["v(vref)"][window]) * 1e3)
        ok = vec["v(mon_ok)"] - vdd / 2
    except (raw.RawError, measure.MeasureError) as error:
        print(f"error: supply: {error}")
        return 1
    off = [level for level, _, end in pairs if np.interp(end, t, ok) < 0]
    valid = valid_supply(pairs, reference)
    mon_off = max(off) if off else -FAIL_V
    for level, vref, _ in pairs:
        name = f"{round(level * 1000)}"
        print(f"vref_{name}_v = {vref:.6f}")
        print(f"err_{name}_mv = {(vref - reference) * 1e3:.4f}")
    print(f"vdd_valid_v = {valid:.4f}")
    print(f"ripple_track_mv = {ripple:.4f}")
    print(f"mon_off_v = {mon_off:.4f}")
    print(f"margin_mv = {(mon_off - valid) * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
