"""Window bench levels from the cell netlist"""

import math
import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "tools"))
sys.path.insert(0, str(Path(__file__).parents[1] / "measure"))
import codes  # noqa: E402
import window_levels  # noqa: E402

ALPHA = 1.0182
STORAGE = 1e-12
PORTS = (["VREF", "VS", "F", "FIN", "L", "HV", "HS", "FA", "FB", "FV"] + [f"TB{k}" for k in range(7, -1, -1)]
         + [f"TA{k}" for k in range(6, -1, -1)] + [f"BF{k}" for k in range(7, -1, -1)]
         + [f"BS{k}" for k in range(7, -1, -1)] + ["VDDA", "VSSA"])


def ideal_cell(path, scale=None, ports=PORTS):
    """A cell of ideal switches whose half step is alpha^-1/2 and whose ratios are alpha^-w exactly."""
    scale = scale or {}
    half = STORAGE * (1 - ALPHA ** -0.5)
    lines = [".model ideal sw vt=0.9 vh=0.1 ron=1 roff=1e13", f".subckt krelog_cell {' '.join(ports)}"]
    for node in "AB":
        lines += [f"CS{node} {node} VSSA {STORAGE - half:.9e}", f"CH{node}1 {node} HM{node} {2 * half:.9e}"]
        lines.append(f"CH{node}2 HM{node} {'HBA' if node == 'A' else 'VSSA'} {2 * half:.9e}")
        lines.append(f"SF{node} FIN {node} F{node} VSSA ideal")
    lines += ["SHV HBA VREF HV VSSA ideal", "SHS HBA VSSA HS VSSA ideal", "SL A VREF L VSSA ideal",
              "SFV FIN VS FV VSSA ideal", "CPHA HBA VSSA 2f"]
    for k in range(8):
        ratio = (ALPHA ** 2 ** k - 1) * STORAGE * scale.get(k, 1.0)
        lines += [f"CR{k} RT{k} RB{k} {ratio:.9e}", f"CPB{k} RB{k} VSSA 5f",
                  f"STB{k} RT{k} B TB{k} VSSA ideal", f"SBF{k} RB{k} F BF{k} VSSA ideal",
                  f"SBS{k} RB{k} VSSA BS{k} VSSA ideal"]
        if k < 7:
            lines.append(f"STA{k} RT{k} A TA{k} VSSA ideal")
    lines.append(".ends")
    path.write_text("\n".join(lines) + "\n")
    return path


def test_ideal_cell_gives_the_law(tmp_path):
    print("charging an ideal cell and checking each first candidate against 0.8 alpha^(-1/2 - w)")
    netlist = ideal_cell(tmp_path / "cell.spice")
    start, found = window_levels.candidates(netlist, tmp_path / "work", models="")
    assert start == pytest.approx(0.8 * ALPHA ** -0.5, rel=1e-4)
    expected = {"trial1": 128, "trial2_top": 64, "trial2_kept": 192, "trial3_top": 32}
    for label, weight in expected.items():
        assert found[label] == pytest.approx(0.8 * ALPHA ** (-0.5 - weight), rel=2e-4), label


def test_doubled_ratio_moves_its_trial(tmp_path):
    print("doubling Cr_64 and checking that trial 2 moves and trial 1 does not")
    netlist = ideal_cell(tmp_path / "cell.spice", scale={6: 2.0})
    _, found = window_levels.candidates(netlist, tmp_path / "work", models="")
    assert found["trial1"] == pytest.approx(0.8 * ALPHA ** -128.5, rel=2e-4)
    ideal = 0.8 * ALPHA ** -64.5
    assert found["trial2_top"] < 0.6 * ideal
    assert found["trial2_kept"] / found["trial1"] == pytest.approx(found["trial2_top"] / (0.8 * ALPHA ** -0.5),
                                                                   rel=2e-4)


