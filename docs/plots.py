"""Datasheet plots from a sign-off run's folders (generator of docs/*.png).

    python docs/plots.py [build/signoff/batteryref]

Reads the tc bench's logs (VREF at five temperatures at each corner), the wake bench's raw files
(enable at its worst phase and the 300 us supply ramp at the typical corner, the supply step in
gear 2 at fast) and the held bench's raw file (typical),
and writes docs/vref_vs_temp.png, docs/wake.png and docs/held_cycle.png. Each plot says which run
made it; each simulates the extracted sc_amp with the other blocks on their schematics.
"""

import datetime
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from batteryref import measure, raw, wake  # noqa: E402

DOCS = Path(__file__).resolve().parent


def stamp(run):
    when = datetime.datetime.fromtimestamp((run / "report.json").stat().st_mtime, datetime.timezone.utc)
    return f"signoff run signoff/batteryref.toml, extracted sc_amp, {when:%Y-%m-%d}"


def tc_plot(run, label):
    fig, ax = plt.subplots(figsize=(6, 3.6))
    for corner in ("slow", "tt", "fast"):
        log = (run / "spec/tc" / corner / "command.log").read_text()
        found = {int(t.replace("m", "-")): float(v) for t, v in re.findall(r"(?m)^vref_(m?\d+)_v = (\S+)", log)}
        tc = re.search(r"(?m)^tc_ppm = (\S+)", log)[1]
        temps = sorted(found)
        ax.plot(temps, [found[t] * 1e3 for t in temps], marker="o", label=f"{corner}: {float(tc):.1f} ppm/C")
    ax.set_xlabel("temperature (C)")
    ax.set_ylabel("held VREF (mV)")
    ax.set_title("Held VREF over temperature, box TC per corner", fontsize=10)
    ax.legend(fontsize=8)
    ax.grid(alpha=0.3)
    fig.text(0.01, 0.01, label, fontsize=7)
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    fig.savefig(DOCS / "vref_vs_temp.png", dpi=90)


def wake_plot(run, label):
    fig, axes = plt.subplots(3, 1, figsize=(6, 7.4))
    for ax, case, title in ((axes[0], "late_high", "enable at 8.45 us, 50 ns before a clock fall"),
                            (axes[1], "ramp300", "vdd ramp 0 to 1.8 V in 300 us, en tied high")):
        vec = raw.vectors(run / "spec/wake/tt" / case / "wake.raw")
        t = vec["time"] * 1e6
        ax.plot(t, vec["v(vref)"], label="vref")
        ax.plot(t, vec["v(ready)"], label="ready")
        if case.startswith("ramp"):
            ax.plot(t, vec["v(vdd)"], label="vdd", alpha=0.6)
        ax.set_ylabel("V")
        ax.set_title(f"Wake, typical: {title}", fontsize=10)
        ax.legend(fontsize=8, loc="lower right")
        ax.grid(alpha=0.3)

    # Show the supply step in gear 2 at fast: VREF against the final value at 1.7 V, as the wake bench reads it.
    ax = axes[2]
    vec = raw.vectors(run / "spec/wake/fast/step_gear2/wake.raw")
    t = vec["time"]
    final = wake.figures(vec, 1.98, ramp=False)["final"]
    keep = t > 40e-6
    ax.plot(t[keep] * 1e6, (vec["v(vref)"][keep] - final) * 1e3, label="vref - final (mV)")
    band = final * wake.TOLERANCE * 1e3
    ax.axhline(band, color="k", lw=0.8, ls="--")
    ax.axhline(-band, color="k", lw=0.8, ls="--", label="0.1 % band")
    ax.plot(t[keep] * 1e6, vec["v(ready)"][keep], label="ready (V)")
    ax.plot(t[keep] * 1e6, vec["v(vdd)"][keep], label="vdd (V)", alpha=0.6)
    ax.set_ylim(-2, 2.5)
    ax.set_title("Wake, fast: supply step 1.98 to 1.7 V in 1 us at 50.5 us (gear 2)", fontsize=10)
    ax.legend(fontsize=7, loc="lower right", ncol=2)
    ax.grid(alpha=0.3)
    ax.set_xlabel("time (us)")
    fig.text(0.01, 0.01, label, fontsize=7)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(DOCS / "wake.png", dpi=90)


def held_plot(run, label):
    vec = raw.vectors(run / "spec/held/tt/held.raw")
    t = vec["time"]
    edges, held = measure.held_values(t, vec["v(vref)"], vec["v(xdut.sh)"], 0.9)
    start, stop = edges[-3], edges[-1] + 1e-6
    keep = (t >= start) & (t <= stop)
    fig, ax = plt.subplots(figsize=(6, 3.6))
    ax.plot(t[keep] * 1e6, vec["v(xdut.oa_out)"][keep], label="op-amp output", alpha=0.7)
    ax.plot(t[keep] * 1e6, vec["v(vref)"][keep], label="vref (held)")
    ax.plot(edges[-3:] * 1e6, held[-3:], "k.", label="end of hold phase")
    ax.set_ylim(held[-1] - 0.01, held[-1] + 0.005)
    ax.set_xlabel("time (us)")
    ax.set_ylabel("V")
    ax.set_title(f"Two cycles, averaging mode, typical: held {held[-1]:.5f} V", fontsize=10)
    ax.legend(fontsize=8)
    ax.grid(alpha=0.3)
    fig.text(0.01, 0.01, label, fontsize=7)
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    fig.savefig(DOCS / "held_cycle.png", dpi=90)


def main():
    run = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/batteryref")
    label = stamp(run)
    tc_plot(run, label)
    wake_plot(run, label)
    held_plot(run, label)


if __name__ == "__main__":
    main()
