import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import step_compare  # noqa: E402


def test_late_clock_edges_read_from_the_shim_lines(tmp_path):
    log = tmp_path / "lock.log"
    log.write_text("Reducing trtol to 1\n"
                   "Error: time reversal (1.2345e-07->1.23438e-07) in Icarus Shim VPI!\n"
                   "Error: time reversal (2.5e-07->2.49991e-07) in Icarus Shim VPI!\n")
    found = step_compare.reversals(log)
    assert [round(t * 1e9, 3) for t, _ in found] == [123.45, 250.0]
    assert [round(size * 1e12, 1) for _, size in found] == [12.0, 9.0]
    assert step_compare.reversals(tmp_path / "none.log") == []


def test_differing_cycles_carry_the_late_edges_before_them():
    centres = 5e-9 + 50e-9 * np.arange(6)
    reference = {"centres": centres, "errors": np.full(6, 10e-12)}
    candidate = {"centres": centres, "errors": np.array([10, 11, 19, 10, 7, 10]) * 1e-12}
    listed = step_compare.differing_cycles(reference, candidate, [(90e-9, 8e-12), (300e-9, 5e-12)])
    assert [round(centre * 1e9, 1) for centre, _, _ in listed] == [105.0, 205.0]
    assert listed[0][1] == pytest.approx(9.0)
    assert [t for t, _ in listed[0][2]] == [90e-9]
    assert listed[1][2] == []
