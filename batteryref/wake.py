"""The wake bench: the whole circuit woken in each way the part meets, and its worst case.

Cases (benches/wake.sp takes them as .param overrides):
  cold        supply up, en rises (0.7 us before a clock rise)
  late_high   supply up, en rises 50 ns before a clock fall: too late for the delayed clock to
              rise, so en_sync waits a whole clock period (DR-23)
  after_fall  supply up, en rises 50 ns after a clock fall
  reenable    enabled and settled, disabled for 20 us, enabled again
  dis_p1      a 1 us disable that starts inside p1
  dis_p2      a 1 us disable that starts inside p2
  clkstop     the clock stops, en falls for 2 us and rises, the clock restarts 3 us later
  ramp100     vdd ramps at vdd/100 us with en tied high (follows vdd), from 0.9 V (reached in 10 us)
  ramp300     the same in 300 us
  ramp1000    the same in 1 ms
  park        vdd parked 10 mV above the supply monitor's rising trip, with 20 mV of 200 kHz ripple
  step        enabled at 1.98 V; once ready, the supply falls to 1.7 V in 1 us, as the S/H's last gear
              (k = 1/16) begins
  step_gear2  the same step 10 us earlier, while the S/H averages in gear 2 (k = 1/8.4)
  clkhalt     enabled and ready, the clock stops (low) for 100 us and restarts
  clkhalt_high  enabled and ready, the clock stops high (its last edge a rise) for 252.5 us and
              restarts with a fall at its own phase: the watchdog clears mon_ok during the stop, and
              the monitor passes again at the restart's first fall, before any rising edge. It runs
              at fast only, where the hold drifts most in the stop (ff, 85 C): at every corner its
              390 us are 15 % of a corner's simulated time, and the whole CI took 87 minutes with
              it (2026-12-26); at tt and slow it held VREF valid through the stop and raised ready
              27.51 us after the restart (CI run of a6c52ac)
Time zero of a case is its last en rising edge (or a stopped clock's restart, where that is later), or for a ramp vdd crossing 1.7 V (0.99 of the
corner's vdd where that is lower). The final VREF is the averaging hold's fixed point from the
last two held values (measure.fixed_point); the last held value is printed beside it. VREF (the
S/H output, the whole waveform, not only its held values) is valid from the time after which it
stays within 0.1 % of the final value. Ready counts as high wherever it is above half the
instantaneous supply (from 0.5 V of supply up), and every such instant is judged: VREF must be
inside the band there.
Per case: settle (valid less time zero, at least 0); ready (ready's last rise less time zero);
sync (en_sync's last rise less time zero);
invalid (ns for which ready was high with VREF outside the band); and lead, the last rise less
the valid time, or, where ready was ever high over an invalid VREF, the first such instant less
the valid time (negative). A case gets a failing figure when its final VREF is outside 1.15 to
1.27 V or ready is not high at the end; all cases get one if two finals differ by more than 1.2 mV
(DR-11).
Prints each case's figures and the worst: settle_us (largest), ready_us (largest), ready_lead_us
(smallest), ready_invalid_ns (largest). park runs below the supply range (1.7 to 1.98 V), where no
wake time is specified: its settle and ready times are printed but left out of the worst two
times, and it is judged on its lead, its invalid time and its single rise of ready.
"""

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import held, measure, raw, run

