"""Measurements on the held reference: the held value, settling, the box-method TC, worst picks.

All times in seconds and voltages in volts, as ngspice writes them.
"""

import numpy as np


class MeasureError(Exception):
    """The waveform does not hold what the measurement needs."""


def crossings(t, v, level, rising=True):
    """Times where v crosses level in one direction, linearly interpolated."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    if t.shape != v.shape or t.size < 2:
        raise MeasureError("time and signal need the same length, at least 2 points")
    above = v > level
    index = np.nonzero(~above[:-1] & above[1:] if rising else above[:-1] & ~above[1:])[0]
    v0, v1 = v[index], v[index + 1]
    return t[index] + (level - v0) / (v1 - v0) * (t[index + 1] - t[index])


def held_values(t, vref, strobe, level, before=20e-9):
    """The held output at the end of each hold phase.

    The hold node moves only while the S/H's strobe is high (sh in track mode; in averaging mode
    the hold node moves during shr and is still during sh); the hold phase ends as the strobe
    rises. So the held value is vref at `before` seconds ahead of each rising edge of the strobe.
    Returns (times of the edges, held values).
    """
    edges = crossings(t, strobe, level, rising=True)
    edges = edges[edges - before >= np.asarray(t)[0]]
    if edges.size == 0:
        raise MeasureError("the strobe never rises, so no hold phase ends")
    return edges, np.interp(edges - before, t, vref)


def settle_time(t, v, final, tolerance, start=0.0):
    """Time after `start` from which v stays within tolerance * |final| of final for good.

    Returns 0 when v is inside the band from start on; raises if v is outside the band at the end.
    """
    t, v = np.asarray(t, float), np.asarray(v, float)
    band = tolerance * abs(final)
    outside = np.abs(v - final) > band
    after = t >= start
    if not after.any():
        raise MeasureError("the waveform ends before the start time")
    if outside[-1]:
        raise MeasureError(f"the signal ends {v[-1] - final:+.3g} V from its final value, outside the band")
    late = np.nonzero(outside & after)[0]
    if late.size == 0:
        return 0.0
    i = late[-1]
    # Interpolate the last exit from the band between sample i (outside) and i+1 (inside).
    edge = final + np.sign(v[i] - final) * band
    frac = (v[i] - edge) / (v[i] - v[i + 1]) if v[i] != v[i + 1] else 0.0
    return float(t[i] + frac * (t[i + 1] - t[i]) - start)


def box_tc(temps, values, nominal=None):
    """Box-method temperature coefficient in ppm/C: (Vmax - Vmin) / (Vnom * (Tmax - Tmin)).

    Vnom is the mean of the values unless given.
    """
    temps, values = np.asarray(temps, float), np.asarray(values, float)
    if temps.size < 2 or temps.shape != values.shape:
        raise MeasureError("box TC needs two or more temperatures, each with one value")
    if not np.all(np.isfinite(values)) or not np.all(np.isfinite(temps)):
        raise MeasureError("box TC got a value that is not a number")
    span = temps.max() - temps.min()
    if span <= 0:
        raise MeasureError("box TC needs two different temperatures")
    nominal = values.mean() if nominal is None else nominal
    return float((values.max() - values.min()) / (abs(nominal) * span) * 1e6)


def worst(cases, sense):
    """The worst of named values: sense 'max' for a figure limited from above, 'min' from below.

    Returns (name, value). A value that is not a finite number is the worst of all.
    """
    if sense not in ("max", "min"):
        raise ValueError("sense is 'max' or 'min'")
    if not cases:
        raise MeasureError("no case to pick from")
    for name, value in cases.items():
        if value is None or not np.isfinite(value):
            return name, float("nan")
    pick = max if sense == "max" else min
    name = pick(cases, key=lambda key: cases[key])
    return name, cases[name]


def fixed_point(last, previous, k):
    """Where an averaging hold converges: V_n + (1 - k)/k (V_n - V_n-1).

    The hold v[n] = (1 - k) v[n-1] + k s + e closes (1 - k) of its remaining gap each cycle, so a
    constant sample s and per-cycle error e leave it at v[n] + (1 - k)/k (v[n] - v[n-1]).
    """
    if not 0 < k <= 1:
        raise MeasureError(f"averaging weight {k} is not in (0, 1]")
    return last + (1 - k) / k * (last - previous)


def ready_over_invalid(t, ready, vdd, vref, centre, tolerance, vdd_floor=0.5):
    """Where ready is high while vref is outside tolerance * |centre| of centre.

    ready counts as high where it is above half the instantaneous supply and the supply is at
    least vdd_floor (below that no logic on the rail switches). Returns (time of the first such
    sample or nan, total time of the intervals that touch one).
    """
    t, ready, vdd, vref = (np.asarray(x, float) for x in (t, ready, vdd, vref))
    if not (t.shape == ready.shape == vdd.shape == vref.shape) or t.size < 2:
        raise MeasureError("time, ready, supply and vref need the same length, at least 2 points")
    high = (ready > vdd / 2) & (vdd >= vdd_floor)
    bad = high & (np.abs(vref - centre) > tolerance * abs(centre))
    if not bad.any():
        return float("nan"), 0.0
    touching = bad[:-1] | bad[1:]
    return float(t[np.argmax(bad)]), float(np.diff(t)[touching].sum())
