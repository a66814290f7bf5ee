import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import datasheet  # noqa: E402
import results  # noqa: E402
import runs  # noqa: E402
from runs import Figure, Point  # noqa: E402

CASE = Path(__file__).resolve().parent / "cases" / "results" / "kulm_case"
HARD = (("hard", 1.0),)


@pytest.fixture
def case(tmp_path):
    root = tmp_path / "kulm_case"
    shutil.copytree(CASE, root)
    return root


# a known folder

def test_values_csv_rows():
    rows, _ = runs.read_roots([CASE])
    assert len(rows) == 7
    assert rows["lock_time", Point("tt", (("hard", 0.0),))] == 1.705
    assert rows["supply_current", Point("tt", HARD)] == 0.859209
    assert rows["cp_mismatch", Point("tt", (("hard", 0.0),), 2)] == 1.61
    assert rows["buffer_phase_margin", Point("tt", (("vc", 0.5),))] == 85.64


def test_printed_figures():
    _, printed = runs.read_roots([CASE])
    assert sorted(bench for bench, _ in printed) == ["buffer", "buffer", "cp", "cp", "lock", "lock", "strike", "vco"]
    lock = printed["lock", Point("ss_hot", HARD)]
    assert lock["lock_time_us"].value() == 0.805
    assert lock["lock_time_us"].source.endswith("ss_hot_hard_1.0/post.log line 1")
    assert lock["spo_ps"].value() is None
    assert printed["cp", Point("tt", HARD, 2)]["mismatch_pct"].value() == 1.42
    assert printed["buffer", Point("tt", (("vc", 0.8),))]["phase_margin_deg"].value() == 79.5


def test_figures_at_a_corner():
    rows, printed = runs.read_roots([CASE])
    assert runs.value(runs.lock("lock_time_us", "lock_time", 0), "tt", rows, printed) == 1.705
    assert runs.value(runs.lock("lock_time_us", "lock_time", 0), "ss_hot", rows, printed) == 1.555
    assert runs.value(runs.strike("recovery_hard_us", "recovery_hard"), "tt", rows, printed) == 0.1024
    assert runs.value(runs.strike("recovery_model_hard_us"), "tt", rows, printed) is None
    assert runs.value(runs.vco("kvco_mhz_per_v"), "ss_cold", rows, printed) is None
    assert runs.value(runs.cp(1), "tt", rows, printed) is None


def test_run_folders_at_other_corners_are_passed_over():
    assert runs.folder_point("tt_hard_1.0_sample_7") == Point("tt", HARD, 7)
    assert runs.folder_point("ss_cold_hv") == Point("ss_cold_hv")
    assert runs.folder_point("fs_warm") is None


# missing files

def test_root_without_spec(tmp_path):
    with pytest.raises(runs.InputError, match="has no spec folder"):
        runs.read_roots([tmp_path])


def test_values_csv_that_is_not_there(tmp_path):
    with pytest.raises(FileNotFoundError):
        runs.read_values(tmp_path / "values.csv", {})


def test_empty_values_csv(case):
    (case / "spec" / "values.csv").write_text("")
    with pytest.raises(runs.InputError, match="does not start with row,where"):
        runs.read_roots([case])


# garbled lines

@pytest.mark.parametrize("line", ["lock_time,tt hard=0.0,,us,layout", "lock_time,tt hard=0.0,1.7,us",
                                  "lock_time,tt hard=0.0,inf,us,layout"])
def test_garbled_values_line(case, line):
    with open(case / "spec" / "values.csv", "a") as stream:
        stream.write(line + "\n")
    with pytest.raises(runs.InputError, match="line 9 is not a row"):
        runs.read_roots([case])


@pytest.mark.parametrize("where", ["", "tt hard", "tt hard=x", "tt sample", "tt sample 7b"])
def test_garbled_where(case, where):
    with open(case / "spec" / "values.csv", "a") as stream:
        stream.write(f"lock_time,{where},1.7,us,layout\n")
    with pytest.raises(runs.InputError):
        runs.read_roots([case])


def test_garbled_figure_in_a_log(case):
    log = case / "spec" / "vco" / "tt" / "command.log"
    log.write_text(log.read_text().replace("811.517", "811.5.17"))
    rows, printed = runs.read_roots([case])
    with pytest.raises(runs.InputError, match=r"vco/tt/command.log line 2: '811.5.17' is neither"):
        runs.value(runs.vco("kvco_mhz_per_v"), "tt", rows, printed)
    assert runs.value(runs.vco("v480_v"), "tt", rows, printed) == 0.797239


def test_garbled_sample_in_a_log(case):
    log = case / "spec" / "cp" / "tt_hard_1.0_sample_2" / "run.log"
    log.write_text("mismatch_pct = 1.4e\n")
    rows, printed = runs.read_roots([case])
    with pytest.raises(runs.InputError, match="sample_2/run.log line 1"):
        runs.value(runs.cp(1), "tt", rows, printed)


def test_garbled_figure_stops_both_tools(case, tmp_path, capsys):
    log = case / "spec" / "vco" / "tt" / "command.log"
    log.write_text(log.read_text().replace("811.517", "failed"))
    assert results.main([str(case)]) == 2
    sheet = tmp_path / "datasheet.rst"
    sheet.write_text(".. table vco, filled by tools/datasheet.py\n.. list-table::\n\n   * - Figure\n")
    assert datasheet.main([str(case), str(sheet)]) == 2
    assert capsys.readouterr().err.count("'failed' is neither a number nor missing") == 2


def test_log_lines_that_are_no_figure_are_passed_over(case):
    log = case / "spec" / "vco" / "tt" / "command.log"
    log.write_text("Circuit: vco\nsetting = on\n" + log.read_text())
    rows, printed = runs.read_roots([case])
    assert runs.value(runs.vco("kvco_mhz_per_v"), "tt", rows, printed) == 811.517
    assert runs.value(Figure("vco", "nothing"), "tt", rows, printed) is None
