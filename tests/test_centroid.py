import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "centroid"


def run(layout, *groups, netlist=None):
    options = ["--netlist", str(netlist)] if netlist else []
    return subprocess.run(
        [sys.executable, str(ROOT / "tools" / "centroid.py"), *options, str(CASES / layout), *groups],
        capture_output=True, text=True)


def figures(result):
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        values[name] = float(value)
    return values


@pytest.mark.parametrize("layout, expected", [
    ("row_abba.mag", 0.0),
    ("row_abab.mag", 0.5),
    ("row_one_end.mag", 1.0),
])
def test_row(layout, expected):
    values = figures(run(layout, "rseg1=xa1,xa2", "rseg2=xb1,xb2"))
    assert values == pytest.approx({"rseg1_offset_pitch": expected,
                                    "rseg2_offset_pitch": expected})


def test_globs_and_dummies():
    values = figures(run("row_abba.mag", "rseg1=xa*", "rseg2=xb*", "dummy=xdum*"))
    assert values == pytest.approx({"rseg1_offset_pitch": 0.0,
                                    "rseg2_offset_pitch": 0.0,
                                    "dummy_offset_pitch": 0.0})


def test_common_centroid_2x2():
    values = figures(run("cc_2x2.mag", "a=xa1,xa2", "b=xb1,xb2"))
    assert values == pytest.approx({"a_offset_pitch": 0.0, "b_offset_pitch": 0.0})


def test_rotated_unit_keeps_its_centre():
    values = figures(run("cc_2x2.mag", "a=xa1", "b=xb2"))
    assert values == pytest.approx({"a_offset_pitch": 0.5, "b_offset_pitch": 0.5})


@pytest.mark.parametrize("layout, groups", [
    ("garbled.mag", ["rseg1=xa1,xa2"]),
    ("missing.mag", ["rseg1=xa1,xa2"]),
    ("row_abba.mag", ["rseg1=xa1,xa7"]),
    ("row_abba.mag", ["rseg1=xa1"]),
    ("row_abba.mag", ["rseg1"]),
])
def test_refused(layout, groups):
    result = run(layout, *groups)
    assert result.returncode != 0
    assert "offset_pitch" not in result.stdout


def write_netlist(path, devices):
    lines = [f"X{i} a b vss sky130_fd_pr__res_high_po w=1 l=3.14" for i in range(devices)]
    path.write_text("\n".join([".subckt row_abba a b vss", *lines, "C0 a b 1f", ".ends row_abba", ""]))


def test_netlist_agrees(tmp_path):
    netlist = tmp_path / "cells.spice"
    groups = ["rseg1=xa1,xa2", "rseg2=xb1,xb2"]
    write_netlist(netlist, 6)
    values = figures(run("row_abba.mag", *groups))
    assert figures(run("row_abba.mag", *groups, netlist=netlist)) == values

    write_netlist(netlist, 5)
    refused = run("row_abba.mag", *groups, netlist=netlist)
    assert refused.returncode != 0
    assert "offset_pitch" not in refused.stdout


def test_arrays_are_measured_about_their_own_centres():
    values = figures(run("row_one_end.mag", "--array", "first", "a=xa1", "b=xb1",
                         "--array", "second", "a=xa2", "b=xb2"))
    assert set(values) == {"first_a_offset_pitch", "first_b_offset_pitch", "first_offset_pitch",
                           "second_a_offset_pitch", "second_b_offset_pitch", "second_offset_pitch"}
    assert values["first_offset_pitch"] == pytest.approx(max(values["first_a_offset_pitch"],
                                                             values["first_b_offset_pitch"]))


def test_worst_of_an_array():
    values = figures(run("row_abab.mag", "--array", "rp", "rseg1=xa1,xa2", "rseg2=xb1,xb2"))
    assert values["rp_offset_pitch"] == pytest.approx(0.5)


@pytest.mark.parametrize("groups", [
    ["--array"],
    ["--array", "rp"],
    ["rseg1=xa1,xa2", "--array", "rp", "rseg2=xb1,xb2"],
])
def test_bad_arrays_are_refused(groups):
    result = run("row_abba.mag", *groups)
    assert result.returncode != 0
    assert "offset_pitch" not in result.stdout
