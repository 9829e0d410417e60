"""Per-trial errors of the recurrent cell"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "measure"))
import trials  # noqa: E402

HIGH = 1.8
ALPHA = 1.0182
PERIOD = 100e-9


def fake_run(path, level, errors=None):
    """One conversion of an ideal cell at a level, with extra trial errors in LSB."""
    errors = errors or {}
    step = 0.5e-9
    time = np.arange(0, 13 * PERIOD, step)
    clk = np.where((time % PERIOD) < PERIOD / 2, HIGH, 0.0)
    samp = np.where(time < 2.5 * PERIOD, HIGH, 0.0)
    a = np.full_like(time, 0.8 / ALPHA ** 0.5)
    b = np.full_like(time, 0.8)
    fin = np.full_like(time, level)
    dp = np.zeros_like(time)
    values = {"a": a, "b": b}
    holder = "a"
    for trial, weight in enumerate(trials.WEIGHTS, 1):
        start = (trial + 2) * PERIOD
        target = "b" if holder == "a" else "a"
        held = values[holder][time < start][-1]
        candidate = held * ALPHA ** -(weight - errors.get(trial, 0.0))
        inside = time >= start
        values[target][inside] = np.where(time[inside] < start + PERIOD / 2, held, candidate)
        fin[inside & (time < start + PERIOD / 2)] = held
        fin[inside & (time >= start + PERIOD / 2)] = candidate
        if candidate > level:
            dp[(time >= start + PERIOD + 3e-9) & (time < start + 1.5 * PERIOD)] = HIGH
            holder = target
    columns = []
    for wave in (a, b, fin, clk, samp, dp):
        columns += [time, wave]
    np.savetxt(path, np.column_stack(columns))


def worst(path):
    time, waves = trials.read_wrdata(path, trials.NAMES)
    return max(abs(error) for *_, error in trials.trial_errors(time, waves, HIGH))


def test_ideal_cell_has_no_error(tmp_path):
    print("checking an ideal conversion at 200 mV")
    path = tmp_path / "run.txt"
    fake_run(path, 0.2)
    assert worst(path) < 1e-6


def test_known_error_is_measured_with_its_sign(tmp_path):
    print("checking a +1 LSB and a -0.5 LSB trial error")
    path = tmp_path / "run.txt"
    fake_run(path, 0.2, {3: 1.0})
    time, waves = trials.read_wrdata(path, trials.NAMES)
    found = {trial: error for _, trial, _, error in trials.trial_errors(time, waves, HIGH)}
    assert found[3] == pytest.approx(1.0, abs=1e-3)
    fake_run(path, 0.2, {3: -0.5})
    time, waves = trials.read_wrdata(path, trials.NAMES)
    found = {trial: error for _, trial, _, error in trials.trial_errors(time, waves, HIGH)}
    assert found[3] == pytest.approx(-0.5, abs=1e-3)


def test_worst_trial_in_both_orders(tmp_path):
    print("checking the worst trial whichever trial carries it")
    path = tmp_path / "run.txt"
    fake_run(path, 0.3, {2: 0.4, 6: -0.1})
    assert worst(path) == pytest.approx(0.4, abs=1e-3)
    fake_run(path, 0.3, {2: 0.1, 6: -0.4})
    assert worst(path) == pytest.approx(0.4, abs=1e-3)


def test_follower_on_the_holder_fails(tmp_path):
    print("checking that a follower left on the holder is refused")
    path = tmp_path / "run.txt"
    fake_run(path, 0.2)
    time, waves = trials.read_wrdata(path, trials.NAMES)
    waves["fin"] = np.full_like(time, 0.8 / ALPHA ** 0.5)
    with pytest.raises(ValueError):
        trials.trial_errors(time, waves, HIGH)


def test_missing_and_garbled_files_fail(tmp_path):
    print("checking a missing, a garbled and a short file")
    with pytest.raises(FileNotFoundError):
        trials.read_wrdata(tmp_path / "absent.txt", trials.NAMES)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time value\nnot numbers\n")
    with pytest.raises(ValueError):
        trials.read_wrdata(garbled, trials.NAMES)
    short = tmp_path / "short.txt"
    np.savetxt(short, np.zeros((4, 6)))
    with pytest.raises(ValueError):
        trials.read_wrdata(short, trials.NAMES)


def test_unfinished_conversion_fails(tmp_path):
    print("checking that a run cut before the last trial fails")
    path = tmp_path / "run.txt"
    fake_run(path, 0.2)
    data = np.loadtxt(path)
    np.savetxt(path, data[data[:, 0] < 9 * PERIOD])
    with pytest.raises(SystemExit):
        trials.main([str(path), "--expect", "1", "--high", str(HIGH)])