def test_missing_and_garbled_netlists_fail(tmp_path):
    print("checking a missing netlist, one without the cell, one short of a port and one ngspice cannot read")
    with pytest.raises(FileNotFoundError):
        window_levels.candidates(tmp_path / "absent.spice", tmp_path / "work", models="")
    other = tmp_path / "other.spice"
    other.write_text(".subckt krelog_latch A B\nR1 A B 1k\n.ends\n")
    with pytest.raises(ValueError):
        window_levels.candidates(other, tmp_path / "work", models="")
    short = ideal_cell(tmp_path / "short.spice", ports=[port for port in PORTS if port != "BS3"])
    with pytest.raises(ValueError):
        window_levels.candidates(short, tmp_path / "work", models="")
    garbled = ideal_cell(tmp_path / "garbled.spice")
    garbled.write_text(garbled.read_text().replace("CR7 RT7 RB7", "CR7 RT7"))
    with pytest.raises((RuntimeError, ValueError)):
        window_levels.candidates(garbled, tmp_path / "work", models="")


def candidates_of_the_law():
    return {"trial1": 0.8 * ALPHA ** -128.5, "trial2_top": 0.8 * ALPHA ** -64.5,
            "trial2_kept": 0.8 * ALPHA ** -192.5, "trial3_top": 0.8 * ALPHA ** -32.5}


def test_order_of_the_levels():
    print("checking the twelve window levels and the conversions before them")
    found = candidates_of_the_law()
    levels = window_levels.levels(found)
    labels = [label for label, _ in levels]
    window = [label for label in labels if "%" in label]
    assert len(window) == 12 and len(set(window)) == 12
    ideal = [codes.ideal_code(volts) for _, volts in levels]
    assert [code for code, label in zip(ideal, labels) if label.startswith("code")] == [191, 191, 63, 63]
    after = {labels[index + 1] for index in range(len(labels) - 1) if ideal[index] == 191}
    assert {"trial2_top +0.5 %", "trial2_top +2 %"} <= after
    after = {labels[index + 1] for index in range(len(labels) - 1) if ideal[index] == 63}
    assert {"trial2_kept +0.5 %", "trial2_kept +2 %"} <= after
    assert labels[labels.index("800 mV") + 1].startswith("trial1")
    volts = dict(levels)
    assert volts["trial1 +5 %"] == pytest.approx(found["trial1"] * 1.05)
    assert codes.ideal_code(volts["trial1 +0.5 %"]) == 128
    assert codes.ideal_code(volts["trial1 +5 %"]) == 130


def test_deck_source_is_rewritten(tmp_path):
    print("rewriting the input source of a deck twice and reading the levels back")
    deck = tmp_path / "deck.sp"
    deck.write_text("title\nVin vin_src 0 0\n+ 1\n\n.control\ntran 2n 1u\n.endc\n.end\n")
    found = candidates_of_the_law()
    window_levels.write_deck(deck, found)
    window_levels.write_deck(deck, found)
    text = deck.read_text()
    assert text.count("Vin vin_src") == 1 and text.count("*  1 ") == 1
    points = re.search(r"PWL\((.*?)\)", text.replace("\n+", " "), re.S).group(1).split()
    values = [float(value) for value in points[1::2]]
    times = [float(time.rstrip("n")) for time in points[2::2]]
    expected = [volts for _, volts in window_levels.levels(found)]
    held = [values[0]] + values[2::2]
    assert held == pytest.approx(expected, rel=1e-6)
    assert times[0] == 1600.0 and times[1] == 1605.0 and times[2] == 2800.0
    stop = float(re.search(r"tran 2n (\S+)u", text).group(1))
    assert stop == pytest.approx((times[-1] - 5.0 + 2100.0) / 1000)
    assert math.isclose(values[-1], expected[-1], rel_tol=1e-6)


def test_deck_without_a_source_fails(tmp_path):
    print("checking a deck without its input source and a missing deck")
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.control\ntran 2n 1u\n.endc\n.end\n")
    with pytest.raises(ValueError):
        window_levels.write_deck(deck, candidates_of_the_law())
    with pytest.raises(FileNotFoundError):
        window_levels.write_deck(tmp_path / "absent.sp", candidates_of_the_law())
