"""Tests of the noise estimate's own arithmetic: averaging, kT/C, band integrals, netlist reading,
and raw files that must fail. No simulation: each input has an answer worked out by hand."""

import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from batteryref import noise, raw

CASES = Path(__file__).parent / "cases"


def test_averaging_factor_one_eighth():
    # k = 1/8: k/(2 - k) = 1/15, the noise divided by sqrt(15) = 3.873 (architecture.md: 3.9)
    assert noise.averaging_factor(1 / 8) == pytest.approx(1 / 15, rel=1e-12)
    assert 1 / math.sqrt(noise.averaging_factor(1 / 8)) == pytest.approx(3.873, abs=1e-3)
    # no averaging (k = 1) keeps the sample's variance; k/(2 - k) is not k (a slip worth a factor 2)
    assert noise.averaging_factor(1.0) == 1.0
    assert noise.averaging_factor(0.25) == pytest.approx(1 / 7)
    for bad in (0, -0.1, 1.5):
        with pytest.raises(noise.NoiseError):
            noise.averaging_factor(bad)


def test_averaging_factor_matches_the_recursion():
    # v[n] = (1 - k) v[n-1] + k s[n] with unit-variance samples: a fixed seed, by count
    k, rng = 1 / 8, np.random.default_rng(1)
    s = rng.standard_normal(200_000)
    v, out = 0.0, np.empty_like(s)
    for i, x in enumerate(s):
        v = (1 - k) * v + k * x
        out[i] = v
    assert np.var(out[1000:]) == pytest.approx(noise.averaging_factor(k), rel=0.03)


@pytest.mark.parametrize("temp, cap, hand_uv", [(27, 0.43e-12, 98.17), (85, 0.43e-12, 107.23),
                                                 (27, 3.43e-12, 34.76), (85, 3.43e-12, 37.97)])
def test_kt_over_c_hand_values(temp, cap, hand_uv):
    # hand: sqrt(1.380649e-23 * (T + 273.15) / C)
    assert math.sqrt(noise.kt_c(temp, cap)) * 1e6 == pytest.approx(hand_uv, abs=0.02)


def test_share_term_is_kt_over_series_capacitance():
    cs, ch, cload = 0.43e-12, 1e-12, 2e-12
    terms = noise.sh_terms(27, cs, ch, cload)
    cser = cs * 3e-12 / 3.43e-12                  # 0.3761 pF
    assert terms["ktc_share"] == pytest.approx(noise.kt_c(27, cser))
    assert math.sqrt(terms["ktc_share"]) * 1e6 == pytest.approx(104.96, abs=0.05)
    # what the hold node keeps a cycle, k_B T Cs/(Ctot Chl), is k^2 of it
    k = cs / 3.43e-12
    kept = noise.K_B * 300.15 * cs / (3.43e-12 * 3e-12)
    assert k * k * terms["ktc_share"] == pytest.approx(kept)
    assert terms["ktc_share_plan"] == pytest.approx(noise.kt_c(27, 3.43e-12))


def log_grid(lo=1.0, hi=1e9, per_decade=20):
    return np.logspace(math.log10(lo), math.log10(hi), int(round(per_decade * math.log10(hi / lo))) + 1)


def test_band_power_one_pole():
    # S0/(1 + (f/fp)^2) from 1 Hz to 1 GHz: S0 fp (atan(1e3) - atan(1e-6)) ~ (pi/2) fp S0
    f, s0, fp = log_grid(), (50e-9) ** 2, 1e6
    density = np.sqrt(s0 / (1 + (f / fp) ** 2))
    exact = s0 * fp * (math.atan(1e9 / fp) - math.atan(1 / fp))
    assert noise.band_power(f, density, 1, 1e9) == pytest.approx(exact, rel=3e-3)
    assert noise.band_power(f, density, 1, 1e9) == pytest.approx(math.pi / 2 * fp * s0, rel=3e-3)
    # twice the corner gives twice the power; the density, not its square, is what the file holds
    assert noise.band_power(f, np.sqrt(s0 / (1 + (f / 2e6) ** 2)), 1, 1e9) == pytest.approx(2 * exact, rel=5e-3)


