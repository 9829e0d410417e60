"""Tests for measure/gl_spice.py."""

import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "measure"))
import gl_spice  # noqa: E402

LIBRARY = """\
.subckt cell_inv A VGND VNB VPB VPWR Y
.ends
.subckt cell_tie VGND VNB VPB VPWR HI
+ LO
.ends
"""


def netlist():
    return {
        "modules": {
            "top": {
                "ports": {
                    "OUT": {"direction": "output", "bits": [4, 5]},
                    "IN": {"direction": "input", "bits": [2]},
                },
                "cells": {
                    "u1": {"type": "cell_inv", "connections": {"A": [2], "Y": [4]}},
                    "u2": {"type": "cell_tie", "connections": {"HI": [5]}},
                },
            },
            "cell_tie": {"ports": {"HI": {"direction": "output", "bits": [2]},
                                   "LO": {"direction": "output", "bits": [3]}}},
        }
    }


def test_pins_and_order():
    print("checking pin order, supplies and bus order")
    pins = gl_spice.cell_pins(LIBRARY)
    assert pins["cell_tie"] == ["VGND", "VNB", "VPB", "VPWR", "HI", "LO"]
    text, count = gl_spice.convert(netlist(), "top", ["IN", "OUT"], pins, "top_gl")
    lines = text.splitlines()
    assert count == 2
    assert lines[0] == ".subckt top_gl VDD VSS IN OUT1 OUT0"
    # bit 4 is OUT[0], driven by the inverter; bit 5 is OUT[1], driven by the tie
    assert lines[1] == "X1 IN VSS VSS VDD VDD OUT0 cell_inv"
    assert lines[2] == "X2 VSS VSS VDD VDD OUT1 unused1 cell_tie"
    assert lines[-1] == ".ends top_gl"


def test_split_ports_join():
    print("checking ports split into bits by splitnets")
    data = netlist()
    ports = data["modules"]["top"]["ports"]
    ports["OUT[1]"] = {"direction": "output", "bits": [5]}
    ports["OUT[0]"] = {"direction": "output", "bits": [4]}
    del ports["OUT"]
    text, _ = gl_spice.convert(data, "top", ["IN", "OUT"], gl_spice.cell_pins(LIBRARY), "t")
    assert text.splitlines()[0] == ".subckt t VDD VSS IN OUT1 OUT0"


def test_wrong_order_fails():
    print("checking a port list that does not match")
    with pytest.raises(gl_spice.NetlistError, match="missing"):
        gl_spice.convert(netlist(), "top", ["IN"], gl_spice.cell_pins(LIBRARY), "t")


def test_shared_and_constant_nets_fail():
    print("checking ports on one net and constants")
    pins = gl_spice.cell_pins(LIBRARY)
    data = netlist()
    data["modules"]["top"]["ports"]["OUT"]["bits"] = [4, 4]
    with pytest.raises(gl_spice.NetlistError, match="share one net"):
        gl_spice.convert(data, "top", ["IN", "OUT"], pins, "t")
    data = netlist()
    data["modules"]["top"]["cells"]["u1"]["connections"]["A"] = ["1"]
    with pytest.raises(gl_spice.NetlistError, match="constant"):
        gl_spice.convert(data, "top", ["IN", "OUT"], pins, "t")


def test_open_input_fails():
    print("checking an open input pin")
    data = netlist()
    del data["modules"]["top"]["cells"]["u1"]["connections"]["A"]
    with pytest.raises(gl_spice.NetlistError, match="open"):
        gl_spice.convert(data, "top", ["IN", "OUT"], gl_spice.cell_pins(LIBRARY), "t")


def test_garbled_input_fails(tmp_path, capsys):
    print("checking garbled and missing files")
    bad = tmp_path / "bad.json"
    bad.write_text("{not json")
    library = tmp_path / "cells.spice"
    library.write_text(LIBRARY)
    out = tmp_path / "out.spice"
    args = ["--top", "top", "--subckt", "t", "--order", "IN OUT"]
    assert gl_spice.main([str(bad), str(library), str(out)] + args) == 1
    assert gl_spice.main([str(tmp_path / "none.json"), str(library), str(out)] + args) == 1
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    good = tmp_path / "good.json"
    good.write_text(json.dumps(netlist()))
    assert gl_spice.main([str(good), str(empty), str(out)] + args) == 1
    assert "gl_spice:" in capsys.readouterr().err
    assert not out.exists()
