"""Wake-up time and first codes"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "measure"))
import wake  # noqa: E402
from printed import figures  # noqa: E402

HIGH = 1.8
NAMES = ["vin", "pd", "smp", "done"] + [f"code{bit}" for bit in range(7, -1, -1)]
STEP = 1e-9


def write_run(path, wakeups, conversions=2):
    """A fake run: each wake-up is (level, park start, release, delay to first DONE, codes).

    Conversions follow each other every 1.2 us; each samples 900 ns before its DONE.
    """
    end = max(release + delay + 1.2e-6 * conversions for _, _, release, delay, _ in wakeups)
    time = np.arange(0, end + 100e-9, STEP)
    waves = {name: np.zeros_like(time) for name in NAMES}
    for level, park, release, delay, codes in wakeups:
        waves["pd"][(time >= park) & (time < release)] = HIGH
        waves["vin"][time >= park] = level
        for index in range(conversions):
            done = release + delay + index * 1.2e-6
            waves["smp"][(time >= done - 1000e-9) & (time < done - 900e-9)] = HIGH
            waves["done"][(time >= done) & (time < done + 100e-9)] = HIGH
            code = codes[min(index, len(codes) - 1)]
            for bit in range(8):
                bit_wave = waves[f"code{bit}"]
                bit_wave[time >= done] = HIGH * ((code >> bit) & 1)
    columns = []
    for name in NAMES:
        columns += [time, waves[name]]
    np.savetxt(path, np.column_stack(columns))
    return path


def test_worst_time_either_order(tmp_path, capsys):
    print("checking the worse of two wake-up times in both orders")
    for first_delay, second_delay in ((1.75e-6, 1.81e-6), (1.81e-6, 1.75e-6)):
        path = write_run(tmp_path / "wake.txt", [(8e-3, 0, 237e-9, first_delay, [1]),
                                                  (0.5, 4.0e-6, 4.5e-6, second_delay, [230])])
        wake.main([str(path)])
        printed = figures(capsys.readouterr().out)
        assert printed["first_valid_us"] == pytest.approx(1.81, abs=0.003)
        assert printed["first_code_1"] == 1
        assert printed["later_code_2"] == 230


def test_wrong_first_code_fails(tmp_path, capsys):
    print("checking that a wrong first code gives a failing time")
    for codes_low, codes_high in (([0, 1], [230]), ([1], [229, 230])):
        path = write_run(tmp_path / "wake.txt", [(8e-3, 0, 237e-9, 1.75e-6, codes_low),
                                                  (0.5, 4.0e-6, 4.5e-6, 1.75e-6, codes_high)])
        wake.main([str(path)])
        assert figures(capsys.readouterr().out)["first_valid_us"] == wake.FAILED_US


def test_first_code_against_later(tmp_path, capsys):
    print("checking the first code against every later conversion before the park")
    path = write_run(tmp_path / "wake.txt", [(8e-3, 0, 237e-9, 1.75e-6, [1, 1, 1]),
                                              (0.5, 5.0e-6, 5.5e-6, 1.75e-6, [230])], conversions=3)
    wake.main([str(path)])
    assert figures(capsys.readouterr().out)["first_valid_us"] == pytest.approx(1.75, abs=0.003)
    for codes in ([0, 3, 0], [0, 0, 3]):
        path = write_run(tmp_path / "wake.txt", [(8e-3, 0, 237e-9, 1.75e-6, codes),
                                                  (0.5, 5.0e-6, 5.5e-6, 1.75e-6, [230])], conversions=3)
        wake.main([str(path)])
        assert figures(capsys.readouterr().out)["first_valid_us"] == wake.FAILED_US
    path = write_run(tmp_path / "wake.txt", [(8e-3, 0, 237e-9, 1.75e-6, [15, 29, 29]),
                                              (0.5, 5.0e-6, 5.5e-6, 1.75e-6, [230])], conversions=3)
    wake.main([str(path)])
    printed = figures(capsys.readouterr().out)
    assert printed["first_valid_us"] == pytest.approx(2.95, abs=0.003)
    assert printed["first_code_1"] == 15
    assert printed["later_code_1"] == 29


def test_first_valid_conversion_in_both_orders(tmp_path, capsys):
    print("checking the worst first valid conversion whichever wake-up carries it")
    cases = [([15, 29, 29], [230], (2, 1), 2.95),
             ([1], [229, 230, 230], (1, 2), 2.95),
             ([1], [230], (1, 1), 1.75)]
    for codes_low, codes_high, firsts, worst in cases:
        path = write_run(tmp_path / "wake.txt", [(8e-3, 0, 237e-9, 1.75e-6, codes_low),
                                                  (0.5, 5.0e-6, 5.5e-6, 1.75e-6, codes_high)], conversions=3)
        wake.main([str(path)])
        out = capsys.readouterr().out
        for index, first in enumerate(firsts, 1):
            assert f"wake-up {index}: conversion {first} is the first valid one" in out
        assert float(out.split("first_valid_us = ")[1]) == pytest.approx(worst, abs=0.003)


def test_code_settling_late(tmp_path, capsys):
    print("checking a code that settles in the third of four conversions")
    path = write_run(tmp_path / "wake.txt", [(8e-3, 0, 237e-9, 1.75e-6, [5, 7, 1, 1]),
                                              (0.5, 6.0e-6, 6.5e-6, 1.75e-6, [230])], conversions=4)
    wake.main([str(path)])
    out = capsys.readouterr().out
    assert "wake-up 1: conversion 3 is the first valid one" in out
    assert float(out.split("first_valid_us = ")[1]) == pytest.approx(4.15, abs=0.003)


def test_code_flipping_back_fails(tmp_path, capsys):
    print("checking that a code leaving the later code again fails")
    for codes in ([1, 4, 1, 1], [5, 1, 4, 1], [5, 1, 1, 4]):
        path = write_run(tmp_path / "wake.txt", [(8e-3, 0, 237e-9, 1.75e-6, codes),
                                                  (0.5, 6.0e-6, 6.5e-6, 1.75e-6, [230])], conversions=4)
        wake.main([str(path)])
        assert figures(capsys.readouterr().out)["first_valid_us"] == wake.FAILED_US


def test_time_counts_from_release(tmp_path, capsys):
    print("checking that the time runs from PD falling, not rising")
    path = write_run(tmp_path / "wake.txt", [(8e-3, 100e-9, 600e-9, 1.5e-6, [1]),
                                              (0.5, 4.0e-6, 4.5e-6, 1.2e-6, [230])])
    wake.main([str(path)])
    assert figures(capsys.readouterr().out)["first_valid_us"] == pytest.approx(1.5, abs=0.003)


def test_one_conversion_after_release_fails(tmp_path):
    print("checking that a wake-up without a later conversion fails")
    path = write_run(tmp_path / "wake.txt", [(8e-3, 0, 237e-9, 1.75e-6, [1])], conversions=1)
    with pytest.raises(SystemExit):
        wake.main([str(path), "--expect", "1"])


def test_missing_release_fails(tmp_path):
    print("checking that a run with one release fails when two are expected")
    path = write_run(tmp_path / "wake.txt", [(8e-3, 0, 237e-9, 1.75e-6, [1])])
    with pytest.raises(SystemExit):
        wake.main([str(path)])


def test_missing_and_garbled_input_fail(tmp_path):
    print("checking missing and garbled output files")
    with pytest.raises(FileNotFoundError):
        wake.main([str(tmp_path / "none.txt")])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1 2\n3 4\n")
    with pytest.raises(ValueError):
        wake.main([str(garbled)])