def test_band_power_flicker_exact_and_band_split():
    # S0 f0/f: S0 f0 ln(hi/lo), exact for a power-law segment rule
    f, s0, f0 = log_grid(), 1e-14, 1e3
    density = np.sqrt(s0 * f0 / f)
    assert noise.band_power(f, density, 1, 1e3) == pytest.approx(s0 * f0 * math.log(1e3), rel=1e-9)
    whole = noise.band_power(f, density, 1, 1e9)
    parts = noise.band_power(f, density, 1, 1e3) + noise.band_power(f, density, 1e3, 1e9)
    assert parts == pytest.approx(whole, rel=1e-12)


def test_band_power_refuses_bad_spectra():
    f = log_grid(1, 1e6)
    good = np.full_like(f, 1e-8)
    with pytest.raises(noise.NoiseError):
        noise.band_power(f, good, 1, 1e9)            # band beyond the sweep
    with pytest.raises(noise.NoiseError):
        noise.band_power(f[::-1], good, 1, 1e6)      # frequencies not increasing
    for bad in (-1e-9, np.nan):
        density = good.copy()
        density[10] = bad
        with pytest.raises(noise.NoiseError):
            noise.band_power(f, density, 1, 1e6)


NETLIST = """* made-up leaf netlist, in the form of the project's blocks
.subckt sample_hold vdd vss oa_out sh shb shr shrb avg gear1 gear2 gear3 en_sync vref
Xs1n oa_out sh cs vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
Xg1p cs gear1 cs_g1 vdd sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.35
Xg2p cs gear2 cs_g2 vdd sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.35
Xg3p cs_g3 gear3 cs vdd sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.35
XCh vref vss sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4 $ hold
XCs cs vss sky130_fd_pr__cap_mim_m3_1 W=14.64
+ L=14.64 $ sampling, continued line
XCa cs_g1 vss sky130_fd_pr__cap_mim_m3_1 W=14.64 L=14.64 m=4
XCb cs_g2 vss sky130_fd_pr__cap_mim_m3_1 W=14.64 L=14.64
XCc cs_g2 vss sky130_fd_pr__cap_mim_m3_1 W=14.64 L=14.64
XCd cs_g3 vss sky130_fd_pr__cap_mim_m3_1 W=14.64 L=14.64
Cw_cs cs vss 5f $ estimated wire load
Cw_vref vref vss 15f $ estimated wire load
.ends sample_hold
.subckt cap_array x pa pb vss
XC1_a x pa sky130_fd_pr__cap_mim_m3_1 W=7 L=7 $ C1 unit
XC1_b x pa sky130_fd_pr__cap_mim_m3_1 W=7 L=7 $ C1 unit
XC1_c x pa sky130_fd_pr__cap_mim_m3_1 W=7 L=7 $ C1 unit
XC2_a x pb sky130_fd_pr__cap_mim_m3_1 W=7 L=7 $ C2 unit
XCD vss vss sky130_fd_pr__cap_mim_m3_1 W=7 L=7 $ dummy
.ends cap_array
"""
BENCH = "XCload vref vss sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47 $ 2 pF\n"
UNIT = 2e-15 * 14.79 ** 2                                                  # 437.5 fF


def test_circuit_values_from_netlist():
    cv = noise.circuit_values(NETLIST, BENCH)
    assert cv["cs"] == pytest.approx(UNIT + 5e-15)                          # 442.5 fF
    assert cv["ch"] == pytest.approx(2e-15 * 22.55 ** 2 + 15e-15)           # 1032 fF
    assert cv["cload"] == pytest.approx(2e-15 * 31.62 ** 2)                 # 2000 fF
    assert cv["c1"] == pytest.approx(3 * 2e-15 * 7.15 ** 2) and cv["r"] == pytest.approx(3.0)
    assert cv["k"] == pytest.approx(0.4425 / (0.4425 + 1.032 + 2.0), rel=1e-3)
    # gears: every group on (1 + 4 + 2 + 1 units), then cs_g1, cs_g2 and cs_g3 dropped in turn
    units = [8, 4, 2, 1]
    assert cv["cs_gears"] == pytest.approx([n * UNIT + 5e-15 for n in units])
    chl = cv["ch"] + cv["cload"]
    assert cv["k_gears"] == pytest.approx([(n * UNIT + 5e-15) / (n * UNIT + 5e-15 + chl) for n in units])


