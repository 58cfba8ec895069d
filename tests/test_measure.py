"""Tests of the held-value finder, settling, box TC and worst picks, on inputs with known answers."""

import csv
import shutil
from pathlib import Path

import numpy as np
import pytest

from batteryref import measure, raw

CASES = Path(__file__).parent / "cases"
LEVELS = [0.3, 0.9, 1.15, 1.21, 1.2345]  # held_wave.sp: the level held at the end of each hold phase


def wave(name="held_wave.raw"):
    vec = raw.vectors(CASES / name)
    return vec["time"], vec["v(vref)"], vec["v(sh)"]


@pytest.mark.parametrize("name", ["held_wave.raw", "held_wave_ascii.raw"])
def test_held_values_known_levels(name):
    t, vref, sh = wave(name)
    edges, held = measure.held_values(t, vref, sh, 0.9)
    assert np.allclose(edges, [3.5e-6 + 5e-6 * k + 1e-9 for k in range(5)], atol=2e-9)
    # Tight enough to catch a factor of 2 or a sign: each level within 0.1 mV.
    assert np.allclose(held, LEVELS, atol=1e-4)


def test_held_values_catch_swapped_edge():
    # Reading at the falling edge (the end of the strobe) gives the next level, not the held one.
    t, vref, sh = wave()
    edges, held = measure.held_values(t, vref, -sh, -0.9)
    assert not np.allclose(held, LEVELS, atol=1e-3)
    assert np.allclose(held[:4], LEVELS[1:], atol=2e-3)


def test_held_values_catch_factor_and_sign():
    t, vref, sh = wave()
    _, doubled = measure.held_values(t, 2 * vref, sh, 0.9)
    _, negated = measure.held_values(t, -vref, sh, 0.9)
    assert not np.allclose(doubled, LEVELS, atol=1e-3)
    assert not np.allclose(negated, LEVELS, atol=1e-3)


def test_held_values_no_strobe_fails():
    t, vref, sh = wave()
    with pytest.raises(measure.MeasureError):
        measure.held_values(t, vref, np.zeros_like(sh), 0.9)


def test_settle_time_known_exponential():
    t = np.linspace(0, 100e-6, 100001)
    v = 1.2 * (1 - np.exp(-t / 5e-6))
    # Inside 0.1 % of 1.2 V from t = 5 us * ln(1000) = 34.54 us on.
    assert measure.settle_time(t, v, 1.2, 1e-3) == pytest.approx(5e-6 * np.log(1000), rel=1e-3)
    assert measure.settle_time(t, v, 1.2, 1e-3, start=10e-6) == pytest.approx(5e-6 * np.log(1000) - 10e-6, rel=1e-3)


def test_settle_time_ends_outside_fails():
    t = np.linspace(0, 1e-5, 101)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(t, 0.5 * np.ones_like(t), 1.2, 1e-3)


def read_csv(name):
    with open(CASES / name) as stream:
        rows = list(csv.DictReader(line for line in stream if not line.startswith("#")))
    return [float(row["temp_c"]) for row in rows], [float(row["vref_v"]) for row in rows]


def test_box_tc_line():
    temps, values = read_csv("tc_line.csv")
    expected = 12e-6 * 105 / (np.mean(values) * 105) * 1e6  # 10.0 ppm/C
    assert measure.box_tc(temps, values) == pytest.approx(expected, rel=1e-4)
    assert measure.box_tc(temps, values) == pytest.approx(10.0, rel=1e-3)
    # A falling line has the same box TC: the box method has no sign.
    assert measure.box_tc(temps, values[::-1]) == pytest.approx(expected, rel=1e-4)


def test_box_tc_bow():
    temps, values = read_csv("tc_bow.csv")
    expected = (1.2299395 - 1.2244875) / (np.mean(values) * 105) * 1e6
    assert measure.box_tc(temps, values) == pytest.approx(expected, rel=1e-4)
    # An end-point slope would read the bow as flat: the box method must not.
    assert measure.box_tc(temps, values) > 40


def test_box_tc_bad_input_fails():
    with pytest.raises(measure.MeasureError):
        measure.box_tc([27], [1.2])
    with pytest.raises(measure.MeasureError):
        measure.box_tc([0, 27], [1.2, float("nan")])


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_both_orders(order):
    values = {"a": 12.5, "b": 31.0}
    cases = {name: values[name] for name in order}
    assert measure.worst(cases, "max") == ("b", 31.0)
    assert measure.worst(cases, "min") == ("a", 12.5)


