"""Trips of the supply monitor from the detector bench's staircase (its post script).

mon_ok must rise once on the way up and fall once on the way down. Prints trip_up_v (the supply
at the decision that raised mon_ok), trip_down_v (that cleared it), hyst_mv and toggles (edges
of mon_ok in all, 2 for a clean pair). A run whose mon_ok does not make exactly one rise before
the top and one fall after it fails its trips (999 V up, -999 V down).
"""

import os
import sys

import numpy as np

from . import measure, raw

FAIL_V = 999.0


def trips(t, vdd, ok, t_top):
    """(trip up, trip down, edges) of a staircase: vdd where ok rose before t_top and fell after."""
    level = np.asarray(vdd, float) / 2
    ups = measure.crossings(t, np.asarray(ok, float) - level, 0.0, rising=True)
    downs = measure.crossings(t, np.asarray(ok, float) - level, 0.0, rising=False)
    edges = ups.size + downs.size
    up = np.interp(ups[0], t, vdd) if ups.size == 1 and ups[0] < t_top else FAIL_V
    down = np.interp(downs[0], t, vdd) if downs.size == 1 and downs[0] > t_top else -FAIL_V
    return float(up), float(down), edges


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        vec = raw.vectors(os.path.join(folder, "detector.raw"), "tran")
        for need in ("time", "v(vdd)", "v(mon_ok)"):
            if need not in vec:
                raise measure.MeasureError(f"detector.raw lacks {need}")
        t, vdd = vec["time"], vec["v(vdd)"]
        up, down, edges = trips(t, vdd, vec["v(mon_ok)"], t[np.argmax(vdd)])
    except (raw.RawError, measure.MeasureError) as error:
        print(f"error: detector: {error}")
        return 1
    print(f"trip_up_v = {up:.5f}")
    print(f"trip_down_v = {down:.5f}")
    print(f"hyst_mv = {(up - down) * 1e3:.3f}")
    print(f"toggles = {edges}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
