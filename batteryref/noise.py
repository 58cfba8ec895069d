"""The noise bench: the held output's noise in uVrms, an estimate from .noise in each phase plus kT/C.

ngspice has no periodic noise analysis and its devices are silent in transient, so the clocked
circuit is frozen in each phase by DC phase levels (benches/noise_p1.sp, benches/noise_p2.sp) and
its noise is put together by hand from these terms (T in kelvin, k_B Boltzmann's constant):

  p1       (1 + r) * sqrt(int_1k^1G S_q df)      r = C1/C2 of cap_array in the netlist
           S_q: density of q = (C1 (x - pa) + C2 (x - pb)) / (C1 + C2) in the p1 state, the
           charge that freezes on C1 + C2 when Sfb opens (over C1 + C2); in p2 it reaches the output
           times (C1 + C2)/C2 = 1 + r. (With both plates on vbe1 this is nearly v(x) - v(vbe1);
           the deck prints the integral of v(x) and of v(x, vbe1) as well, for comparison.)
  p2       sqrt(int_1k^1G S_out df)              S_out: density at oa_out in the p2 state, loaded by
           the S/H's Cs through S1 as when the held circuit samples it at the end of sh.
  ktc_cs   sqrt(k_B T / Cs)                      S1 leaves kT/Cs on Cs when sh falls.
  ktc_share  sqrt(k_B T / Cser), Cser = Cs Chl/(Cs + Chl), Chl = Ch + Cload: when the share switch
           opens, the difference vcs - vref holds kT/Cser; the hold node keeps Cs/(Cs + Chl) of it,
           k_B T Cs/((Cs + Chl) Chl) a cycle, which is k^2 k_B T/Cser: so kT/Cser is the sample-level
           variance that the averaging below treats like the other terms. (kT/(Cs + Ch + Cload),
           the plan's hand figure for this term, is printed as noise_ktc_share_plan_uv.)
  sample   sqrt(p1^2 + p2^2 + ktc_cs^2 + ktc_share^2), one cycle's sample, terms uncorrelated.
  white    sample * sqrt(k/(2 - k)), k = Cs/(Cs + Ch + Cload) of the last gear, read from the
           netlist (1/16 as drawn): the averaging S/H is v[n] = (1 - k) v[n-1] + k s[n];
           uncorrelated samples of variance s^2 leave s^2 k^2/(1 - (1 - k)^2) = s^2 k/(2 - k) on
           the held output (divides by 3.9 at k = 1/8, by 5.6 at k = 1/16).
  flicker  sqrt(int_1^1k S_out,core df), the p2 output density of every device outside the op-amp
           (core, bias, switches, S/H): auto-zero does not remove it, and it is slower than the
           average's time constant (1/k cycles, 40 to 80 us: a corner near 2 to 4 kHz), so it reaches
           the held output whole, not divided by the averaging.
  flicker_opamp  the op-amp's own devices over the same band: auto-zero stores it on C1 + C2 in
           p1 and subtracts it in p2 (a residue 2 sin(pi f Td) <= 0.016 below 1 kHz, Td ~2.5 us), so
           it is printed and left out of the total.
  vn       sqrt(white^2 + flicker^2), the steady figure, printed last as vn_uvrms.

After a wake the held output is noisier than vn until the average has converged. The same terms
give it cycle by cycle, following the sequencer's counts (the parameter defaults of
rtl/sequencer.sv: N_READY, N_AVG, N_GEAR1 to N_GEAR3, in rising clock edges after reset, or after
the supply monitor passes where it passes late) and the
S/H's Cs bank (the units on cs, and on cs_g1 to cs_g3, which gear lines 1 to 3 drop in turn):
  track    p1^2 + p2^2 + k_B T/(Ch + Cload): before N_AVG each cycle's sample is the held value.
  v[n]     (1 - k)^2 v[n-1] + k^2 (p1^2 + p2^2 + ktc_cs^2 + ktc_share^2), from N_AVG on, with the
           k and the kT/C terms of the gear that count n has reached.
  vn_ready_uvrms      sqrt(v + flicker^2) held when ready rises (after cycle N_READY - 1).
  vn_cycle<N>_uvrms   the same after the N-th averaging cycle (N = 1 to 32).
The p2 term is the last gear's (one Cs unit on oa_out) in every cycle; the earlier gears load
oa_out with more of the bank, and their own p2 term is not run.

Conservative on purpose: the p1 and p2 terms are summed as uncorrelated, though below ~50 kHz
their op-amp parts are largely the same noise that auto-zero cancels; the 1 kHz to 1 GHz band is
averaged as if white. The noise of the vbe nodes (core, decoupling) is in the p2 term (.noise sees
it); the bench's DC-path resistors in p2 are noiseless.
Capacitances are read from the netlist that the decks simulate, the one the sign-off hands the
bench ($SIGNOFF_NETLIST) or the leaf includes of a hand run (MIM: 2 fF/um2 x (W + 0.15)(L + 0.15)
times m, the kit's nominal model; plain C elements by value, so extracted wiring between the
same nodes counts): the Cs bank and Ch inside sample_hold, Cload from benches/noise_p2.sp, C1 (x
to pa) and C2 (x to pb) in cap_array. The decks get C1 and C2 from here (the charge probe and the
compensated resistors). A deck that does not run, a raw file that does
not read, a device sum that does not match the total, a negative or non-finite term, a silent poly
resistor, or a DC point off the rails fails the bench (exit 1, a line starting 'error:').

Run by the sign-off tool as a command bench ($SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_DIR,
$SIGNOFF_TEMP), or by hand:  python -m batteryref.noise --corner tt [--temp 85]
"""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import raw, run