def test_circuit_values_follow_and_check_the_netlist():
    bigger = NETLIST.replace("W=14.64\n+ L=14.64", "W=20\n+ L=20")
    assert noise.circuit_values(bigger, BENCH)["cs"] > noise.circuit_values(NETLIST, BENCH)["cs"] * 1.8
    with pytest.raises(noise.NoiseError):
        noise.circuit_values(NETLIST.replace("XCs cs vss", "XCs cs2 vss"), BENCH)      # no Cs left
    with pytest.raises(noise.NoiseError):
        noise.circuit_values(NETLIST.replace("XC2_a x pb", "XC2_a x pq"), BENCH)       # no C2
    with pytest.raises(noise.NoiseError):
        noise.circuit_values(NETLIST.replace(".subckt sample_hold", ".subckt other_block"), BENCH)
    with pytest.raises(noise.NoiseError):
        noise.circuit_values(NETLIST, "")                                               # no load
    with pytest.raises(noise.NoiseError):
        noise.circuit_values(NETLIST.replace("cs gear2 cs_g2", "cs gear1 cs_g2"), BENCH)  # wrong select line
    with pytest.raises(noise.NoiseError):
        noise.circuit_values(NETLIST.replace("XCd cs_g3", "XCd cs_g4"), BENCH)          # an empty group


def test_extracted_capacitors_add_up():
    # an extracted cap_array: units multiplied by m, and wiring capacitance between the plates
    extracted = NETLIST.replace("XC1_b x pa sky130_fd_pr__cap_mim_m3_1 W=7 L=7 $ C1 unit\n"
                                "XC1_c x pa sky130_fd_pr__cap_mim_m3_1 W=7 L=7 $ C1 unit\n",
                                "XC1_b x pa sky130_fd_pr__cap_mim_m3_1 W=7 L=7 m=2\nC9 pa x 3.0f\nC10 x pb 1.5f\nC11 x vss 9f\n")
    cv = noise.circuit_values(extracted, BENCH)
    unit = 2e-15 * 7.15 ** 2                                                # 102.2 fF
    assert cv["c1"] == pytest.approx(3 * unit + 3e-15)
    assert cv["c2"] == pytest.approx(unit + 1.5e-15)
    assert cv["r"] == pytest.approx((3 * unit + 3e-15) / (unit + 1.5e-15))


RTL = """module sequencer #(parameter int N_READY = 6, N_AVG = 3, N_GEAR1 = 4,
  N_GEAR2 = 6, N_GEAR3 = 10)
  (input logic clk, rst_n, output logic ready, avg, gear1, gear2, gear3);
endmodule
"""


def test_schedule_from_the_rtl():
    assert noise.schedule(RTL) == {"N_READY": 6, "N_AVG": 3, "N_GEAR1": 4, "N_GEAR2": 6, "N_GEAR3": 10}
    with pytest.raises(noise.NoiseError):
        noise.schedule(RTL.replace("N_GEAR2 = 6, ", ""))                             # a count missing
    with pytest.raises(noise.NoiseError):
        noise.schedule(RTL.replace("N_GEAR1 = 4", "N_GEAR1 = 7"))                    # gears out of order
    with pytest.raises(noise.NoiseError):
        noise.schedule("module other; endmodule")


COUNTS = {"N_READY": 6, "N_AVG": 3, "N_GEAR1": 4, "N_GEAR2": 6, "N_GEAR3": 10}


def test_held_variance_is_a_running_mean():
    # k = 1/2 then 1/3, 1/4 on unit samples after one track sample: the mean of 2, 3, 4 samples
    counts = {"N_READY": 6, "N_AVG": 2, "N_GEAR1": 3, "N_GEAR2": 4, "N_GEAR3": 5}
    wake = noise.held_variances(1.0, [1.0] * 4, [1 / 2, 1 / 3, 1 / 4, 1 / 5], counts, 4)
    assert [n for n, _, _ in wake] == [1, 2, 3, 4, 5]
    assert [shared for _, shared, _ in wake] == [False, True, True, True, True]
    assert [var for _, _, var in wake] == pytest.approx([1, 1 / 2, 1 / 3, 1 / 4, 1 / 5])


def test_held_variance_of_the_gears():
    # hand: track 1; k = 1/2: 1/2; k = 1/4 twice: 11/32 then 131/512; k = 1/8: (49/64)(131/512) + 1/64
    wake = noise.held_variances(1.0, [1.0] * 4, [1 / 2, 1 / 4, 1 / 8, 1 / 16], COUNTS, 4)
    var = {n: v for n, _, v in wake}
    assert var[2] == 1.0 and var[3] == pytest.approx(0.5)
    assert var[5] == pytest.approx(131 / 512)                 # held at ready (count 6 rises over it)
    assert var[6] == pytest.approx(49 / 64 * 131 / 512 + 1 / 64)
    # a (1 - k) slip for (1 - k)^2 gives 0.75 at count 3, not 0.5
    assert var[3] != pytest.approx(0.75)
    # the kT/C of each gear enters its own cycles only
    louder = noise.held_variances(1.0, [1.0, 1.0, 2.0, 1.0], [1 / 2, 1 / 4, 1 / 8, 1 / 16], COUNTS, 4)
    assert louder[4][2] == pytest.approx(var[5]) and louder[5][2] == pytest.approx(49 / 64 * 131 / 512 + 2 / 64)


