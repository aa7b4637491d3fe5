"""Yosys JSON to SPICE conversion of the controller netlist."""

import json
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS = ".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\n.ends\n"


def convert(tmp_path, cells):
    netlist = {"modules": {"top": {
        "ports": {"a": {"direction": "input", "bits": [2]},
                  "y": {"direction": "output", "bits": [3]}},
        "cells": {"u1": {"type": "sky130_fd_sc_hd__inv_1", "connections": cells}}}}}
    (tmp_path / "net.json").write_text(json.dumps(netlist))
    (tmp_path / "cells.spice").write_text(CELLS)
    return subprocess.run([sys.executable, str(ROOT / "tools" / "netlist_spice.py"),
                           str(tmp_path / "net.json"), str(tmp_path / "cells.spice"), "top",
                           str(tmp_path / "out.spice")], capture_output=True, text=True)


def test_pins_follow_the_spice_order(tmp_path):
    result = convert(tmp_path, {"A": [2], "Y": [3]})
    assert result.returncode == 0, result.stderr
    lines = (tmp_path / "out.spice").read_text().splitlines()
    assert ".subckt top_cells a y VPWR VGND" in lines
    instance = [line for line in lines if line.startswith("X")][0].split()
    assert instance[1:] == ["a", "VGND", "VGND", "VPWR", "VPWR", "y", "sky130_fd_sc_hd__inv_1"]


def test_open_pin_fails(tmp_path):
    result = convert(tmp_path, {"A": [2]})
    assert result.returncode != 0
    assert "open" in result.stderr