K_B = 1.380649e-23
MIM_CA = 2e-15          # F/um2, sky130 cap_mim_m3_1 nominal (sw_cap_mim_ca)
MIM_DW = 0.15           # um added to W and L (sw_cap_mim_dw)
F_LO, F_SPLIT, F_HI = 1.0, 1e3, 1e9
OPAMP = "xoa"           # the op-amp's instance in both decks
TOTAL_MATCH = 0.02      # our integral against ngspice's onoise_total
CYCLES = 32             # averaging cycles printed after avg rises
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class NoiseError(Exception):
    """A noise figure cannot be trusted: missing input, bad data, or a failed check."""


# ---- arithmetic

def band_power(f, density, lo, hi):
    """V^2 in [lo, hi] of a density in V/sqrt(Hz): each segment a power law, as ngspice integrates."""
    f, s2 = np.asarray(f, float), np.asarray(density, float) ** 2
    if f.shape != s2.shape or f.size < 2 or np.any(np.diff(f) <= 0):
        raise NoiseError("a noise spectrum needs increasing frequencies, one density each")
    if not (np.all(np.isfinite(s2)) and np.all(np.asarray(density) >= 0)):
        raise NoiseError("a noise density is negative or not a number")
    if lo < f[0] * (1 - 1e-9) or hi > f[-1] * (1 + 1e-9):
        raise NoiseError(f"band {lo:g} to {hi:g} Hz is outside the sweep {f[0]:g} to {f[-1]:g} Hz")
    keep = (f >= lo * (1 - 1e-9)) & (f <= hi * (1 + 1e-9))
    f, s2 = f[keep], s2[keep]
    total = 0.0
    for fa, fb, ya, yb in zip(f[:-1], f[1:], s2[:-1], s2[1:]):
        if ya <= 0 or yb <= 0:
            total += 0.5 * (ya + yb) * (fb - fa)
            continue
        slope = math.log(yb / ya) / math.log(fb / fa)
        if abs(slope + 1) < 1e-9:
            total += ya * fa * math.log(fb / fa)
        else:
            total += ya * fa / (slope + 1) * ((fb / fa) ** (slope + 1) - 1)
    return total


def averaging_factor(k):
    """Held variance over sample variance of the first-order average v[n] = (1-k) v[n-1] + k s[n]."""
    if not 0 < k <= 1:
        raise NoiseError(f"averaging weight {k} is not in (0, 1]")
    return k / (2 - k)


def kt_c(temp_c, cap):
    """kT/C in V^2."""
    if cap <= 0:
        raise NoiseError(f"capacitance {cap} is not positive")
    return K_B * (temp_c + 273.15) / cap


def sh_terms(temp_c, cs, ch, cload):
    """The S/H's kT/C variances at sample level: S1's kT/Cs, the share kT/Cser, the plan's kT/Ctot."""
    chl = ch + cload
    return {"ktc_cs": kt_c(temp_c, cs), "ktc_share": kt_c(temp_c, cs * chl / (cs + chl)),
            "ktc_share_plan": kt_c(temp_c, cs + chl)}


# ---- netlist text