FAIL_US = 999.0          # a failing figure: above every time limit, below zero as a lead
WINDOW = (1.15, 1.27)    # the VREF window of the rows at every corner
FINALS_MV = 1.2          # the wakes' finals agree within this (DR-11)
TOLERANCE = 1e-3         # VREF valid within 0.1 % of its final value
PERIOD = 5e-6
# name: (.param overrides). The clock rises at 1 us + k*5 us and falls 2.5 us later; edges sit away
# from its edges except in late_high and after_fall.
CASES = {
    "cold": {"t_en": 10.3e-6, "t_stop": 85e-6},
    "late_high": {"t_en": 8.45e-6, "t_stop": 85e-6},
    "after_fall": {"t_en": 8.55e-6, "t_stop": 85e-6},
    "reenable": {"t_en": 10.3e-6, "t_off": 60.3e-6, "t_on2": 80.3e-6, "t_stop": 155e-6},
    "dis_p1": {"t_en": 10.3e-6, "t_off": 61.5e-6, "t_on2": 62.5e-6, "t_stop": 140e-6},
    "dis_p2": {"t_en": 10.3e-6, "t_off": 64.0e-6, "t_on2": 65.0e-6, "t_stop": 140e-6},
    "clkstop": {"t_en": 10.3e-6, "t_clk_off": 60.0e-6, "t_off": 62.3e-6, "t_on2": 64.3e-6,
                "t_clk_on": 67.3e-6, "t_stop": 145e-6},
    "ramp100": {"t_ramp": 100e-6},
    "ramp300": {"t_ramp": 300e-6},
    "ramp1000": {"t_ramp": 1000e-6},
    "park": {"t_en": 10.3e-6, "ripple": 0.010, "t_stop": 95e-6},
    "step": {"t_en": 10.3e-6, "v_base": 1.98, "v_after": 1.7, "t_step": 60.5e-6, "t_stop": 110e-6},
    "step_gear2": {"t_en": 10.3e-6, "v_base": 1.98, "v_after": 1.7, "t_step": 50.5e-6, "t_stop": 100e-6},
    "clkhalt": {"t_en": 10.3e-6, "t_clk_off": 55.0e-6, "t_clk_on": 155.0e-6, "t_stop": 235e-6},
    "clkhalt_high": {"t_en": 10.3e-6, "t_clk_off": 57.0e-6, "t_clk_on": 308.5e-6, "clk_park": 1, "t_stop": 390e-6},
}
# The monitor's rising trip at each corner: 1.660 V at every corner with oa_out at 1.24 V (detector
# bench, schematic, 2026-12-25), scaled to the held VREF there (1.2406 / 1.242 / 1.2341 V).
TRIP_UP_V = {"tt": 1.661, "slow": 1.663, "fast": 1.652}
BELOW_RANGE = {"park"}   # cases whose supply is under 1.7 V: no wake time applies
ONLY_AT = {"clkhalt_high": ("fast",)}   # cases run at these corners only (see above)
WORKERS = 4             # ngspice runs side by side (one thread each); the longest cases start first


KNEE_V = 0.9             # handed to wake.sp: below this the ramps rise in KNEE_RISE
KNEE_RISE = 10e-6
RAMP_START = 1e-6        # handed to wake.sp: the ramps leave 0 V here
AFTER_RAMP = 30e-6       # a ramp case runs at least this long after vdd reaches its level,
AFTER_ZERO = 75e-6       # and this long after its time zero: ready, the last gear and two held values


def stop_time(name, vdd):
    """End of a case: its own, or for a ramp the later of 30 us after vdd reaches the corner's level
    and 75 us after it crosses the level of time zero (the wake's ready and last gear, plus the two
    held values that the final is read from)."""
    case = CASES[name]
    if "t_ramp" in case:
        rate = vdd / case["t_ramp"]
        start = RAMP_START + KNEE_RISE
        return max(start + (vdd - KNEE_V) / rate + AFTER_RAMP, start + (zero_level(vdd) - KNEE_V) / rate + AFTER_ZERO)
    return case["t_stop"]


def zero_level(vdd):
    """The supply at which a ramp case's time zero falls: 1.7 V, or 0.99 of a lower corner's vdd."""
    return min(1.7, 0.99 * vdd)


def simulate(name, folder, header, cells, corner, vdd):
    params = dict(CASES[name]) | {"t_stop": stop_time(name, vdd), "v_knee": KNEE_V, "knee_rise": KNEE_RISE, "ramp_start": RAMP_START}
    if name == "park":
        params["v_base"] = TRIP_UP_V[corner] + 0.010
    extra = "".join(f".param {key}={value:.6g}\n" for key, value in params.items())
    deck = run.write_deck("wake", Path(folder) / name, header, cells, extra)
    run.ngspice(deck)
    return raw.vectors(deck.parent / "wake.raw", "tran")


