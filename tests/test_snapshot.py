import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import snapshot  # noqa: E402


def write_raw(path, names, kinds, table, points=None):
    """A binary raw file laid out as ngspice writes one."""
    rows = table.shape[0] if points is None else points
    lines = [
        "Title: test",
        "Plotname: Transient Analysis",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {rows}",
        "Variables:",
    ]
    lines += [f"\t{i}\t{name}\t{kind}" for i, (name, kind) in enumerate(zip(names, kinds))]
    with open(path, "wb") as handle:
        handle.write(("\n".join(lines) + "\nBinary:\n").encode())
        handle.write(np.ascontiguousarray(table, dtype="<f8").tobytes())


def ramp_case(tmp_path):
    """div_out rises through 0.9 V at 10 ns; one node ramps at 1 V/ns from 0 V."""
    time = np.linspace(0, 20e-9, 2001)
    div = np.where(time < 10e-9, 0.0, 1.8)
    div[1000] = 0.9  # exactly at the threshold at 10 ns
    ramp = time * 1e9
    names = ["time", "v(div_out)", "v(xpll.xvco.r1)", "v(xpll.vc)", "v(xpll.xdiv.x1.a_110_47#)",
             "v(vdd)", "vmacro#branch", "v(xpll.x1.m0#dbody)"]
    kinds = ["time", "voltage", "voltage", "voltage", "voltage", "voltage", "current", "voltage"]
    table = np.column_stack([time, div, ramp, ramp, ramp, np.full_like(time, 1.8), ramp, ramp])
    path = tmp_path / "case.raw"
    write_raw(path, names, kinds, table)
    return path


def test_instant_and_levels(tmp_path):
    taken, levels = snapshot.snapshot(*snapshot.read_raw(ramp_case(tmp_path)), 5e-9, 5e-9, 0.9)
    assert taken == pytest.approx(5e-9, abs=1e-13)
    assert levels["xpll.xvco.r1"] == pytest.approx(5.0, abs=1e-6)
    assert levels["xpll.xdiv.x1.a_110_47#"] == pytest.approx(5.0, abs=1e-6)
    assert levels["div_out"] == pytest.approx(0.0)


def test_exclusions(tmp_path):
    _, levels = snapshot.snapshot(*snapshot.read_raw(ramp_case(tmp_path)), 5e-9, 5e-9, 0.9)
    # vc is set by the bench, vdd is a source's node, the rest are not node voltages of the macro
    assert set(levels) == {"div_out", "xpll.xvco.r1", "xpll.xdiv.x1.a_110_47#"}


def test_no_edge_after(tmp_path):
    with pytest.raises(snapshot.RawError):
        snapshot.snapshot(*snapshot.read_raw(ramp_case(tmp_path)), 15e-9, 5e-9, 0.9)


def test_short_file_fails(tmp_path):
    time = np.linspace(0, 1e-9, 11)
    table = np.column_stack([time, time])
    path = tmp_path / "short.raw"
    write_raw(path, ["time", "v(div_out)"], ["time", "voltage"], table, points=20)
    with pytest.raises(snapshot.RawError):
        snapshot.read_raw(path)


def test_text_file_fails(tmp_path):
    path = tmp_path / "text.raw"
    path.write_text("Title: test\nNo. Variables: 2\nValues:\n0 0\n")
    assert snapshot.main([str(path), str(tmp_path / "out.ic"), "--after", "0", "--before", "0",
                          "--threshold", "0.9"]) == 1


def test_ic_lines_cover_every_node():
    levels = {f"xpll.n{i}": i / 10 for i in range(14)}
    lines = snapshot.ic_lines(levels, per_line=6)
    assert len(lines) == 3
    assert all(line.startswith(".ic ") for line in lines)
    assert sum(line.count("=") for line in lines) == 14