def value(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnum])?\w*", text.strip().lower())
    if not match:
        raise NoiseError(f"'{text}' is not a number")
    return float(match[1]) * (1e6 if match[2] == "meg" else SUFFIX.get(match[2] or "", 1.0))


def expand(cells):
    """The netlist text, with each .include line replaced by the file it names (one level)."""
    out = []
    for line in cells.split("\n"):
        match = re.match(r"(?i)^\s*\.include\s+['\"]?([^'\"\s]+)", line)
        if match:
            path = Path(match[1])
            if not path.is_file():
                raise NoiseError(f"included file {path} is missing")
            out.append(path.read_text())
        else:
            out.append(line)
    return "\n".join(out)


def subckt(text, name):
    """The element lines of one .subckt (continuations joined, comments dropped)."""
    joined = re.sub(r"\n\s*\+", " ", text)
    match = re.search(rf"(?ims)^\s*\.subckt\s+{name}\b[^\n]*\n(.*?)^\s*\.ends", joined)
    if not match:
        raise NoiseError(f"no .subckt {name} in the netlist")
    return [line.split("$")[0].strip() for line in match[1].split("\n") if line.strip() and line.strip()[0] not in "*."]


def capacitors(lines):
    """[(node a, node b, farads, W, L)] of the MIM instances and C elements among element lines."""
    caps = []
    for line in lines:
        words = line.split()
        low = line.lower()
        if words[0][0] in "xX" and "cap_mim_m3" in low:
            size = dict(re.findall(r"(?i)(?<![\w.])(w|l|m|mult)\s*=\s*([^\s]+)", line))
            size = {key.lower(): value(number) for key, number in size.items()}
            if not {"w", "l"} <= set(size):
                raise NoiseError(f"MIM capacitor without W and L: {line}")
            copies = size.get("m", 1.0) * size.get("mult", 1.0)
            farads = copies * MIM_CA * (size["w"] + MIM_DW) * (size["l"] + MIM_DW)
            caps.append((words[1].lower(), words[2].lower(), farads, size["w"], size["l"]))
        elif words[0][0] in "cC" and len(words) >= 4:
            caps.append((words[1].lower(), words[2].lower(), value(words[3]), None, None))
    return caps


def on_node(caps, node):
    """Capacitance from node to vss; 0 unless a MIM capacitor is among it (a wire load alone is not Cs)."""
    mine = [(c, w) for a, b, c, w, _ in caps if node in (a, b) and "vss" in (a, b)]
    return sum(c for c, _ in mine) if any(w is not None for _, w in mine) else 0.0


def between(caps, one, other):
    """Capacitance between two nodes, MIM and plain; 0 unless a MIM capacitor is among it."""
    mine = [(c, w) for a, b, c, w, _ in caps if {a, b} == {one, other}]
    return sum(c for c, _ in mine) if any(w is not None for _, w in mine) else 0.0


def selected_by(lines, group, gate):
    """True if a MOS among the element lines joins cs to group with its gate on the given line."""
    for words in (line.lower().split() for line in lines):
        if words[0][0] == "x" and len(words) > 5 and "fet" in words[5]:
            if {words[1], words[3]} == {"cs", group} and words[2] == gate:
                return True
    return False


def circuit_values(netlist, bench_text):
    """Cs of each gear, Ch (sample_hold), Cload (the bench), C1, C2 (cap_array); checked.

    The S/H's bank: units on cs are always on; the units on cs_gN are on cs while gear line N is
    low. cs[j] is the Cs of gear j (j gear lines high, 0 to 3).
    """
    lines = subckt(netlist, "sample_hold")
    sh = capacitors(lines)
    ch, always = on_node(sh, "vref"), on_node(sh, "cs")
    groups = [on_node(sh, f"cs_g{n}") for n in (1, 2, 3)]
    for n, group in enumerate(groups, 1):
        if group <= 0 or not selected_by(lines, f"cs_g{n}", f"gear{n}"):
            raise NoiseError(f"no Cs group cs_g{n} selected onto cs by gear{n} in sample_hold")
    load = [c for c in capacitors([line for line in bench_text.split("\n") if line.lower().startswith("xcload")])]
    if len(load) != 1:
        raise NoiseError("the bench has no single XCload (the 2 pF load)")
    arr = capacitors(subckt(netlist, "cap_array"))
    c1, c2 = between(arr, "x", "pa"), between(arr, "x", "pb")
    if always <= 0 or ch <= 0 or c1 <= 0 or c2 <= 0:
        raise NoiseError(f"capacitors not found: Cs {always}, Ch {ch}, C1 {c1}, C2 {c2}")
    cs = [always + sum(groups[j:]) for j in range(4)]
    out = {"cs": cs[3], "cs_gears": cs, "ch": ch, "cload": load[0][2], "c1": c1, "c2": c2, "r": c1 / c2}
    out["k_gears"] = [c / (c + ch + out["cload"]) for c in cs]
    out["k"] = out["k_gears"][3]
    return out


