"""Converter decks of the model benches"""

import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "benches" / "model"))
import decks  # noqa: E402


def test_level_source_holds_each_level_for_a_conversion():
    print("checking the input PWL and the stop time for three levels")
    source, stop_ns = decks.level_source([0.3, 0.008, 0.8])
    assert "PWL(0 0.3 1600.0n 0.3 1605.0n 0.008 2800.0n 0.008 2805.0n 0.8)" in source
    assert stop_ns == pytest.approx(2800 + 2100)


def test_trial_deck_has_header_levels_and_probes(tmp_path):
    print("checking the trial deck built from conv16")
    deck = decks.converter_deck("/h.spice", "/n.spice", tmp_path / "logic.inc", "trials.txt", [0.3, 0.008])
    lines = deck.splitlines()
    assert lines[1] == ".include /h.spice" and lines[2] == ".include /n.spice"
    assert f".include {tmp_path / 'logic.inc'}" in deck
    assert "PWL(0 0.3 1600.0n 0.3 1605.0n 0.008)" in deck
    step = re.search(r"^tran\s+(\S+)\s", decks.CONV16.read_text(), re.M).group(1)
    assert re.search(rf"^tran {step} 3\.700u$", deck, re.M)
    assert "wrdata trials.txt " + " ".join(decks.PROBES) in deck
    assert deck.count(".control") == 1


def test_conv16_deck_keeps_its_levels(tmp_path):
    print("checking that the agreement deck keeps conv16's source and stop time")
    deck = decks.converter_deck("/h.spice", "/n.spice", tmp_path / "logic.inc", "conv16.txt")
    original = decks.CONV16.read_text()
    source = re.search(r"^Vin vin_src 0\n\+ PWL\([^)]*\)", original, re.M).group(0)
    assert source in deck
    stop = re.search(r"^tran\s+\S+\s+(\S+)\s*$", original, re.M).group(1)
    assert float(re.search(r"^tran\s+\S+\s+([0-9.]+)u$", deck, re.M).group(1)) == pytest.approx(
        float(stop.rstrip("u")))


def test_missing_source_fails(tmp_path, monkeypatch):
    print("checking that a conv16 without its input source is refused")
    fake = tmp_path / "conv16.sp"
    fake.write_text("title\nVx a 0 1\n.control\ntran 1n 2u\n.endc\n.end\n")
    monkeypatch.setattr(decks, "CONV16", fake)
    with pytest.raises(ValueError):
        decks.converter_deck("/h", "/n", tmp_path / "l.inc", "t.txt", [0.1, 0.2])
