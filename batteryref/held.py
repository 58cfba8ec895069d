"""Figures of the held bench from its raw file (the bench's post script, and `make sim`).

Prints, as 'name = number':
  vref_v          held VREF at the end of the last hold phase (the figure the rows judge)
  vref_prev_v     the one a cycle before; vref_cycle_mv their difference (is it settled?)
  vref_fixed_v    the averaging hold's fixed point from those two (DR-15)
  ready_us        time from en rising to ready rising
  ripple_avg_mv   peak-to-peak vref over one whole cycle in averaging mode, the last (DR-3, DR-17);
                  track mode lasts two cycles after wake, so its ripple is the supply bench's
  step_avg_mv     the same after a 10 ns moving average, as the ADC's reference buffer sees it: the
                  share switch leaves spikes shorter than 0.1 ns at its edges (DR-17)
  residue_mv      op-amp output change over the 0.5 us before the S/H samples it (sh's last
                  fall), last cycle (DR-7); after sh, supply_mon's comparator kicks oa_out
"""

import os
import sys

import numpy as np

from . import measure, raw

K_HOLD = 1 / 16          # the averaging hold's weight in its steady state


def figures(path, vdd, before=20e-9):
    vec = raw.vectors(path, "tran")
    need = ["time", "v(vref)", "v(en)", "v(ready)", "v(xdut.sh)", "v(xdut.oa_out)", "v(xdut.avg)"]
    missing = [name for name in need if name not in vec]
    if missing:
        raise measure.MeasureError(f"{path} lacks {missing}")
    t = vec["time"]
    half = vdd / 2
    edges, held = measure.held_values(t, vec["v(vref)"], vec["v(xdut.sh)"], half, before)
    if held.size < 2:
        raise measure.MeasureError("fewer than two hold phases ended")
    en_up = measure.crossings(t, vec["v(en)"], half, rising=True)
    ready_up = measure.crossings(t, vec["v(ready)"], half, rising=True)
    out = {"vref_v": held[-1], "vref_prev_v": held[-2], "vref_cycle_mv": (held[-1] - held[-2]) * 1e3,
           "vref_fixed_v": measure.fixed_point(held[-1], held[-2], K_HOLD)}
    if en_up.size and ready_up.size:
        out["ready_us"] = (ready_up[-1] - en_up[0]) * 1e6
    else:
        out["ready_us"] = float("nan")
    # Ripple over the last whole cycle, in averaging mode.
    avg_up = measure.crossings(t, vec["v(xdut.avg)"], half, rising=True)
    period = np.median(np.diff(edges))
    if avg_up.size and edges[-1] > avg_up[0] + 2 * period:
        window = (t >= edges[-1] - period) & (t <= edges[-1] - before)
        out["ripple_avg_mv"] = float(np.ptp(vec["v(vref)"][window]) * 1e3)
        grid = np.arange(edges[-1] - period, edges[-1] - before, 1e-9)
        smooth = np.convolve(np.interp(grid, t, vec["v(vref)"]), np.ones(10) / 10, mode="valid")
        out["step_avg_mv"] = float(np.ptp(smooth) * 1e3)
    else:
        out["ripple_avg_mv"] = out["step_avg_mv"] = float("nan")
    sh_down = measure.crossings(t, vec["v(xdut.sh)"], half, rising=False)
    if sh_down.size:
        end = sh_down[-1] - before
        out["residue_mv"] = float((np.interp(end, t, vec["v(xdut.oa_out)"]) - np.interp(end - 0.5e-6, t, vec["v(xdut.oa_out)"])) * 1e3)
    else:
        out["residue_mv"] = float("nan")
    return out


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    try:
        found = figures(os.path.join(folder, "held.raw"), vdd)
    except (raw.RawError, measure.MeasureError) as error:
        print(f"error: held: {error}")
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
