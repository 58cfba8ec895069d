"""Each block's shortest bench at the crossings of the corners (make crossings)."""

import argparse
import datetime
import json
import math
import os
import re
import subprocess
import sys
import textwrap
import threading
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

from . import run

WORKERS = 2
SENTINEL = 999
NAN = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*[-+]?nan\s*$", re.M | re.I)


@dataclass(frozen=True)
class Crossing:
    process: str
    temp: float
    vdd: float
    res: str = "nom"
    cap: str = "nom"

    @property
    def name(self):
        passives = "" if self.res == self.cap == "nom" else f"_rc{self.res}"
        return f"{self.process}_{self.temp:g}c_{self.vdd:g}v{passives}".replace("-", "m").replace(".", "p")

    @property
    def label(self):
        passives = "RC nom" if self.res == self.cap == "nom" else f"RC {self.res}"
        return f"{self.process} {self.temp:g} C {self.vdd:g} V {passives}"


CROSSINGS = [
    Crossing("ff", 85, 1.7),
    Crossing("ss", 85, 1.7),
    Crossing("ff", -20, 1.7),
    Crossing("sf", 27, 1.7),
    Crossing("fs", 27, 1.7),
    Crossing("ss", -20, 1.7, "low", "low"),
    Crossing("ff", 85, 1.98, "high", "high"),
]

# Longest first, so that the two workers finish together.
BENCHES = {
    "held": "the whole circuit (S/H output)",
    "seq_cosim": "seq_switch and the sequencer",
    "detector": "supply_mon",
    "stability": "sc_amp loop",
    "startup": "bias_gen",
    "phases": "phase_gen",
    "opamp_ac": "opamp",
    "core_dc": "ptat_core",
}

# The project's own rows for the crossings, beside the locked ones.
OWN_ROWS = [
    {"name": "detector_trip", "figure": "detector.trip_up_v", "max": 1.7, "unit": "V",
     "about": "supply_mon must raise mon_ok by the bottom of the supply range"},
]

print_lock = threading.Lock()


def say(text):
    with print_lock:
        print(text, flush=True)


def rows():
    """Rows that judge a figure at any corner: the locked ones without a corner list, and our own."""
    found = []
    for path in ("signoff/batteryref.limits.toml", "signoff/batteryref.toml"):
        for row in tomllib.loads((run.ROOT / path).read_text()).get("spec", []):
            if not row.get("stretch") and "statistic" not in row:
                found.append(row | {"source": "locked" if "limits" in path else "own"})
    return found + [row | {"source": "own"} for row in OWN_ROWS]


def figures(text):
    """Figures printed as 'name = number' in order, the last of each name; nan where one had no answer."""
    found = {}
    for line in text.split("\n"):
        number, missing = run.VALUE.match(line), NAN.match(line)
        if number:
            found[number[1].lower()] = float(number[2])
        elif missing:
            found[missing[1].lower()] = math.nan
    return found


def folder_of(bench, crossing):
    return run.ROOT / "build/crossings" / bench / crossing.name


def run_one(bench, crossing):
    """Run one bench at one crossing; returns (figures, error text or None, seconds), also kept
    in the run folder's outcome.json."""
    folder = folder_of(bench, crossing)
    outcome = attempt(bench, crossing, folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "outcome.json").write_text(json.dumps(outcome))
    return outcome


def kept(bench, crossing):
    """The outcome that the last run left in the run folder."""
    path = folder_of(bench, crossing) / "outcome.json"
    if not path.is_file():
        return {}, "not run", 0.0
    return tuple(json.loads(path.read_text()))


