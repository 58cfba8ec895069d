"""The tc bench: the held deck at five temperatures, and the box-method TC of the held VREF.

Run by the sign-off tool as a command bench (it reads $SIGNOFF_HEADER and $SIGNOFF_NETLIST and
works in $SIGNOFF_DIR), or by hand at a locked corner:  python -m batteryref.tc --corner tt
Each temperature is one ngspice run in a folder of its own; a few run side by side.
Prints vref_<T>_v for each temperature (m for minus), tc_ppm, and the spread in mV; beside them
the averaging hold's fixed points, fixed_<T>_v, and their box TC, tc_fixed_ppm (DR-15).
"""

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import held, measure, raw, run

TEMPS = [-20, 15, 27, 55, 85]      # the ends, the peak of VREF(T) near 15 C, and two between
WORKERS = 4             # ngspice runs side by side, one thread each


def label(temp):
    return f"m{-temp}" if temp < 0 else str(temp)


def held_at(temp, folder, header, cells, vdd):
    deck = run.write_deck("held", Path(folder) / f"t{label(temp)}", header, cells, f".temp {temp}\n")
    run.ngspice(deck)
    found = held.figures(deck.parent / "held.raw", vdd)
    return found["vref_v"], found["vref_fixed_v"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m batteryref.tc", description=__doc__.split("\n")[0])
    parser.add_argument("--corner", help="a locked corner, for a hand run (else the sign-off tool's header)")
    args = parser.parse_args(argv)
    if args.corner:
        header, cells = run.kit_header(args.corner), run.leaf_includes()
        folder, vdd = run.ROOT / "build/sim/tc" / args.corner, run.corners()[args.corner]["vdd"]
    else:
        header, cells = run.signoff_parts()
        folder, vdd = Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"])
    try:
        with ThreadPoolExecutor(WORKERS) as pool:
            vrefs, fixed = zip(*pool.map(lambda temp: held_at(temp, folder, header, cells, vdd), TEMPS))
        tc = measure.box_tc(TEMPS, vrefs)
        tc_fixed = measure.box_tc(TEMPS, fixed)
    except (run.SimError, raw.RawError, measure.MeasureError) as error:
        print(f"error: tc: {error}")
        return 1
    for temp, vref, point in zip(TEMPS, vrefs, fixed):
        print(f"vref_{label(temp)}_v = {vref:.6f}")
        print(f"fixed_{label(temp)}_v = {point:.6f}")
    print(f"spread_mv = {(max(vrefs) - min(vrefs)) * 1e3:.4f}")
    print(f"tc_fixed_ppm = {tc_fixed:.4f}")
    print(f"tc_ppm = {tc:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