def test_worst_nan_is_worst():
    name, value = measure.worst({"a": 1.0, "b": float("nan"), "c": 2.0}, "max")
    assert name == "b" and np.isnan(value)


def test_garbled_raw_fails():
    with pytest.raises(raw.RawError):
        raw.read(CASES / "garbled.raw")


def test_missing_raw_fails(tmp_path):
    with pytest.raises(raw.RawError):
        raw.read(tmp_path / "no_such.raw")


def test_truncated_binary_raw_fails(tmp_path):
    data = (CASES / "held_wave.raw").read_bytes()
    (tmp_path / "cut.raw").write_bytes(data[:-100])
    with pytest.raises(raw.RawError):
        raw.read(tmp_path / "cut.raw")


def test_binary_and_ascii_agree():
    b, a = raw.vectors(CASES / "held_wave.raw"), raw.vectors(CASES / "held_wave_ascii.raw")
    assert set(a) == set(b)
    for name in a:
        assert np.allclose(a[name], b[name], rtol=1e-9, atol=1e-15)


def test_fixed_point_known_recursion():
    # v[n] = (1 - k) v[n-1] + k s + e converges to s + e/k: from any two steps, the same point
    k, s, e, v = 1 / 16, 1.24, -2e-5, [1.2]
    for _ in range(5):
        v.append((1 - k) * v[-1] + k * s + e)
    assert measure.fixed_point(v[-1], v[-2], k) == pytest.approx(s + e / k, abs=1e-12)
    assert measure.fixed_point(v[2], v[1], k) == pytest.approx(s + e / k, abs=1e-12)
    # a swapped pair or k for 1/k misses it by far more than the band
    assert abs(measure.fixed_point(v[-2], v[-1], k) - (s + e / k)) > 1e-3
    assert abs(measure.fixed_point(v[-1], v[-2], 1 / 8) - (s + e / k)) > 1e-3
    with pytest.raises(measure.MeasureError):
        measure.fixed_point(1.2, 1.2, 0)


def ramp_with_ready_pulse():
    """A 1 ms supply ramp whose ready pulses high over a dead VREF, then rises once VREF is valid."""
    t = np.linspace(0, 1200e-6, 120001)
    supply = np.clip(1.98 * (t - 10e-6) / 1000e-6, 0, 1.98)
    vref = np.where(t < 700e-6, 0.2, 1.24 - 0.01 * np.exp(-(t - 700e-6) / 10e-6))
    ready = np.where(((t > 550e-6) & (t < 600e-6)) | (t > 800e-6), supply, 0.0)
    return t, supply, vref, ready


def test_ready_over_invalid_sees_an_early_pulse():
    t, supply, vref, ready = ramp_with_ready_pulse()
    first, total = measure.ready_over_invalid(t, ready, supply, vref, 1.24, 1e-3)
    assert first == pytest.approx(550e-6, abs=2e-8)
    assert total == pytest.approx(50e-6, abs=0.1e-6)
    # The last rise alone is after VREF settles: reading only it would pass this waveform.
    valid = measure.settle_time(t, vref, 1.24, 1e-3)
    assert measure.crossings(t, ready - supply / 2, 0.0)[-1] > valid
    assert first - valid < -100e-6


def test_ready_over_invalid_clean_wake_and_low_supply():
    t, supply, vref, ready = ramp_with_ready_pulse()
    clean = np.where(t > 800e-6, supply, 0.0)
    assert measure.ready_over_invalid(t, clean, supply, vref, 1.24, 1e-3)[1] == 0.0
    # below the supply floor no logic switches: a 'high' there is not judged
    low = np.where((supply > 0.1) & (supply < 0.45), supply, 0.0) + clean
    assert measure.ready_over_invalid(t, low, supply, vref, 1.24, 1e-3)[1] == 0.0
    # a ready that falls after the clamp has pulled VREF out: the overlap is counted
    vdd = np.full_like(t, 1.8)
    vclamp = np.where(t < 899.995e-6, 1.24, 0.0)
    late = np.where(t < 900.005e-6, 1.8, 0.0)
    assert measure.ready_over_invalid(t, late, vdd, vclamp, 1.24, 1e-3)[1] > 0
    with pytest.raises(measure.MeasureError):
        measure.ready_over_invalid(t[:10], late, vdd, vclamp, 1.24, 1e-3)
