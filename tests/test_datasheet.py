import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import datasheet  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CORNERS = datasheet.CORNERS

VCO = {"f_vc_low_mhz": 293.352, "f_vc_high_mhz": 595.498, "f_top_mhz": 596.486, "v480_v": 0.797239,
       "kvco_mhz_per_v": 811.517, "supply_shift_pct": 3.52354, "div_ratio_top": 23.9995}

BEFORE = """Title
=====

Text with 1.5 numbers, kept as it is.

.. table vco, filled by tools/datasheet.py
.. list-table::
   :header-rows: 1

   * - Figure
     - tt
   * - At vc = 0.5 V (MHz), at most 480
     - 1.0
"""

AFTER = """
.. image:: img/vco_tuning.png

.. list-table::
   :header-rows: 1

   * - Pin
     - Use
   * - vc
     - 0.8
"""


def printed(folder, figures):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "command.log").write_text("".join(f"{name} = {value}\n" for name, value in figures.items()))


@pytest.fixture
def run(tmp_path):
    root = tmp_path / "kulm_clock"
    for corner in CORNERS:
        printed(root / "spec" / "vco" / corner, VCO)
    return root


@pytest.fixture
def sheet(tmp_path):
    path = tmp_path / "datasheet.rst"
    path.write_text(BEFORE + AFTER)
    return path


def table(path):
    """{row title: [tt, ss_hot, ...]} of the first list-table after a marker."""
    lines = path.read_text().splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith(".. table "))
    found, title = {}, None
    for line in lines[start + 4:]:
        if not line.strip():
            break
        if line.startswith("   * - "):
            title = line[7:]
            found[title] = []
        else:
            found[title].append(line.strip()[2:])
    return found


# refilling

def test_marker_table_refilled(run, sheet):
    assert datasheet.main([str(run), str(sheet)]) == 0
    cells = table(sheet)
    assert cells["Figure"] == list(CORNERS)
    assert cells["At vc = 0.5 V (MHz), at most 480"] == ["293.4"] * 5
    assert cells["Kvco at V480 (MHz/V)"] == ["812"] * 5
    assert cells["Routed divider's ratio at f_top, 23.9 to 24.1"] == ["24.000"] * 5
    assert len(cells) == 1 + len(datasheet.TABLES["vco"].rows)


def test_lines_outside_tables_unchanged(run, sheet):
    datasheet.main([str(run), str(sheet)])
    text = sheet.read_text()
    head = BEFORE.split(".. list-table::")[0]
    assert text.startswith(head + ".. list-table::\n")
    assert text.endswith(AFTER)


def test_values_csv_wins_over_the_log(run, sheet):
    (run / "spec" / "values.csv").write_text("row,where,value,unit,netlist\nvco_top,ss_hot,554.81,MHz,schematic\n")
    datasheet.main([str(run), str(sheet)])
    assert table(sheet)["f_top, vc = vdd (MHz), 530 to 660"] == ["596.5", "554.8", "596.5", "596.5", "596.5"]


def test_refilled_file_checks_clean(run, sheet, capsys):
    assert datasheet.main([str(run), str(sheet), "--check"]) == 1
    assert "+     - 293.4" in capsys.readouterr().out
    assert sheet.read_text() == BEFORE + AFTER
    datasheet.main([str(run), str(sheet)])
    assert datasheet.main([str(run), str(sheet), "--check"]) == 0
    assert capsys.readouterr().out == ""


def test_worst_of_thirty_samples(tmp_path):
    root = tmp_path / "kulm_clock"
    for corner in CORNERS:
        for hard in (0, 1):
            for sample in range(1, 31):
                printed(root / "spec" / "cp" / f"{corner}_hard_{hard}_sample_{sample}",
                        {"mismatch_pct": 0.5 + hard + sample / 100})
        for vc in (0.5, 0.8, 1.1):
            printed(root / "spec" / "buffer" / f"{corner}_vc_{vc}", {"phase_margin_deg": 80 + vc})
        printed(root / "spec" / "buffer" / corner, {"track_error_mv": 0.7028})
    path = tmp_path / "datasheet.rst"
    path.write_text(BEFORE.replace("table vco", "table charge_pump"))
    assert datasheet.main([str(root), str(path)]) == 0
    cells = table(path)
    assert cells["CP mismatch, normal / hardened (%), at most 3"] == ["0.80 / 1.80"] * 5
    assert cells["Buffer phase margin, vc 0.5 / 0.8 / 1.1 V (deg), at least 60"] == ["80.5 / 80.8 / 81.1"] * 5
    assert cells["Buffer tracking (mV), at most 20"] == ["0.70"] * 5


# failures

def test_missing_figure_exits_1(run, sheet, capsys):
    (run / "spec" / "vco" / "ss_cold" / "command.log").write_text(
        "".join(f"{name} = {value}\n" for name, value in VCO.items() if name != "kvco_mhz_per_v"))
    assert datasheet.main([str(run), str(sheet)]) == 1
    assert table(sheet)["Kvco at V480 (MHz/V)"] == ["812", "812", "missing", "812", "812"]
    assert "vco.kvco_mhz_per_v at ss_cold" in capsys.readouterr().err


def test_missing_sample_exits_1(tmp_path, capsys):
    root = tmp_path / "kulm_clock"
    for sample in range(1, 30):
        printed(root / "spec" / "cp" / f"tt_hard_0_sample_{sample}", {"mismatch_pct": 1.0})
    path = tmp_path / "datasheet.rst"
    path.write_text(BEFORE.replace("table vco", "table charge_pump"))
    assert datasheet.main([str(root), str(path)]) == 1
    assert table(path)["CP mismatch, normal / hardened (%), at most 3"][0] == "missing / missing"
    assert "cp.mismatch_pct at tt hard=0" in capsys.readouterr().err


def test_unknown_marker_exits_1(run, sheet, capsys):
    sheet.write_text(BEFORE.replace("table vco", "table vco_tuning") + AFTER)
    assert datasheet.main([str(run), str(sheet)]) == 1
    assert "no table named 'vco_tuning'" in capsys.readouterr().err
    assert sheet.read_text() == BEFORE.replace("table vco", "table vco_tuning") + AFTER


def test_unreadable_marker_exits_1(run, sheet, capsys):
    sheet.write_text(BEFORE.replace("table vco,", "table vco") + AFTER)
    assert datasheet.main([str(run), str(sheet)]) == 1
    assert "can't read the marker" in capsys.readouterr().err


def test_marker_without_table_exits_1(run, sheet, capsys):
    sheet.write_text(BEFORE.split(".. list-table::")[0] + AFTER.replace(".. list-table::", "Pins:"))
    assert datasheet.main([str(run), str(sheet)]) == 1
    assert "no list-table follows the marker" in capsys.readouterr().err


def test_root_without_spec_exits_2(tmp_path, sheet):
    assert datasheet.main([str(tmp_path / "nothing"), str(sheet)]) == 2


# the committed datasheet

def test_committed_tables_keep_their_rows_and_titles():
    lines = (ROOT / "doc" / "datasheet.rst").read_text().splitlines()
    refilled, missing = datasheet.refill(lines, {}, {})
    names = [line.split()[2].rstrip(",") for line in lines if line.startswith(".. table ")]
    assert sorted(names) == sorted(datasheet.TABLES)
    assert len(refilled) == len(lines)
    for old, new in zip(lines, refilled):
        if old != new:
            assert new.startswith("     - missing")
            assert old.count(" / ") == new.count(" / ")
    assert missing
