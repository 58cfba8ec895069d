"""Runs the project's ngspice benches: one run folder a worker, one thread a run.

A deck is assembled from
  - a header: the kit's models at a corner, .temp and .param vdd (hand runs; corner_header for
    any crossing of process, passives, temperature and supply), or the sign-off tool's
    $SIGNOFF_HEADER (command benches);
  - the leaf blocks: spice/<cell>.spice for each cell listed in signoff/batteryref.toml (hand
    runs), or the sign-off tool's $SIGNOFF_NETLIST;
  - the bench itself, less its title, with its .include paths made absolute and $ROOT filled in;
  - the header's .param and .temp lines again, so that the corner's vdd and temperature override
    the bench's own defaults;
  - extra lines after those (.param overrides, a .temp that replaces the corner's).
"""

import os
import re
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT_LIB = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/sky130.lib.spice")
KIT = KIT_LIB.parent
PASSIVES = {"nom": ("nom", "typical"), "low": ("low", "low"), "high": ("high", "high")}
SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set ngbehavior=hsa", "set norefvalue", "set numdgt=10"]
ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|Timestep too small|"
                   r"no such command|Unable to open input file|^Too (few|many) parameters for subcircuit|"
                   r"could not find a valid modelname|Message: .*(failed to|cannot open)", re.M)
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", re.M)


class SimError(Exception):
    """ngspice failed, or printed an error that makes its results worthless."""


def config():
    return tomllib.loads((ROOT / "signoff/batteryref.toml").read_text())


def corners():
    """The locked corners, by name."""
    limits = tomllib.loads((ROOT / "signoff/batteryref.limits.toml").read_text())
    return {corner["name"]: corner for corner in limits["corner"]}


def kit_header(corner_name, mismatch=False):
    """Models, temperature and vdd of a locked corner, for hand runs.

    The transistors follow the corner's process section; the passives stay at the kit's nominal
    values in hand runs (the sign-off tool swaps in the high and low passive corners).
    """
    corner = corners()[corner_name]
    section = corner["process"] + ("_mm" if mismatch else "")
    return "\n".join([f".lib {KIT_LIB} {section}", f".temp {corner['temp']}", f".param vdd={corner['vdd']}", ""])


def corner_header(process, temp, vdd, res="nom", cap="nom"):
    """Models, temperature and vdd at any process and passive corner, as the sign-off writes them.

    res and cap are nom, low or high. A corner that names a file the kit lacks raises ValueError.
    """
    if not re.fullmatch(r"[a-z]+", str(process)):
        raise ValueError(f"a process corner is a short lower-case name, not {process!r}")
    if res not in PASSIVES or cap not in PASSIVES:
        raise ValueError(f"passive corners are {sorted(PASSIVES)}, not res {res!r}, cap {cap!r}")
    (res_param, res_cell), (cap_param, cap_cell) = PASSIVES[res], PASSIVES[cap]
    models = ["global", "fet", "bjt", "diodes", "resistors", "capacitors"]
    files = ([f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{res_param}.spice",
              f"continuous/parameters_cap_{cap_param}.spice"]
             + [f"continuous/models_{name}.spice" for name in models]
             + [f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
                f"rescap/res_{res_cell}__cap_{cap_cell}.spice", f"rescap/res_{res_cell}__cap_{cap_cell}__lin.spice"])
    missing = [name for name in files if not (KIT / name).is_file()]
    if missing:
        raise ValueError(f"no such corner in {KIT}: process {process!r}, res {res!r}, cap {cap!r} (missing {missing[0]})")

    # Switch off the kit's Monte Carlo terms, as its own .lib sections do.
    switches = ["MC_MM_SWITCH=0", "MC_PR_SWITCH=0", "corner_factor=1", "process_mc_factor=1", "mismatch_factor=1"]
    return "\n".join([f"* run at {process}, {vdd} V, {temp} C, res {res}, cap {cap}"]
                     + [f".param {item}" for item in switches]
                     + [f".include {KIT / name}" for name in files]
                     + [".option seed=1", f".temp {temp}", f".param vdd={vdd}", ""])


def leaf_includes():
    """.include lines of every leaf block that the configuration lists."""
    settings = config()["library"]
    return "\n".join(f".include {ROOT / settings['schematic'].replace('{cell}', cell)}" for cell in settings["cells"]) + "\n"


def bench_body(bench, folder, supplied=()):
    """The bench deck without its title, with absolute includes and $ROOT filled in.

    A d_cosim .vvp named under $ROOT is linked into the run folder, since ngspice lowers the case
    of a path in sim_args.
    """
    path = ROOT / "benches" / f"{bench}.sp"
    lines = path.read_text().split("\n")[1:]
    out = []
    for line in lines:
        match = re.match(r"(?i)^\s*\.include\s+['\"]?([^'\"\s]+)", line)
        if match and not Path(match[1]).is_absolute():
            line = f".include {(path.parent / match[1]).resolve()}"
        # Drop the schematic of a block that the netlist already defines (its extraction, say)
        if match and Path(match[1]).stem in supplied and Path(match[1]).parent.name == "spice":
            line = f"* {Path(match[1]).stem}: from the netlist above"
        vvp = re.search(r'sim_args\s*=\s*\[\s*"\$ROOT/([^"]+)"', line)
        if vvp:
            link = Path(folder) / Path(vvp[1]).name
            link.unlink(missing_ok=True)
            link.symlink_to(ROOT / vvp[1])
            line = line.replace(f"$ROOT/{vvp[1]}", f"./{link.name}")
        out.append(line.replace("$ROOT", str(ROOT)))
    return "\n".join(line for line in out if line.strip().lower() != ".end")


def write_deck(bench, folder, header, cells, extra=""):
    """Write folder/<bench>.sp and the folder's .spiceinit; returns the deck's path."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    deck = folder / f"{bench}.sp"
    # Of two .param or .temp lines, ngspice keeps the last: the header's (the corner's vdd and
    # temperature) are stated again after the bench, whose own .param vdd is only a default, and
    # extra (a case's overrides, the tc bench's .temp) comes last of all.
    corner = "".join(line + "\n" for line in header.split("\n") if re.match(r"(?i)\s*\.(param|temp)\b", line))
    supplied = {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", cells)}
    supplied |= {Path(path).stem for path in re.findall(r"(?im)^\s*\.include\s+(\S+)", cells)}
    deck.write_text(f"* {bench}, assembled by batteryref.run\n{header}{cells}\n{bench_body(bench, folder, supplied)}\n"
                    f"* the corner again, over the bench's defaults\n{corner}{extra}.end\n")
    return deck


def ngspice(deck):
    """Run ngspice on a deck in its folder; returns the log text. Any error raises SimError."""
    deck = Path(deck)
    env = os.environ | {"SPICE_USERINIT_DIR": str(deck.parent), "OMP_NUM_THREADS": "1"}
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, env=env, stdin=subprocess.DEVNULL,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, errors="replace")
    log = deck.with_suffix(".log")
    log.write_text(done.stdout)
    found = [line.strip() for line in done.stdout.split("\n") if ERROR.search(line)]
    if done.returncode != 0 or found:
        raise SimError(f"ngspice failed on {deck} (exit {done.returncode}): {found[:2]}; see {log}")
    return done.stdout


def values(log):
    """{name: last value} of the 'name = number' lines that a deck printed."""
    return {name.lower(): float(number) for name, number in VALUE.findall(log)}


def signoff_parts():
    """Header and netlist that the sign-off tool hands a command bench."""
    try:
        header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        raise SimError(f"{missing} is not set: run this under the sign-off tool, or give a corner") from None
    return header.read_text(), netlist.read_text()
