import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import div_clock_load  # noqa: E402

PINS = {
    "sky130_fd_sc_hd__clkbuf_8": ["A", "VGND", "VNB", "VPB", "VPWR", "X"],
    "sky130_fd_sc_hd__dfrtp_1": ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"],
    "sky130_fd_sc_hd__nand2_1": ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"],
}

ROUTED = """* routed
.subckt kulm_div_routed clk rst_n div_out vdd vss
x1 clk vss vss vdd vdd clknet_0_clk sky130_fd_sc_hd__clkbuf_8
x2 clknet_0_clk d_0 rst_n vss vss vdd vdd q_0 sky130_fd_sc_hd__dfrtp_1
x3 q_0 rst_n vss vss vdd vdd d_0 sky130_fd_sc_hd__nand2_1
x4 half_clk q_0 rst_n vss vss vdd vdd div_out sky130_fd_sc_hd__dfrtp_1
cw1 clk vss 2f
cw2 clknet_0_clk vss 3f
cw3 q_0 vss 1f
cw4 d_0 vss 0.5f
.ends kulm_div_routed
"""


def test_clock_tree_and_flops_only(tmp_path):
    routed = tmp_path / "routed.spice"
    routed.write_text(ROUTED)
    cells, capacitance = div_clock_load.read_routed(routed)
    lines, wires, flops = div_clock_load.clock_load(cells, capacitance, PINS)
    assert flops == 1
    assert lines == [
        "x1 clk vss vss vdd vdd clknet_0_clk sky130_fd_sc_hd__clkbuf_8",
        "x2 clknet_0_clk vss vdd vss vss vdd vdd q_0 sky130_fd_sc_hd__dfrtp_1",
    ]
    assert wires == ["cw_clk clk vss 2f", "cw_clknet_0_clk clknet_0_clk vss 3f", "cw_q_0 q_0 vss 1f"]


def test_gated_clock_is_refused(tmp_path):
    routed = tmp_path / "routed.spice"
    routed.write_text(ROUTED.replace("x3 q_0 rst_n", "x3 clk rst_n"))
    cells, capacitance = div_clock_load.read_routed(routed)
    with pytest.raises(ValueError, match="gates the clock net"):
        div_clock_load.clock_load(cells, capacitance, PINS)


def test_output_buffer_from_its_flop(tmp_path):
    routed = tmp_path / "routed.spice"
    routed.write_text(ROUTED.replace("vdd div_out sky130", "vdd div_q sky130").replace(
        ".ends", "x5 div_q vss vss vdd vdd div_out sky130_fd_sc_hd__clkbuf_8\ncw5 div_q vss 0.2f\ncw6 div_out vss 0.7f\n.ends"))
    cells, capacitance = div_clock_load.read_routed(routed)
    assert div_clock_load.output_buffer(cells, capacitance, PINS) == [
        "x5 q vss vss vdd vdd div_out sky130_fd_sc_hd__clkbuf_8",
        "cw_q q vss 0.2f",
        "cw_div_out div_out vss 0.7f",
    ]


def test_output_without_one_buffer_is_refused(tmp_path):
    routed = tmp_path / "routed.spice"
    routed.write_text(ROUTED)
    cells, capacitance = div_clock_load.read_routed(routed)
    with pytest.raises(ValueError, match="not one"):
        div_clock_load.output_buffer(cells, capacitance, PINS)