def test_held_variance_settles_to_the_steady_figure():
    k = 1 / 16
    wake = noise.held_variances(1.0, [1.0] * 4, [1 / 2, 1 / 4, 1 / 8, k], COUNTS, 400)
    assert wake[-1][2] == pytest.approx(noise.averaging_factor(k), rel=1e-6)
    with pytest.raises(noise.NoiseError):
        noise.held_variances(1.0, [1.0] * 4, [1 / 2, 1 / 4, 0.0, k], COUNTS, 10)


def test_value_suffixes():
    assert noise.value("5f") == pytest.approx(5e-15)
    assert noise.value("1.5p") == pytest.approx(1.5e-12)
    assert noise.value("2meg") == pytest.approx(2e6)
    assert noise.value("3e-12") == pytest.approx(3e-12)
    with pytest.raises(noise.NoiseError):
        noise.value("{cval}")


def write_noise_raw(path, f, vectors):
    names = list(vectors)
    lines = ["Title: made-up noise plot", "Date: x", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names) + 1}", f"No. Points: {len(f)}", "Variables:", "\t0\tfrequency\tfrequency"]
    lines += [f"\t{i + 1}\t{name}\tvoltage-density" for i, name in enumerate(names)]
    lines.append("Values:")
    for i, fi in enumerate(f):
        lines.append(f" {i}\t{fi:.15e}")
        lines += [f"\t{vectors[name][i]:.15e}" for name in names]
    Path(path).write_text("\n".join(lines) + "\n")


def test_spectrum_groups_devices_and_checks_their_sum(tmp_path):
    f = log_grid(1, 1e6, 5)
    a, b = np.full_like(f, 3e-9), np.full_like(f, 4e-9)
    vectors = {"onoise.m.xoa.xm1.mnfet": a, "onoise.m.xoa.xm1.mnfet.id": a,
               "onoise_r.xbias.xrs.x0.rbody": b, "onoise_r.xbias.xrs.x0.rbody_thermal": b,
               "onoise_spectrum": np.full_like(f, 5e-9)}
    write_noise_raw(tmp_path / "ok.raw", f, vectors)
    freq, total, devices = noise.spectrum(tmp_path / "ok.raw")
    assert sorted(devices) == ["onoise.m.xoa.xm1.mnfet", "onoise_r.xbias.xrs.x0.rbody"]
    assert np.allclose(noise.of(devices, ["xoa"]), 3e-9) and np.allclose(noise.of(devices, ["xbias"]), 4e-9)
    assert noise.of(devices, ["xsh"]) is None
    # a total that the devices do not add up to fails
    vectors["onoise_spectrum"] = np.full_like(f, 7e-9)
    write_noise_raw(tmp_path / "bad.raw", f, vectors)
    with pytest.raises(noise.NoiseError):
        noise.spectrum(tmp_path / "bad.raw")


def test_garbled_or_missing_noise_raw_fails(tmp_path):
    with pytest.raises(raw.RawError):
        noise.spectrum(tmp_path / "missing.raw")
    shutil.copy(CASES / "garbled.raw", tmp_path / "garbled.raw")
    with pytest.raises((raw.RawError, noise.NoiseError)):
        noise.spectrum(tmp_path / "garbled.raw")
    # a noise file cut short in its values
    f = log_grid(1, 1e6, 5)
    write_noise_raw(tmp_path / "cut.raw", f, {"onoise.m.xoa.xm1.mnfet": np.full_like(f, 1e-9),
                                              "onoise_spectrum": np.full_like(f, 1e-9)})
    text = (tmp_path / "cut.raw").read_text()
    (tmp_path / "cut.raw").write_text(text[: len(text) * 2 // 3])
    with pytest.raises(raw.RawError):
        noise.spectrum(tmp_path / "cut.raw")
    # a transient file is not a noise spectrum
    with pytest.raises((raw.RawError, noise.NoiseError)):
        noise.spectrum(CASES / "held_wave.raw")
