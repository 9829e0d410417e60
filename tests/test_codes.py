"""Conversion results from a transient"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "measure"))
import codes  # noqa: E402

HIGH = 1.8
NAMES = ["vin", "smp", "done"] + [f"code{bit}" for bit in range(7, -1, -1)]


def write_run(path, levels, results, period=1.2e-6, step=1e-9):
    """A fake run: each conversion samples at 250 ns and raises DONE at 1150 ns."""
    time = np.arange(0, period * len(levels) + 50e-9, step)
    waves = {name: np.zeros_like(time) for name in NAMES}
    for index, (level, code) in enumerate(zip(levels, results)):
        start = index * period
        inside = (time >= start) & (time < start + period)
        waves["vin"][inside] = level
        waves["smp"][inside & (time < start + 250e-9)] = HIGH
        waves["done"][(time >= start + 1150e-9) & (time < start + 1250e-9)] = HIGH
        for bit in range(8):
            waves[f"code{bit}"][time >= start + 1150e-9] = HIGH * ((code >> bit) & 1)
    columns = []
    for name in NAMES:
        columns += [time, waves[name]]
    np.savetxt(path, np.column_stack(columns))


def test_ideal_law_known_points():
    print("checking the law at 0.8 V, ten steps down and 8 mV")
    assert codes.ideal_n(0.8) == pytest.approx(256)
    assert codes.ideal_code(0.8) == 255
    assert codes.ideal_code(0.8 / 1.0182 ** 10) == 246
    assert codes.ideal_n(0.008) == pytest.approx(256 + math.log(0.01) / math.log(1.0182))
    assert codes.ideal_code(0.008) == 1
    assert codes.ideal_code(0.004) == 0


def test_half_step_rounds_to_nearest():
    print("checking rounding just above and below a half step")
    level = 0.8 / 1.0182 ** 20.5
    assert codes.ideal_code(level * 1.0001) == 236
    assert codes.ideal_code(level / 1.0001) == 235


def test_codes_read_at_done(tmp_path):
    print("reading two conversions from a fake run")
    path = tmp_path / "run.txt"
    write_run(path, [0.5, 0.2], [230, 180])
    time, waves = codes.read_wrdata(path, NAMES)
    results = codes.conversions(time, waves, HIGH)
    assert [code for _, code in results] == [230, 180]
    assert results[0][0] == pytest.approx(0.5)
    assert codes.errors(results)[0] == pytest.approx(230 - codes.ideal_n(0.5))


def test_worst_error_in_both_orders(tmp_path, capsys):
    print("checking that the worst error is found whichever conversion has it")
    levels = [0.5, 0.2]
    low, high = codes.ideal_code(0.5), codes.ideal_code(0.2)
    for order in ([low + 2, high], [low, high - 2]):
        path = tmp_path / f"run{order[0]}.txt"
        write_run(path, levels, order)
        codes.main([str(path), "--expect", "2", "--high", str(HIGH)])
        worst = float(capsys.readouterr().out.split("err_abs_max_lsb = ")[1])
        assert worst == pytest.approx(max(abs(c - codes.ideal_n(v)) for v, c in zip(levels, order)), abs=1e-3)
        assert worst > 1.4


def test_swapped_sample_edge_changes_level(tmp_path):
    print("checking that the falling edge of SMP sets the sampled level")
    path = tmp_path / "run.txt"
    write_run(path, [0.5, 0.2], [230, 180])
    time, waves = codes.read_wrdata(path, NAMES)
    waves["smp"] = HIGH - waves["smp"]
    with pytest.raises(ValueError):
        codes.conversions(time, waves, HIGH)


def test_missing_conversions_fail(tmp_path):
    print("checking that a short run fails")
    path = tmp_path / "run.txt"
    write_run(path, [0.5], [230])
    with pytest.raises(SystemExit):
        codes.main([str(path), "--expect", "16", "--high", str(HIGH)])


def test_missing_and_garbled_files_fail(tmp_path):
    print("checking a missing and a garbled file")
    with pytest.raises(FileNotFoundError):
        codes.read_wrdata(tmp_path / "absent.txt", NAMES)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time value\nnot numbers here\n")
    with pytest.raises(ValueError):
        codes.read_wrdata(garbled, NAMES)
    short = tmp_path / "short.txt"
    np.savetxt(short, np.zeros((5, 4)))
    with pytest.raises(ValueError):
        codes.read_wrdata(short, NAMES)


def test_levels_outside_the_range(tmp_path, capsys):
    print("checking codes above 0.8 V and below 8 mV")
    path = tmp_path / "run.txt"
    write_run(path, [0.5, 0.9, 0.005], [230, 255, 0])
    codes.main([str(path), "--expect", "3", "--high", str(HIGH)])
    out = capsys.readouterr().out
    assert "code_above_range = 255" in out
    assert "code_below_range = 0" in out
    assert float(out.split("err_abs_max_lsb = ")[1]) == pytest.approx(abs(230 - codes.ideal_n(0.5)), abs=1e-3)
    write_run(path, [0.9, 0.005], [254, 3])
    codes.main([str(path), "--expect", "2", "--high", str(HIGH)])
    out = capsys.readouterr().out
    assert "code_above_range = 254" in out
    assert "code_below_range = 3" in out
