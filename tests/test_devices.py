import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "devices"

ALLOWED = re.compile(r"sky130_fd_pr__(nfet_01v8|pfet_01v8|res_high_po\w*|cap_mim_m3_1)$")
SUBCIRCUIT = re.compile(r"(kulm_\w+|sky130_fd_sc_hd__\w+)$")
VALUE = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)(e[-+]?\d+)?[a-z]*$")


def statements(path):
    """Element lines of a netlist with continuations joined and comments removed."""
    try:
        text = path.read_text(encoding="ascii")
    except (UnicodeDecodeError, OSError) as error:
        raise ValueError(f"{path.name}: unreadable: {error}") from error
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split("$")[0].split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError(f"{path.name}:{number}: continuation with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line.strip()))
    return lines


def models(path):
    """Every (line, name, model) of a netlist; ValueError where a line cannot be read."""
    found = []
    depth = 0
    for number, line in statements(path):
        words = line.split()
        head = words[0].lower()
        where = f"{path.name}:{number}"
        if head == ".subckt":
            depth += 1
            continue
        if head == ".ends":
            depth -= 1
            if depth < 0:
                raise ValueError(f"{where}: .ends without .subckt")
            continue
        if head.startswith("."):
            continue
        nodes = [word for word in words[1:] if "=" not in word]
        kind = head[0]
        if kind == "x":
            if len(nodes) < 2:
                raise ValueError(f"{where}: instance without nodes and subcircuit")
            found.append((where, words[0], nodes[-1]))
        elif kind == "m":
            if len(nodes) < 5:
                raise ValueError(f"{where}: transistor without four nodes and a model")
            found.append((where, words[0], nodes[4]))
        elif kind in "rc":
            if len(nodes) < 3:
                raise ValueError(f"{where}: {words[0]} without two nodes and a value or model")
            if not VALUE.match(nodes[2].lower()):
                found.append((where, words[0], nodes[2]))
        else:
            found.append((where, words[0], f"element kind {kind}"))
    if depth != 0:
        raise ValueError(f"{path.name}: .subckt without .ends")
    return found


def forbidden(path):
    return [(where, name, model) for where, name, model in models(path)
            if not ALLOWED.match(model) and not SUBCIRCUIT.match(model)]


@pytest.mark.parametrize("path", sorted((ROOT / "cells").iterdir()), ids=lambda path: path.name)
def test_cells_use_allowed_devices(path):
    assert models(path), f"{path.name} holds no device"
    assert forbidden(path) == []


def test_low_vt_pullup_caught():
    assert forbidden(CASES / "lvt_pullup.spice") == [
        ("lvt_pullup.spice:4", "xpw1", "sky130_fd_pr__pfet_01v8_lvt")]


def test_allowed_devices_pass():
    assert forbidden(CASES / "allowed.spice") == []


@pytest.mark.parametrize("name", ["garbled.spice", "binary.spice", "unclosed.spice"])
def test_garbled_input_fails(name):
    with pytest.raises(ValueError):
        forbidden(CASES / name)
