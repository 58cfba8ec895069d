"""Run one deck bench at one locked corner by hand, and print its figures.

    python -m batteryref.sim held --corner tt

Runs in build/sim/<bench>/<corner>/ (one run folder, one ngspice thread). A bench with a post
script in signoff/batteryref.toml has it run after the deck, in the run folder, as the sign-off
runs it. Passives stay at the kit's nominal values here; the sign-off run swaps in their corners.
"""

import argparse
import os
import subprocess
import sys

from . import run


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m batteryref.sim", description=__doc__.split("\n")[0])
    parser.add_argument("bench", help="a deck under benches/, without .sp")
    parser.add_argument("--corner", default="tt", choices=sorted(run.corners()))
    parser.add_argument("--param", action="append", default=[], help="NAME=VALUE, a .param after the deck's own")
    args = parser.parse_args(argv)
    corner = run.corners()[args.corner]
    folder = run.ROOT / "build/sim" / args.bench / args.corner
    extra = "".join(f".param {item}\n" for item in args.param)
    deck = run.write_deck(args.bench, folder, run.kit_header(args.corner), run.leaf_includes(), extra)
    try:
        log = run.ngspice(deck)
    except run.SimError as error:
        print(f"error: {error}")
        return 1
    found = run.values(log)
    post = next((bench.get("post") for bench in run.config()["bench"] if bench["name"] == args.bench), None)
    if post:
        env = os.environ | {"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": str(corner["vdd"]), "SIGNOFF_CORNER": args.corner}
        done = subprocess.run(post.split(), cwd=run.ROOT, env=env, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        print(done.stdout, end="")
        if done.returncode != 0:
            return 1
        found |= run.values(done.stdout)
    print(f"{args.bench} at {args.corner} ({corner['process']}, {corner['vdd']} V, {corner['temp']} C; "
          f"schematic, passives nominal), run in {folder}:")
    for name, value in found.items():
        print(f"  {name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