# ---- the sequencer's schedule

SCHEDULE = ("N_READY", "N_AVG", "N_GEAR1", "N_GEAR2", "N_GEAR3")


def schedule(rtl):
    """The sequencer's counts (rising clock edges after reset) from its parameter defaults."""
    header = re.search(r"(?s)\bmodule\s+sequencer\b\s*#\s*\((.*?)\)\s*\(", rtl)
    if not header:
        raise NoiseError("no parameter list of module sequencer in the RTL")
    found = {name: int(number) for name, number in re.findall(r"\b(N_\w+)\s*=\s*(\d+)", header[1])}
    missing = [name for name in SCHEDULE if name not in found]
    if missing:
        raise NoiseError(f"the sequencer's RTL sets no {missing}")
    counts = [found[name] for name in SCHEDULE]
    if min(counts) < 1 or not found["N_AVG"] <= found["N_GEAR1"] <= found["N_GEAR2"] <= found["N_GEAR3"]:
        raise NoiseError(f"the sequencer's counts are out of order: {found}")
    return found


def held_variances(track, sample, k_gears, counts, cycles):
    """Held variance after each clock cycle of a wake, from count 1 on.

    Cycle n (count n) samples once. Before N_AVG the hold node tracks: its variance is one track-mode
    sample's. From N_AVG on each cycle shares: v[n] = (1 - k)^2 v[n-1] + k^2 s, with the k and the
    sample variance s of the gear that the count has reached. Returns [(count, avg, variance)].
    """
    out, var = [], 0.0
    for n in range(1, counts["N_AVG"] + cycles):
        if n < counts["N_AVG"]:
            var = track
        else:
            gear = sum(n >= counts[f"N_GEAR{g}"] for g in (1, 2, 3))
            k = k_gears[gear]
            if not 0 < k <= 1:
                raise NoiseError(f"averaging weight {k} is not in (0, 1]")
            var = (1 - k) ** 2 * var + k * k * sample[gear]
        out.append((n, n >= counts["N_AVG"], var))
    return out


# ---- spectra

def spectrum(path):
    """frequency, total density and each device's density of a noise raw file (its noise1 plot)."""
    vec = raw.vectors(path, "noise spectral")
    if "frequency" not in vec or "onoise_spectrum" not in vec:
        raise NoiseError(f"{path} holds no output noise spectrum")
    f = np.real(vec["frequency"])
    names = [name for name in vec if name.startswith("onoise") and name != "onoise_spectrum"]
    known = set(names)

    def generator(name):
        # one noise generator of a device: the device's own vector is a prefix ending at '.' or '_'
        return any(name[:i] in known for i in range(1, len(name)) if name[i] in "._")

    devices = {name: np.real(vec[name]) for name in names if not generator(name)}
    total = np.real(vec["onoise_spectrum"])
    if not devices:
        raise NoiseError(f"{path} lists no device contributions (pts_per_summary missing?)")
    summed = np.sqrt(sum(d ** 2 for d in devices.values()))
    if not np.allclose(summed, total, rtol=0.01, atol=1e-15):
        raise NoiseError(f"{path}: the devices' contributions do not add up to the total")
    return f, total, devices


def of(devices, inside):
    """Root-sum-square density of the devices whose path starts with an instance in `inside`."""
    chosen = [d for name, d in devices.items() if re.match(rf"onoise[._]\w\.({'|'.join(inside)})\.", name)]
    return np.sqrt(sum(d ** 2 for d in chosen)) if chosen else None


# ---- runs

def simulate(bench, folder, header, cells, extra, expect):
    """Run one deck; returns its printed values. Fails unless every expected figure was printed."""
    deck = run.write_deck(bench, folder, header, cells, extra)
    found = run.values(run.ngspice(deck))
    missing = [name for name in expect if name not in found]
    if missing:
        raise NoiseError(f"{bench} printed no {missing}: did its .noise run? see {deck.with_suffix('.log')}")
    return found, deck.parent


