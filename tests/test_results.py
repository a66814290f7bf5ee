import importlib.util
import shutil
import sys
from pathlib import Path

import pytest

TOOL = Path(__file__).resolve().parents[1] / "tools" / "results.py"
spec = importlib.util.spec_from_file_location("results", TOOL)
results = importlib.util.module_from_spec(spec)
sys.modules[spec.name] = results
spec.loader.exec_module(results)

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "results"
CASE = CASES / "kulm_case"


def table(*roots):
    rows, printed = results.read_roots(roots)
    return results.table(rows, printed)


def cells(lines):
    """{row title: [limit, tt, ss_hot, ...]} of a printed table."""
    found = {}
    for line in lines[2:]:
        parts = [part.strip() for part in line.strip().strip("|").split("|")]
        found[parts[0]] = parts[1:]
    return found


def at(lines, title, corner):
    return cells(lines)[title][1 + results.CORNERS.index(corner)]


@pytest.fixture
def case(tmp_path):
    root = tmp_path / "kulm_case"
    shutil.copytree(CASE, root)
    return root


# where a figure comes from

def test_rows_come_from_values_csv():
    assert at(table(CASE), "Lock time, normal / hardened (us)", "tt") == "1.705 / 0.555"


def test_values_csv_wins_over_the_log_of_the_same_run():
    # the case's strike log says 0.0999 and its values.csv 0.1024
    assert at(table(CASE), "Hardened recovery (us)", "tt") == "0.102"


def test_figures_no_row_reads_come_from_the_logs():
    lines = table(CASE)
    assert at(lines, "Lock time, normal / hardened (us)", "ss_hot") == "1.555 / 0.805"
    assert at(lines, "Supply current, hardened (mA)", "ss_hot") == "0.835"
    assert at(lines, "Strike peak, hardened / normal (mV)", "tt") == "76.8 / 80.0"
    assert at(lines, "V480 in the macro, strike bench (V)", "tt") == "0.782"
    assert at(lines, "Kvco at V480 (MHz/V)", "tt") == "812"


def test_conditions_match_by_value_not_by_spelling():
    # values.csv says hard=1, the README row is the hardened mode
    assert at(table(CASE), "Supply current, hardened (mA)", "tt") == "0.859"


def test_buffer_points():
    lines = table(CASE)
    assert at(lines, "Buffer phase margin, Vc 0.5 / 0.8 / 1.1 V (deg)", "tt") == "85.6 / 79.5 / missing"
    assert at(lines, "Buffer tracking (mV)", "tt") == "0.70"


# missing figures

def test_absent_and_unmeasured_figures_are_missing():
    lines = table(CASE)
    assert at(lines, "Model recovery, hardened (us), strike bench", "tt") == "missing"
    assert at(lines, "Static phase offset, normal / hardened (ps, stretch)", "ss_hot") == "missing / missing"
    assert at(lines, "Output frequency, normal / hardened (MHz)", "ff_cold") == "missing / missing"


def test_fewer_samples_than_the_row_asks_are_missing():
    assert at(table(CASE), "CP mismatch, 30 samples, normal / hardened (%)", "tt") == "missing / missing"


def test_worst_of_thirty_samples(case):
    lines = ["row,where,value,unit,netlist"]
    lines += [f"cp_mismatch,ss_cold hard=0.0 sample {n},{1 + n / 100},%,layout" for n in range(1, 31)]
    lines += [f"cp_mismatch,ss_cold hard=1.0 sample {n},{1.5 - n / 100},%,layout" for n in range(1, 31)]
    (case / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    assert at(table(case), "CP mismatch, 30 samples, normal / hardened (%)", "ss_cold") == "1.30 / 1.49"


def test_later_root_wins(case, tmp_path):
    other = tmp_path / "other" / "spec" / "vco" / "tt"
    other.mkdir(parents=True)
    (other / "command.log").write_text("kvco_mhz_per_v = 790.2\n")
    assert at(table(case, tmp_path / "other"), "Kvco at V480 (MHz/V)", "tt") == "790"


# unreadable inputs

def test_root_without_spec_is_an_error(tmp_path):
    assert results.main([str(tmp_path)]) == 2


def test_bad_values_line_is_an_error(case):
    with open(case / "spec" / "values.csv", "a") as stream:
        stream.write("lock_time,tt hard=0.0,nan,us,layout\n")
    with pytest.raises(results.InputError, match="line 9"):
        table(case)


# comparison

def test_compare_judges_the_whole_pll_figures():
    rows, fails = results.compare(results.read_table(CASES / "old.md"), table(CASE))
    found = {tuple(part.strip() for part in line.strip("|").split("|")[:2]): line for line in rows[2:]}
    assert found["Lock time, normal / hardened (us)", "tt"].endswith("| +0.000 / -0.050 | exceeds 0 |")
    assert found["Hardened recovery (us)", "tt"].endswith("| +0.001 | within 0.001 |")
    assert found["Strike peak, hardened / normal (mV)", "tt"].endswith("| +1.1 / +0.0 | exceeds 1 |")
    assert found["Lock time, normal / hardened (us)", "ss_cold"].endswith("| not comparable |")
    assert found["Kvco at V480 (MHz/V)", "tt"].endswith("| +12 |  |")
    assert ("Lock time, normal / hardened (us)", "ss_hot") not in found
    assert ("Retired row", "") in found
    assert fails


def test_compare_exit_status():
    assert results.main([str(CASE), "--compare", str(CASES / "old.md")]) == 1


def test_table_without_row_column_is_an_error(tmp_path):
    (tmp_path / "old.md").write_text("| a | b |\n|---|---|\n| 1 | 2 |\n")
    assert results.main([str(CASE), "--compare", str(tmp_path / "old.md")]) == 2


# the README

def test_rows_and_limits_are_the_readmes():
    old = results.read_table(ROOT / "README.md")
    assert [(title, row["Limit"]) for title, row in old.items()] == [(line.title, line.limit) for line in results.LINES]
