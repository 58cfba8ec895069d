"""Tests of the crossing header and the crossings' judgement."""

import re

import pytest

from batteryref import crossings, run


def included(header):
    return [line.split(None, 1)[1] for line in header.split("\n") if line.startswith(".include ")]


def test_header_names_the_kit_files_of_a_crossing():
    header = run.corner_header("ss", -20, 1.7, "low", "low")
    files = [str(path).replace(f"{run.KIT}/", "") for path in included(header)]
    print("ss -20 C 1.7 V, res and cap low:", files)
    assert files[:3] == ["continuous/parameters_fet_ss.spice", "continuous/parameters_res_low.spice",
                         "continuous/parameters_cap_low.spice"]
    assert "corners/ss.spice" in files and "corners/ss/specialized_cells.spice" in files
    assert "rescap/res_low__cap_low.spice" in files
    assert not any(re.search(r"_(tt|ff|sf|fs|high|nom|typical)\b", name) for name in files)
    assert ".temp -20" in header and ".param vdd=1.7" in header


def test_header_nominal_passives_and_mixed_process():
    header = run.corner_header("sf", 27, 1.7)
    files = [str(path).replace(f"{run.KIT}/", "") for path in included(header)]
    print("sf 27 C 1.7 V, passives nominal:", files)
    assert "continuous/parameters_fet_sf.spice" in files
    assert "continuous/parameters_res_nom.spice" in files and "continuous/parameters_cap_nom.spice" in files
    assert "rescap/res_typical__cap_typical.spice" in files
    assert "corners/sf/specialized_cells.spice" in files


def test_header_files_exist_and_match_the_kit_section():
    # Every file the header names is the kit's, and the tt header names what the kit's tt section does.
    header = run.corner_header("tt", 27, 1.8)
    section = run.KIT_LIB.read_text().split(".lib tt\n", 1)[1].split(".endl tt", 1)[0]
    kit_files = [line.split()[1] for line in section.split("\n") if line.startswith(".include")]
    files = [str(path).replace(f"{run.KIT}/", "") for path in included(header)]
    print("tt header:", len(files), "files")
    assert files == kit_files


@pytest.mark.parametrize("process, res, cap", [("nokit", "nom", "nom"), ("ss", "medium", "nom"),
                                              ("ff", "nom", "high"), ("../ss", "nom", "nom")])
def test_bad_corner_fails(process, res, cap):
    print("bad corner:", process, res, cap)
    with pytest.raises(ValueError):
        run.corner_header(process, 27, 1.8, res, cap)


def test_figures_keep_nan_and_order():
    text = "vref_v = 1.23391\nready_us = nan\nnoise line\nripple_avg_mv = NaN\nidd_ua = 4.2e1\nvref_v = 1.2\n"
    found = crossings.figures(text)
    print("figures:", found)
    assert list(found) == ["vref_v", "ready_us", "ripple_avg_mv", "idd_ua"]
    assert found["vref_v"] == 1.2 and found["idd_ua"] == 42.0
    assert found["ready_us"] != found["ready_us"] and found["ripple_avg_mv"] != found["ripple_avg_mv"]
    assert crossings.judge({"max": 1.7}, found["ready_us"]) == "misses"


def test_crossing_names_are_distinct():
    names = [crossing.name for crossing in crossings.CROSSINGS]
    print("crossings:", names)
    assert len(set(names)) == len(names) == 7


@pytest.mark.parametrize("value, verdict", [(1.15, "holds"), (1.27, "holds"), (1.1499, "misses"),
                                            (1.2701, "misses"), (float("nan"), "misses")])
def test_judge_window(value, verdict):
    row = {"name": "vref", "min": 1.15, "max": 1.27}
    assert crossings.judge(row, value) == verdict


def test_judge_one_sided():
    assert crossings.judge({"max": 5}, 4.9) == "holds"
    assert crossings.judge({"max": 5}, 5.1) == "misses"
    assert crossings.judge({"min": 55}, 54.9) == "misses"
    assert crossings.judge({"min": 55}, -999) == "misses"


def test_table_marks_misses_and_failed_runs():
    good, bad = crossings.CROSSINGS[0], crossings.CROSSINGS[1]
    results = {("held", good.name): ({"vref_v": 1.20}, None, 1.0),
               ("held", bad.name): ({"vref_v": 1.30}, None, 1.0),
               ("startup", good.name): ({"bias_us": 2.0}, None, 1.0),
               ("startup", bad.name): ({}, "ngspice failed", 1.0)}
    text, misses, failures = crossings.table(results, ["held", "startup"], [good, bad], "today")
    print(text)
    assert len(misses) == 1 and "held.vref_v = 1.3" in misses[0] and bad.label in misses[0]
    assert len(failures) == 1 and failures[0].startswith(f"startup at {bad.label}")
    assert "1.2 holds" in text and "1.3 **misses**" in text