def figures(vec, vdd, ramp, restart=None):
    """settle, ready, lead (us), invalid (ns) and the final VREF (V) of one case.

    restart: the time a stopped clock restarts; where it comes after en, it is time zero.
    """
    for need in ("time", "v(vref)", "v(en)", "v(ready)", "v(vdd)", "v(xdut.sh)", "v(xdut.en_sync)"):
        if need not in vec:
            raise measure.MeasureError(f"the raw file lacks {need}")
    t, vref, ready, supply = vec["time"], vec["v(vref)"], vec["v(ready)"], vec["v(vdd)"]
    half = vdd / 2
    if ramp:
        t0 = measure.crossings(t, supply, zero_level(vdd))[0]
    else:
        t0 = measure.crossings(t, vec["v(en)"], half)[-1]
    if restart is not None:
        t0 = max(t0, restart)
    _, held_values = measure.held_values(t, vref, vec["v(xdut.sh)"], half)
    if held_values.size < 2:
        raise measure.MeasureError("fewer than two hold phases ended")
    final = measure.fixed_point(held_values[-1], held_values[-2], held.K_HOLD)
    valid = t[0] + measure.settle_time(t, vref, final, TOLERANCE, start=t[0])
    first_bad, invalid = measure.ready_over_invalid(t, ready, supply, vref, final, TOLERANCE)
    ups = measure.crossings(t, ready - supply / 2, 0.0)
    syncs = measure.crossings(t, vec["v(xdut.en_sync)"] - supply / 2, 0.0)
    bad = []
    if syncs.size == 0:
        bad.append("en_sync never rises")
    if not WINDOW[0] <= final <= WINDOW[1]:
        bad.append(f"final VREF {final:.4f} V outside {WINDOW}")
    if ready[-1] < supply[-1] / 2 or ups.size == 0:
        bad.append("ready is not high at the end")
    ready_at = ups[-1] if ups.size else np.nan
    lead = (first_bad if invalid > 0 else ready_at) - valid
    return {"settle": max(valid - t0, 0.0) * 1e6, "ready": (ready_at - t0) * 1e6, "lead": lead * 1e6,
            "sync": (syncs[-1] - t0) * 1e6 if syncs.size else np.nan,
            "invalid": invalid * 1e9, "final": final, "last": held_values[-1], "rises": ups.size, "bad": bad}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m batteryref.wake", description=__doc__.split("\n")[0])
    parser.add_argument("--corner", help="a locked corner, for a hand run (else the sign-off tool's header)")
    parser.add_argument("--case", action="append", choices=sorted(CASES), help="run only these cases (hand runs)")
    args = parser.parse_args(argv)
    if args.corner:
        header, cells = run.kit_header(args.corner), run.leaf_includes()
        folder, vdd = run.ROOT / "build/sim/wake" / args.corner, run.corners()[args.corner]["vdd"]
        corner = args.corner
    else:
        header, cells = run.signoff_parts()
        folder, vdd = Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"])
        corner = os.environ["SIGNOFF_CORNER"]
    names = args.case or [name for name in CASES if corner in ONLY_AT.get(name, (corner,))]
    try:
        with ThreadPoolExecutor(WORKERS) as pool:
            longest = sorted(names, key=lambda name: -stop_time(name, vdd))
            runs = dict(zip(longest, pool.map(lambda name: simulate(name, folder, header, cells, corner, vdd), longest)))
        found = {name: figures(runs[name], vdd, "t_ramp" in CASES[name], CASES[name].get("t_clk_on")) for name in names}
    except (run.SimError, raw.RawError, measure.MeasureError) as error:
        print(f"error: wake: {error}")
        return 1
    finals = [case["final"] for case in found.values()]
    spread = (max(finals) - min(finals)) * 1e3
    for name, case in found.items():
        if name == "park" and case["rises"] != 1:
            case["bad"].append(f"ready rose {case['rises']} times with the supply parked near the trip")
        if spread > FINALS_MV:
            case["bad"].append(f"finals differ by {spread:.2f} mV")
        if case["bad"]:
            print(f"wake case {name} fails: {'; '.join(case['bad'])}")
            case["settle"], case["ready"], case["lead"], case["sync"] = FAIL_US, FAIL_US, -FAIL_US, FAIL_US
        print(f"settle_{name}_us = {case['settle']:.4f}")
        print(f"ready_{name}_us = {case['ready']:.4f}")
        print(f"sync_{name}_us = {case['sync']:.4f}")
        print(f"lead_{name}_us = {case['lead']:.6f}")
        print(f"invalid_{name}_ns = {case['invalid']:.4f}")
        print(f"final_{name}_v = {case['final']:.6f}")
        print(f"last_{name}_v = {case['last']:.6f}")
    print(f"finals_spread_mv = {spread:.4f}")
    timed = [name for name in found if name not in BELOW_RANGE] or list(found)
    for figure, key, sense, judged in (("settle_us", "settle", "max", timed), ("ready_us", "ready", "max", timed),
                                       ("ready_lead_us", "lead", "min", list(found)),
                                       ("ready_invalid_ns", "invalid", "max", list(found))):
        name, value = measure.worst({name: found[name][key] for name in judged}, sense)
        print(f"{figure} = {value:.6f}")
        print(f"worst case of {figure}: {name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
