"""Conversion results from a transient"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "measure"))
import codes  # noqa: E402
from printed import figures  # noqa: E402

HIGH = 1.8
NAMES = ["vin", "smp", "done"] + [f"code{bit}" for bit in range(7, -1, -1)]


def write_run(path, levels, results, period=1.2e-6, step=1e-9, held=None):
    """A fake run: each conversion samples at 250 ns and raises DONE at 1150 ns.

    With held values, the holder of each code carries its value over the high half of the last
    cycle before DONE, the other side sits one step away, both are cleared to 0 in the low half
    (as the converter clears its array there) and reloaded to 0.8 V at DONE.
    """
    time = np.arange(0, period * len(levels) + 50e-9, step)
    names = NAMES + (["a", "b"] if held is not None else [])
    waves = {name: np.zeros_like(time) for name in names}
    for index, (level, code) in enumerate(zip(levels, results)):
        start = index * period
        inside = (time >= start) & (time < start + period)
        waves["vin"][inside] = level
        waves["smp"][inside & (time < start + 250e-9)] = HIGH
        waves["done"][(time >= start + 1150e-9) & (time < start + 1250e-9)] = HIGH
        for bit in range(8):
            waves[f"code{bit}"][time >= start + 1150e-9] = HIGH * ((code >> bit) & 1)
        if held is not None:
            holder, other = ("a", "b") if (8 - bin(code).count("1")) % 2 == 0 else ("b", "a")
            waves[holder][inside] = 0.3
            waves[other][inside] = 0.3
            last = inside & (time >= start + 1050e-9) & (time < start + 1100e-9)
            waves[holder][last] = held[index]
            waves[other][last] = held[index] * (1.0182 if code & 1 else 1 / 1.0182)
            cleared = inside & (time >= start + 1100e-9) & (time < start + 1150e-9)
            waves[holder][cleared] = 0.0
            waves[other][cleared] = 0.0
            waves[holder][inside & (time >= start + 1150e-9)] = 0.8
            waves[other][inside & (time >= start + 1150e-9)] = 0.8
    columns = []
    for name in names:
        columns += [time, waves[name]]
    np.savetxt(path, np.column_stack(columns))


def held_level(code, offset=0.0):
    """Value held for a code by an ideal cell, moved by an offset in LSB."""
    return 0.8 * 1.0182 ** (code - 255.5 + offset)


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


def test_held_value_on_either_holder(tmp_path, capsys):
    print("checking the held value of a code kept on B and of one kept on A")
    path = tmp_path / "run.txt"
    held = [held_level(230, 0.1), held_level(180, -0.2)]
    write_run(path, [0.5, 0.2], [230, 180], held=held)
    codes.main([str(path), "--expect", "2", "--high", str(HIGH), "--held"])
    out = capsys.readouterr().out
    assert "code 230  held on B" in out
    assert "code 180  held on A" in out
    printed = figures(out)
    assert printed["held_mv_last"] == pytest.approx(held[1] * 1e3, abs=1e-3)
    assert printed["held_sum_mv"] == pytest.approx(sum(held) * 1e3, abs=1e-3)


def test_held_last_follows_the_order(tmp_path, capsys):
    print("checking that the last held value is the last conversion's, in both orders")
    path = tmp_path / "run.txt"
    for levels, results in (([0.5, 0.2], [230, 179]), ([0.2, 0.5], [179, 230])):
        held = [held_level(code) for code in results]
        write_run(path, levels, results, held=held)
        codes.main([str(path), "--expect", "2", "--high", str(HIGH), "--held"])
        printed = figures(capsys.readouterr().out)
        assert printed["held_mv_last"] == pytest.approx(held[-1] * 1e3, abs=1e-3)
        assert printed["held_sum_mv"] == pytest.approx(sum(held) * 1e3, abs=1e-3)


def test_held_sum_counts_the_range_only(tmp_path, capsys):
    print("checking that the held sum leaves out 0.9 V and 5 mV")
    path = tmp_path / "run.txt"
    held = [held_level(255), held_level(230), held_level(0)]
    write_run(path, [0.9, 0.5, 0.005], [255, 230, 0], held=held)
    codes.main([str(path), "--expect", "3", "--high", str(HIGH), "--held"])
    printed = figures(capsys.readouterr().out)
    assert printed["held_sum_mv"] == pytest.approx(held[1] * 1e3, abs=1e-3)
    assert printed["held_mv_last"] == pytest.approx(held[2] * 1e3, abs=1e-4)


def test_held_without_range_fails(tmp_path):
    print("checking that held values outside the range alone fail")
    path = tmp_path / "run.txt"
    write_run(path, [0.9, 0.005], [255, 0], held=[held_level(255), held_level(0)])
    with pytest.raises(SystemExit):
        codes.main([str(path), "--expect", "2", "--high", str(HIGH), "--held"])


def test_held_needs_the_holder_columns(tmp_path, capsys):
    print("checking that --held refuses a file without A and B, and the plain call still reads it")
    path = tmp_path / "run.txt"
    write_run(path, [0.5, 0.2], [230, 180])
    with pytest.raises(ValueError):
        codes.main([str(path), "--expect", "2", "--high", str(HIGH), "--held"])
    capsys.readouterr()
    codes.main([str(path), "--expect", "2", "--high", str(HIGH)])
    printed = figures(capsys.readouterr().out)
    assert "held_mv_last" not in printed
    assert printed["conversions"] == 2
    held = tmp_path / "held.txt"
    write_run(held, [0.5, 0.2], [230, 180], held=[held_level(230), held_level(180)])
    with pytest.raises(ValueError):
        codes.main([str(held), "--expect", "2", "--high", str(HIGH)])
