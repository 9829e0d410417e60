"""Per-trial errors of the recurrent cell"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "measure"))
import trials  # noqa: E402
from printed import figures  # noqa: E402

HIGH = 1.8
ALPHA = 1.0182
PERIOD = 100e-9


def fake_run(path, levels, errors=(), drifts=()):
    """Conversions of an ideal cell, one per level, every twelve cycles.

    errors and drifts hold one dict per conversion, from trial to LSB. An error scales
    the trial's candidate, a drift moves the holder steadily across a discarded trial.
    """
    step = 0.5e-9
    time = np.arange(0, (12 * len(levels) + 1) * PERIOD, step)
    clk = np.where((time % PERIOD) < PERIOD / 2, HIGH, 0.0)
    samp = np.zeros_like(time)
    a = np.zeros_like(time)
    b = np.zeros_like(time)
    fin = np.zeros_like(time)
    dp = np.zeros_like(time)
    vin = np.zeros_like(time)
    values = {"a": a, "b": b}
    for index, level in enumerate(levels):
        base = index * 12 * PERIOD
        window = (time >= base) & (time < base + 12 * PERIOD)
        trial_errors = errors[index] if index < len(errors) else {}
        trial_drifts = drifts[index] if index < len(drifts) else {}

        # load and sample
        samp[window & (time < base + 2.5 * PERIOD)] = HIGH
        vin[window] = level
        a[window] = 0.8 / ALPHA ** 0.5
        b[window] = 0.8
        fin[window] = level

        # run the trials
        holder = "a"
        for trial, weight in enumerate(trials.WEIGHTS, 1):
            start = base + (trial + 2) * PERIOD
            target = "b" if holder == "a" else "a"
            held = values[holder][time < start][-1]
            candidate = held * ALPHA ** -(weight - trial_errors.get(trial, 0.0))
            inside = window & (time >= start)
            values[target][inside] = np.where(time[inside] < start + PERIOD / 2, held, candidate)
            fin[inside & (time < start + PERIOD / 2)] = held
            fin[inside & (time >= start + PERIOD / 2)] = candidate
            if candidate > level:
                dp[(time >= start + PERIOD + 3e-9) & (time < start + 1.5 * PERIOD)] = HIGH
                holder = target
            else:
                ramp = np.clip((time[inside] - start) / (0.9 * PERIOD), 0, 1)
                values[holder][inside] *= ALPHA ** (trial_drifts.get(trial, 0.0) * ramp)
    columns = []
    for wave in (a, b, fin, clk, samp, dp, vin):
        columns += [time, wave]
    np.savetxt(path, np.column_stack(columns))
    return path


def found(path):
    time, waves = trials.read_wrdata(path, trials.NAMES)
    return trials.trial_errors(time, waves, HIGH)


def worst(path):
    return max(abs(result.error) for result in found(path))


def test_ideal_cell_has_no_error(tmp_path):
    print("checking an ideal conversion at 200 mV")
    results = found(fake_run(tmp_path / "run.txt", [0.2]))
    assert len(results) == 8
    assert max(abs(result.error) for result in results) < 1e-6
    assert max(abs(result.share) for result in results) < 1e-6
    assert [result.trial for result in results if result.drift is None] == [2, 5, 6]


def test_known_error_is_measured_with_its_sign(tmp_path):
    print("checking a +1 LSB and a -0.5 LSB trial error")
    path = tmp_path / "run.txt"
    for extra in (1.0, -0.5):
        fake_run(path, [0.2], [{3: extra}])
        by_trial = {result.trial: result for result in found(path)}
        assert by_trial[3].error == pytest.approx(extra, abs=1e-3)
        assert by_trial[3].share == pytest.approx(extra, abs=1e-3)
        assert by_trial[4].error == pytest.approx(0.0, abs=1e-3)


def test_worst_trial_in_both_orders(tmp_path):
    print("checking the worst trial whichever trial carries it")
    path = tmp_path / "run.txt"
    fake_run(path, [0.3], [{2: 0.4, 6: -0.1}])
    assert worst(path) == pytest.approx(0.4, abs=1e-3)
    fake_run(path, [0.3], [{2: 0.1, 6: -0.4}])
    assert worst(path) == pytest.approx(0.4, abs=1e-3)


def test_drift_of_a_discarded_trial(tmp_path):
    print("checking a holder drift of +0.3 and -0.3 LSB across discarded trial 3")
    path = tmp_path / "run.txt"
    for drift in (0.3, -0.3):
        fake_run(path, [0.2], drifts=[{3: drift}])
        by_trial = {result.trial: result for result in found(path)}
        assert by_trial[3].drift == pytest.approx(drift, abs=1e-3)
        assert by_trial[3].error == pytest.approx(0.0, abs=1e-3)
        assert by_trial[4].drift == pytest.approx(0.0, abs=1e-3)

        # the next trials still count the drift against their reference
        assert by_trial[4].share == pytest.approx(0.0, abs=1e-3)
        assert by_trial[4].error == pytest.approx(drift, abs=1e-3)
        assert by_trial[5].error == pytest.approx(drift, abs=1e-3)
        assert by_trial[5].drift is None
        assert by_trial[6].error == pytest.approx(0.0, abs=1e-3)


def test_figures_split_share_and_drift(tmp_path, capsys):
    print("checking the three figures of a run with a share error and a drift")
    path = fake_run(tmp_path / "run.txt", [0.2], [{4: 0.05}], [{3: 0.12}])
    trials.main([str(path), "--expect", "1", "--high", str(HIGH)])
    printed = figures(capsys.readouterr().out)
    assert printed["trials"] == 8
    assert printed["drift_lsb"] == pytest.approx(0.12, abs=1e-3)
    assert printed["share_err_lsb"] == pytest.approx(0.05, abs=1e-3)
    assert printed["trial_err_lsb"] == pytest.approx(0.17, abs=1e-3)


def test_worst_conversion_in_both_orders(tmp_path, capsys):
    print("checking the worst share, drift and trial error whichever conversion carries it")
    path = tmp_path / "run.txt"
    for order in (0, 1):
        levels = [0.2, 0.08][::1 - 2 * order]
        errors = [{1: 0.15}, {1: -0.05}][::1 - 2 * order]
        drifts = [{3: -0.02}, {1: 0.07}][::1 - 2 * order]
        fake_run(path, levels, errors, drifts)
        trials.main([str(path), "--expect", "2", "--high", str(HIGH)])
        printed = figures(capsys.readouterr().out)
        assert printed["share_err_lsb"] == pytest.approx(0.15, abs=1e-3)
        assert printed["drift_lsb"] == pytest.approx(0.07, abs=1e-3)
        assert printed["trial_err_lsb"] == pytest.approx(0.15, abs=1e-3)


def test_levels_outside_the_range_are_not_counted(tmp_path, capsys):
    print("checking that 0.9 V and 5 mV leave the figures and the count alone")
    levels = [0.008, 0.08, 0.8, 0.9, 0.005]
    path = tmp_path / "run.txt"
    for outside in (0.5, -0.5):
        errors = [{7: 0.02}, {1: 0.04}, {2: -0.03}, {1: outside}, {1: outside}]
        drifts = [{8: 0.01}, {}, {4: 0.06}, {5: outside}, {}]
        fake_run(path, levels, errors, drifts)
        trials.main([str(path), "--expect", "3", "--high", str(HIGH)])
        printed = figures(capsys.readouterr().out)
        assert printed["trials"] == 24
        assert printed["trial_err_lsb"] == pytest.approx(0.06, abs=1e-3)
        assert printed["share_err_lsb"] == pytest.approx(0.04, abs=1e-3)
        assert printed["drift_lsb"] == pytest.approx(0.06, abs=1e-3)
    with pytest.raises(SystemExit):
        trials.main([str(path), "--expect", "4", "--high", str(HIGH)])


def test_run_without_a_level_in_range_fails(tmp_path):
    print("checking that a run at 0.9 V and 5 mV only fails")
    path = fake_run(tmp_path / "run.txt", [0.9, 0.005])
    with pytest.raises(SystemExit):
        trials.main([str(path), "--expect", "0", "--high", str(HIGH)])


def test_run_without_a_discarded_trial_fails(tmp_path):
    print("checking that a run with every trial kept has no drift figure and fails")
    path = fake_run(tmp_path / "run.txt", [0.008], [{8: 0.5}])
    with pytest.raises(SystemExit):
        trials.main([str(path), "--expect", "1", "--high", str(HIGH)])


def test_follower_on_the_holder_fails(tmp_path):
    print("checking that a follower left on the holder is refused")
    path = fake_run(tmp_path / "run.txt", [0.2])
    time, waves = trials.read_wrdata(path, trials.NAMES)
    waves["fin"] = np.full_like(time, 0.8 / ALPHA ** 0.5)
    with pytest.raises(ValueError):
        trials.trial_errors(time, waves, HIGH)


def test_follower_on_the_target_with_a_dropped_holder(tmp_path):
    print("checking a trial 8 whose holder dropped onto its candidate, with the follower input on the target")
    path = fake_run(tmp_path / "run.txt", [0.008])
    time, waves = trials.read_wrdata(path, trials.NAMES)
    results = trials.trial_errors(time, waves, HIGH)
    end = np.searchsorted(time, 11 * PERIOD - 1e-9)
    candidate = waves["fin"][end]
    target = "a" if abs(waves["a"][end] - candidate) < abs(waves["b"][end] - candidate) else "b"
    holder = "b" if target == "a" else "a"
    step = waves[holder][np.searchsorted(time, 10 * PERIOD)] * (1 - ALPHA ** -1)
    late = (time >= 10.5 * PERIOD) & (time < 11 * PERIOD)
    waves[holder][late] = candidate + 2e-6
    waves["fin"][late] = candidate + 1.5e-6
    assert len(trials.trial_errors(time, waves, HIGH)) == len(results)
    waves["fin"][late] = candidate + 0.5 * step
    with pytest.raises(ValueError):
        trials.trial_errors(time, waves, HIGH)


def test_missing_and_garbled_files_fail(tmp_path):
    print("checking a missing, a garbled, a short and an old-layout file")
    with pytest.raises(FileNotFoundError):
        trials.main([str(tmp_path / "absent.txt")])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time value\nnot numbers\n")
    with pytest.raises(ValueError):
        trials.main([str(garbled)])
    short = tmp_path / "short.txt"
    np.savetxt(short, np.zeros((4, 6)))
    with pytest.raises(ValueError):
        trials.read_wrdata(short, trials.NAMES)
    old = tmp_path / "old.txt"
    np.savetxt(old, np.loadtxt(fake_run(tmp_path / "run.txt", [0.2]))[:, :12])
    with pytest.raises(ValueError):
        trials.main([str(old), "--high", str(HIGH)])


def test_unfinished_conversion_fails(tmp_path):
    print("checking that a run cut before the last trial fails")
    path = fake_run(tmp_path / "run.txt", [0.2])
    data = np.loadtxt(path)
    np.savetxt(path, data[data[:, 0] < 9 * PERIOD])
    with pytest.raises(SystemExit):
        trials.main([str(path), "--expect", "1", "--high", str(HIGH)])
