"""Simulation cost against a tight reference"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "measure"))
import speed  # noqa: E402
import test_codes  # noqa: E402

HIGH = 1.8
LEVELS = [0.2, 0.8, 0.45]
CODES = [179, 255, 224]


def write_log(path, seconds, points=1000, iterations=4000):
    path.write_text(f"No. of Data Rows : 10\nTransient iterations = {iterations}\n\n"
                    f"Transient analysis time = {seconds}\n\nTransient timepoints = {points}\n")


def write_decisions(path, offsets_mv, level=0.45, step=0.1e-9):
    """A latch edge every 100 ns with F above VS by the given offsets, F moving 1 mV a ns around it."""
    time = np.arange(0, 100e-9 * len(offsets_mv), step)
    latch = np.where((time % 100e-9) >= 50e-9, HIGH, 0.0)
    vs = np.full_like(time, level)
    f = np.full_like(time, level)
    for index, offset in enumerate(offsets_mv):
        edge = (index + 0.5) * 100e-9
        inside = (time > edge - 50e-9) & (time <= edge + 50e-9)
        f[inside] = level + offset * 1e-3 + (time[inside] - edge) * 1e6
    columns = []
    for wave in (f, vs, latch, latch):
        columns += [time, wave]
    np.savetxt(path, np.column_stack(columns))


def write_folder(folder, seconds, offsets_mv, codes=CODES):
    folder.mkdir()
    write_log(folder / "run.log", seconds)
    test_codes.write_run(folder / "codes.txt", LEVELS, codes)
    write_decisions(folder / "decide.txt", offsets_mv)
    return folder


def test_usage_reads_the_last_figures(tmp_path):
    print("reading rusage lines from a run log")
    log = tmp_path / "run.log"
    write_log(log, 183.7, points=18424, iterations=71532)
    assert speed.usage(log) == {"trantime": 183.7, "tranpoints": 18424, "traniter": 71532}


def test_decision_is_read_at_the_rising_latch_edge(tmp_path):
    print("checking the decision voltage and its LSB at 0.45 V")
    path = tmp_path / "decide.txt"
    write_decisions(path, [2.0, -1.0])
    time, waves = speed.read_wrdata(path, speed.DECISION_NAMES)
    results = speed.decisions(time, waves, HIGH)
    assert len(results) == 2
    assert results[0][0] == pytest.approx(2.0e-3, abs=1e-4)
    assert results[1][0] == pytest.approx(-1.0e-3, abs=1e-4)
    assert results[0][1] == pytest.approx(0.45 * math.log(1.0182))


@pytest.mark.parametrize("offsets", [[0.4, 0.0, 0.0], [0.0, 0.0, 0.4]])
def test_worst_decision_difference_in_either_place(tmp_path, offsets):
    print(f"comparing decisions that differ by {offsets} mV")
    run = write_folder(tmp_path / "run", 100.0, [1.0 + offset for offset in offsets])
    reference = write_folder(tmp_path / "ref", 250.0, [1.0, 1.0, 1.0])
    codes, figures = speed.compare(run, reference, HIGH)
    assert codes[0] == codes[1] == CODES
    assert figures["code_diffs"] == 0
    assert figures["decision_diff_max_lsb"] == pytest.approx(0.4e-3 / (0.45 * math.log(1.0182)), rel=1e-2)
    assert figures["speedup"] == pytest.approx(2.5)
    assert figures["run_trantime"] == 100.0 and figures["ref_trantime"] == 250.0


def test_code_difference_is_counted(tmp_path):
    print("counting one code that differs from the reference")
    run = write_folder(tmp_path / "run", 100.0, [1.0, 1.0], codes=[179, 254, 224])
    reference = write_folder(tmp_path / "ref", 100.0, [1.0, 1.0])
    _, figures = speed.compare(run, reference, HIGH)
    assert figures["code_diffs"] == 1


def test_unfinished_run_fails(tmp_path):
    print("checking that a log without the analysis time fails")
    run = write_folder(tmp_path / "run", 100.0, [1.0])
    reference = write_folder(tmp_path / "ref", 100.0, [1.0])
    (run / "run.log").write_text("Transient iterations = 5\nerror: timestep too small\n")
    with pytest.raises(ValueError, match="did not finish"):
        speed.compare(run, reference, HIGH)


def test_missing_or_garbled_output_fails(tmp_path):
    print("checking missing and garbled outputs")
    run = write_folder(tmp_path / "run", 100.0, [1.0])
    reference = write_folder(tmp_path / "ref", 100.0, [1.0])
    (run / "decide.txt").unlink()
    with pytest.raises(FileNotFoundError):
        speed.compare(run, reference, HIGH)
    (run / "decide.txt").write_text("0 1 2\nnot a number\n")
    with pytest.raises(ValueError):
        speed.compare(run, reference, HIGH)


def test_different_edge_counts_fail(tmp_path):
    print("checking that runs with different latch edges are not compared")
    run = write_folder(tmp_path / "run", 100.0, [1.0, 1.0])
    reference = write_folder(tmp_path / "ref", 100.0, [1.0, 1.0, 1.0])
    with pytest.raises(ValueError, match="latch edges"):
        speed.compare(run, reference, HIGH)