def checked_band(path, lo, hi, ngspice_total_uv):
    """Our integral of a raw file's spectrum in [lo, hi], after checking the whole sweep against ngspice."""
    f, total, devices = spectrum(path)
    whole = math.sqrt(band_power(f, total, f[0], f[-1])) * 1e6
    if abs(whole - ngspice_total_uv) > TOTAL_MATCH * ngspice_total_uv:
        raise NoiseError(f"{path}: integral {whole:.3f} uV, ngspice says {ngspice_total_uv:.3f} uV")
    return math.sqrt(band_power(f, total, lo, hi)), f, devices


def estimate(header, cells, folder, temp, vdd, netlist, add_temp=False):
    """Every figure, in a dict. temp (C) sets kT; add_temp appends a .temp that overrides the header's."""
    bench_p2 = (run.ROOT / "benches/noise_p2.sp").read_text()
    cv = circuit_values(netlist, bench_p2)
    counts = schedule((run.ROOT / "rtl/sequencer.sv").read_text())
    extra = f".param c1={cv['c1']:.6e}\n.param c2={cv['c2']:.6e}\n" + (f".temp {temp:g}\n" if add_temp else "")
    fig = {}
    p1, dir1 = simulate("noise_p1", Path(folder) / "p1", header, cells, extra,
                        ["out_dc_p1_v", "dvbe_p1_mv", "onoise_p1_q_uv", "onoise_p1_x_uv", "onoise_p1_diff_uv"])
    p2, dir2 = simulate("noise_p2", Path(folder) / "p2", header, cells, extra,
                        ["out_dc_p2_v", "dvbe_p2_mv", "onoise_p2_uv", "onoise_p2_cs_uv"])
    for name, volts in (("out_dc_p1_v", p1["out_dc_p1_v"]), ("out_dc_p2_v", p2["out_dc_p2_v"])):
        if not 0.3 <= volts <= vdd - 0.3:
            raise NoiseError(f"{name} = {volts:.3f} V: the op-amp sits within 0.3 V of a rail")
    for name, mv in (("dvbe_p1_mv", p1["dvbe_p1_mv"]), ("dvbe_p2_mv", p2["dvbe_p2_mv"])):
        if not 35 <= mv <= 80:
            raise NoiseError(f"{name} = {mv:.2f} mV: the core (or its bias) is not running")

    q, _, _ = checked_band(dir1 / "noise_p1_q.raw", F_SPLIT, F_HI, p1["onoise_p1_q_uv"])
    at_x, _, _ = checked_band(dir1 / "noise_p1_x.raw", F_SPLIT, F_HI, p1["onoise_p1_x_uv"])
    x_vbe1, _, _ = checked_band(dir1 / "noise_p1_diff.raw", F_SPLIT, F_HI, p1["onoise_p1_diff_uv"])
    out, f2, dev2 = checked_band(dir2 / "noise_p2.raw", F_SPLIT, F_HI, p2["onoise_p2_uv"])
    _, fcs, devcs = checked_band(dir2 / "noise_p2_cs.raw", F_LO, F_HI, p2["onoise_p2_cs_uv"])

    # a poly resistor must make noise (res_high_po in the bias)
    rs = [d for name, d in dev2.items() if re.match(r"onoise_r\.xbias\.", name)]
    if not rs or max(band_power(f2, d, F_LO, F_HI) for d in rs) <= 0:
        raise NoiseError("the bias's poly resistor makes no noise in p2")
    others = [name for name in dev2 if not re.match(rf"onoise[._]\w\.{OPAMP}\.", name)]
    core = np.sqrt(sum(dev2[name] ** 2 for name in others))
    opamp = of(dev2, [OPAMP])
    if opamp is None or not others:
        raise NoiseError("no op-amp devices, or nothing else, among the p2 contributions")
    s1 = of(devcs, [r"xsh\.x[sd]1[np]\w*"])
    if s1 is None:
        raise NoiseError("no contribution of the S/H's S1 at v(cs, oa_out)")

    terms = {"p1": (1 + cv["r"]) ** 2 * q ** 2, "p2": out ** 2}
    terms.update(sh_terms(temp, cv["cs"], cv["ch"], cv["cload"]))
    sample = terms["p1"] + terms["p2"] + terms["ktc_cs"] + terms["ktc_share"]
    white = sample * averaging_factor(cv["k"])
    flicker = band_power(f2, core, F_LO, F_SPLIT)
    flicker_opamp = band_power(f2, opamp, F_LO, F_SPLIT)
    ktc_cs_sim = band_power(fcs, s1, F_LO, F_HI)
    vn = white + flicker
    for name, var in list(terms.items()) + [("sample", sample), ("white", white), ("flicker", flicker), ("vn", vn)]:
        if not (math.isfinite(var) and var > 0):
            raise NoiseError(f"the {name} term is {var}: negative, zero or not a number")
    if abs(math.sqrt(ktc_cs_sim / terms["ktc_cs"]) - 1) > 0.25:
        raise NoiseError(f"S1's simulated kT/Cs {math.sqrt(ktc_cs_sim) * 1e6:.1f} uV is far from "
                         f"the hand value {math.sqrt(terms['ktc_cs']) * 1e6:.1f} uV")

    # the wake: track-mode samples, then the gears, each figure with the flicker added
    chl = cv["ch"] + cv["cload"]
    track = terms["p1"] + terms["p2"] + kt_c(temp, chl)
    per_gear = []
    for cs in cv["cs_gears"]:
        gear = sh_terms(temp, cs, cv["ch"], cv["cload"])
        per_gear.append(terms["p1"] + terms["p2"] + gear["ktc_cs"] + gear["ktc_share"])
    wake = held_variances(track, per_gear, cv["k_gears"], counts, CYCLES)
    at_ready = next(var for n, _, var in wake if n == counts["N_READY"] - 1) if counts["N_READY"] > 1 else track
    averaged = [var for _, shared, var in wake if shared]

    uv = lambda var: math.sqrt(var) * 1e6
    fig["noise_cs_pf"] = cv["cs"] * 1e12
    fig["noise_chl_pf"] = (cv["ch"] + cv["cload"]) * 1e12
    fig["noise_avg_k"] = cv["k"]
    fig["noise_gain_p1"] = 1 + cv["r"]
    fig["noise_p1_q_uv"] = q * 1e6
    fig["noise_p1_at_x_uv"] = at_x * 1e6 * (1 + cv["r"])
    fig["noise_p1_x_vbe1_uv"] = x_vbe1 * 1e6 * (1 + cv["r"])
    for key in ("p1", "p2", "ktc_cs", "ktc_share", "ktc_share_plan"):
        fig[f"noise_{key}_uv"] = uv(terms[key])
    fig["noise_ktc_cs_sim_uv"] = uv(ktc_cs_sim)
    fig["noise_sample_uv"] = uv(sample)
    fig["noise_white_uv"] = uv(white)
    fig["noise_flicker_opamp_uv"] = uv(flicker_opamp)
    fig["noise_flicker_uv"] = uv(flicker)
    for gear, k in enumerate(cv["k_gears"]):
        fig[f"noise_gear{gear}_k"] = k
    fig["noise_track_uv"] = uv(track)
    fig["vn_ready_uvrms"] = uv(at_ready + flicker)
    for cycle, var in enumerate(averaged[:CYCLES], 1):
        fig[f"vn_cycle{cycle}_uvrms"] = uv(var + flicker)
    fig["vn_uvrms"] = uv(vn)
    return fig


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m batteryref.noise", description=__doc__.split("\n")[0])
    parser.add_argument("--corner", help="a locked corner, for a hand run (else the sign-off tool's header)")
    parser.add_argument("--temp", type=float, help="temperature in C for a hand run (default: the corner's)")
    args = parser.parse_args(argv)
    try:
        if args.corner:
            corner = run.corners()[args.corner]
            header, cells = run.kit_header(args.corner), run.leaf_includes()
            temp = corner["temp"] if args.temp is None else args.temp
            tag = args.corner + ("" if args.temp is None else f"_t{args.temp:g}")
            folder, vdd, netlist = run.ROOT / "build/sim/noise" / tag, corner["vdd"], expand(cells)
        else:
            header, cells = run.signoff_parts()
            folder, vdd, netlist = Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"]), expand(cells)
            temp = float(os.environ["SIGNOFF_TEMP"])
        fig = estimate(header, cells, folder, temp, vdd, netlist, add_temp=args.temp is not None)
    except (run.SimError, raw.RawError, NoiseError, KeyError, OSError) as error:
        print(f"error: noise: {error}")
        return 1
    print("note: noise figures are an estimate from .noise in each phase plus kT/C terms")
    for name, number in fig.items():
        print(f"{name} = {number:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