def attempt(bench, crossing, folder):
    start = time.monotonic()
    try:
        header = run.corner_header(crossing.process, crossing.temp, crossing.vdd, crossing.res, crossing.cap)
        deck = run.write_deck(bench, folder, header, run.leaf_includes())
        log = run.ngspice(deck)
    except (run.SimError, ValueError, OSError) as error:
        return {}, str(error), time.monotonic() - start
    found = figures(log)

    # Run the bench's post script in the run folder, as batteryref.sim does.
    post = next((item.get("post") for item in run.config()["bench"] if item["name"] == bench), None)
    if post:
        env = os.environ | {"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": str(crossing.vdd), "SIGNOFF_CORNER": crossing.name}
        done = subprocess.run(post.split(), cwd=run.ROOT, env=env, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        (folder / "post.log").write_text(done.stdout)
        if done.returncode != 0:
            last = done.stdout.strip().split("\n")[-1] if done.stdout.strip() else f"exit {done.returncode}"
            return found, f"post script failed: {last}", time.monotonic() - start
        found |= figures(done.stdout)
    return found, None, time.monotonic() - start


def judge(row, value):
    """'holds' or 'misses' for a value against a row's min and max."""
    low, high = row.get("min"), row.get("max")
    fails = value != value or (low is not None and value < low) or (high is not None and value > high)
    return "misses" if fails else "holds"


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        text = f"{row['min']:g} to {row['max']:g}{unit}"
    elif "min" in row:
        text = f">= {row['min']:g}{unit}"
    else:
        text = f"<= {row['max']:g}{unit}"
    if "corners" in row:
        text += f" ({', '.join(row['corners'])} only)"
    return f"{text}, {row['source']} {row['name']}"


def table(results, benches, crossings, started):
    """doc/crossings.md from {(bench, crossing name): (figures, error, seconds)}."""
    by_figure = {}
    for row in rows():
        by_figure.setdefault(row["figure"], []).append(row)
    misses, failures, sentinels = [], [], []
    sections = []
    for bench in benches:
        lines = [f"## {bench}", "", f"Block: {BENCHES[bench]}.", "",
                 "| figure | row | " + " | ".join(c.label for c in crossings) + " |",
                 "|---|---|" + "---|" * len(crossings)]
        names = []
        for crossing in crossings:
            for name in results[bench, crossing.name][0]:
                if name not in names:
                    names.append(name)
        for name in names:
            judged = [row for row in by_figure.get(f"{bench}.{name}", [])]
            cells = []
            for crossing in crossings:
                figures, error, _ = results[bench, crossing.name]
                if name not in figures:
                    cells.append("-")
                    continue
                value = figures[name]
                text = f"{value:.5g}"
                if value != value or abs(value) == SENTINEL:
                    sentinels.append(f"{bench}.{name} = {value:g} at {crossing.label}")
                for row in judged:
                    if "corners" in row:
                        continue
                    verdict = judge(row, value)
                    text += f" {verdict}" if verdict == "holds" else " **misses**"
                    if verdict == "misses":
                        misses.append(f"{bench}.{name} = {value:.5g} at {crossing.label} ({limit_text(row)})")
                cells.append(text)
            row_text = "<br>".join(limit_text(row) for row in judged)
            lines.append(f"| {name} | {row_text} | " + " | ".join(cells) + " |")
        errors = [(crossing, results[bench, crossing.name][1]) for crossing in crossings if results[bench, crossing.name][1]]
        for crossing, error in errors:
            failures.append(f"{bench} at {crossing.label}: {error}")
            lines += ["", f"At {crossing.label} the run failed: {error}"]
        minutes = sum(results[bench, c.name][2] for c in crossings) / 60
        lines += ["", f"Run time over the crossings: {minutes:.1f} minutes.", ""]
        sections.append("\n".join(lines))

    ran = ", ".join(benches)
    paragraphs = [
        f"Generated by `make crossings` (batteryref/crossings.py) on {started}. Every figure is from the "
        "schematic, simulated with the kit's models: each run's header names the same kit files as the "
        "sign-off's header at the crossing's process and passive corner. Do not edit this file by hand.",
        f"Each block's shortest bench ({ran}) was run once at each crossing below, one run folder a run "
        "under build/crossings/, two ngspice runs at a time, each on one thread. The locked corners "
        "themselves (tt, slow, fast) are the sign-off's and were not run here, nor mismatch, the wake, "
        "tc, noise, sleep, offset and supply benches, or any extracted layout.",
    ]
    intro = ["# Crossings of the corners", ""]
    for paragraph in paragraphs:
        intro += textwrap.wrap(paragraph, 100, break_on_hyphens=False) + [""]
    intro += [
        "| crossing | process | temperature | supply | resistors and capacitors |",
        "|---|---|---|---|---|",
    ]
    intro += [f"| {c.label} | {c.process} | {c.temp:g} C | {c.vdd:g} V | {c.res}, {c.cap} |" for c in crossings]
    note = ("A row judges a figure only where it applies at every corner. A row limited to the typical "
            "corner is shown but not judged. A value of 999 (or -999) is a bench's own sign that its "
            "measurement failed, and nan means that the post script found no answer (an edge that never came).")
    intro += [""] + textwrap.wrap(note, 100, break_on_hyphens=False) + ["", "## Misses", ""]
    intro += [f"- {item}" for item in misses] or ["None of the judged figures misses."]
    intro += ["", "Runs that failed:", ""] + ([f"- {item}" for item in failures] or ["- none"])
    intro += ["", "Failed measurements (999 or nan):", ""] + ([f"- {item}" for item in sentinels] or ["- none"])
    intro += [""]
    return "\n".join(intro) + "\n" + "\n".join(sections), misses, failures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m batteryref.crossings", description=__doc__.split("\n")[0])
    parser.add_argument("--bench", action="append", choices=list(BENCHES), help="only this bench (repeatable)")
    parser.add_argument("--crossing", action="append", choices=[c.name for c in CROSSINGS], help="only this crossing")
    parser.add_argument("--no-doc", action="store_true", help="leave doc/crossings.md alone")
    parser.add_argument("--table", action="store_true", help="run nothing: write the table from the last run's folders")
    args = parser.parse_args(argv)
    benches = [bench for bench in BENCHES if not args.bench or bench in args.bench]
    crossings = [c for c in CROSSINGS if not args.crossing or c.name in args.crossing]
    started = datetime.date.today().isoformat()
    jobs = [(bench, crossing) for bench in benches for crossing in crossings]
    if not args.table:
        say(f"crossings: {len(jobs)} runs ({len(benches)} benches x {len(crossings)} crossings), {WORKERS} at a time")

    # Run every bench at every crossing.
    results = {}
    count = iter(range(1, len(jobs) + 1))
    if args.table:
        say("crossings: --table, so nothing is run; reading the outcomes kept in build/crossings/")
        jobs, results = [], {(bench, crossing.name): kept(bench, crossing) for bench, crossing in jobs}
        stamps = [folder_of(b, c).joinpath("outcome.json").stat().st_mtime for b in benches for c in crossings
                  if folder_of(b, c).joinpath("outcome.json").is_file()]
        if stamps:
            started = datetime.date.fromtimestamp(max(stamps)).isoformat()

    def work(job):
        bench, crossing = job
        say(f"  start {bench} at {crossing.label}")
        outcome = run_one(bench, crossing)
        results[bench, crossing.name] = outcome
        state = f"FAILED: {outcome[1]}" if outcome[1] else f"{len(outcome[0])} figures"
        say(f"  [{next(count)}/{len(jobs)}] {bench} at {crossing.label}: {state} ({outcome[2]:.0f} s)")

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        list(pool.map(work, jobs))

    # Keep the figures, and write the table.
    text, misses, failures = table(results, benches, crossings, started)
    if not args.no_doc:
        (run.ROOT / "doc/crossings.md").write_text(text)
        say("wrote doc/crossings.md")
    say(f"crossings: {len(misses)} misses, {len(failures)} failed runs")
    return 0


if __name__ == "__main__":
    sys.exit(main())
