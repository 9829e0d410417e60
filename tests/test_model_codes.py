"""Code error, step error and agreement of the model"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "measure"))
sys.path.insert(0, str(Path(__file__).parents[1] / "benches" / "model"))
import codes  # noqa: E402
import decks  # noqa: E402
import model_codes  # noqa: E402

HIGH = 1.8


def write_sweep(path, pairs):
    path.write_text("".join(f"conversion {level:.12e} {code}\n" for level, code in pairs)
                    + "model_missing = 0\n")


def ideal_pairs(levels):
    return [(level, codes.ideal_code(level)) for level in levels]


def write_conv16(path, probes, levels, results, period=1.2e-6, step=1e-9):
    """A fake conv16 run with the model bench's probes, sampling at 250 ns of each period."""
    names = probes.read_text().split()
    time = np.arange(0, period * len(levels) + 50e-9, step)
    waves = {name: np.zeros_like(time) for name in names}
    for index, (level, code) in enumerate(zip(levels, results)):
        start = index * period
        inside = (time >= start) & (time < start + period)
        waves["vin_src"][inside] = level
        waves["e_samp"][inside & (time < start + 250e-9)] = HIGH
        waves["done"][(time >= start + 1150e-9) & (time < start + 1250e-9)] = HIGH
        for bit in range(8):
            waves[f"code{bit}"][time >= start + 1150e-9] = HIGH * ((code >> bit) & 1)
    np.savetxt(path, np.column_stack([column for name in names for column in (time, waves[name])]))


@pytest.fixture
def probes(tmp_path):
    path = tmp_path / "probes.txt"
    path.write_text(" ".join(decks.PROBES) + "\n")
    return path


def test_sweep_levels_are_even_on_the_law():
    print("checking the sweep's ends and its 1/32 LSB spacing")
    levels = model_codes.sweep_levels()
    assert levels[0] == pytest.approx(0.008)
    assert levels[-1] == pytest.approx(0.8)
    steps = np.diff(np.log(levels)) / math.log(codes.ALPHA)
    assert steps.max() <= 1 / 32
    assert steps.min() > 1 / 33


def test_ideal_converter_figures(tmp_path, capsys):
    print("checking an ideal converter: clamp error of 1 LSB at 0.8 V, no step error")
    path = tmp_path / "sweep.log"
    write_sweep(path, ideal_pairs(model_codes.sweep_levels()))
    model_codes.main(["sweep", str(path)])
    out = capsys.readouterr().out
    assert "err_abs_max_lsb = 1.0000" in out
    step = float(out.split("step_err_max_lsb = ")[1].split()[0])
    assert step <= 1 / 32 + 1e-9


def test_shifted_code_is_seen(tmp_path, capsys):
    print("checking that codes two high read as 2.5 LSB of error")
    levels = model_codes.sweep_levels()[:-40]
    path = tmp_path / "sweep.log"
    write_sweep(path, [(level, min(255, code + 2)) for level, code in ideal_pairs(levels)])
    model_codes.main(["sweep", str(path)])
    error = float(capsys.readouterr().out.split("err_abs_max_lsb = ")[1].split()[0])
    assert error == pytest.approx(2.5, abs=1 / 32 + 1e-6)


@pytest.mark.parametrize("wide, narrow", [(100, 101), (101, 100)])
def test_step_error_picks_the_worst_either_order(tmp_path, capsys, wide, narrow):
    print(f"checking a code {wide} half an LSB wide and its neighbour {narrow} shrunk")
    levels = model_codes.sweep_levels()
    pairs = ideal_pairs(levels)
    moved = [index for index, (_, code) in enumerate(pairs) if code == narrow]
    take = moved[:16] if narrow > wide else moved[-16:]
    pairs = [(level, wide if index in take else code) for index, (level, code) in enumerate(pairs)]
    widths = model_codes.step_errors(pairs)
    assert widths[wide] == pytest.approx(0.5, abs=1 / 32 + 1e-6)
    assert widths[narrow] == pytest.approx(-0.5, abs=1 / 32 + 1e-6)
    path = tmp_path / "sweep.log"
    write_sweep(path, pairs)
    model_codes.main(["sweep", str(path)])
    step = float(capsys.readouterr().out.split("step_err_max_lsb = ")[1].split()[0])
    assert step == pytest.approx(0.5, abs=1 / 32 + 1e-6)


def test_uneven_sweep_fails():
    print("checking that a sweep off the log spacing is refused")
    levels = np.linspace(0.008, 0.8, 2000)
    with pytest.raises(ValueError):
        model_codes.step_errors(ideal_pairs(levels))


def test_bad_model_output_fails(tmp_path):
    print("checking missing, empty and garbled model output")
    with pytest.raises(FileNotFoundError):
        model_codes.read_conversions(tmp_path / "none.log")
    empty = tmp_path / "empty.log"
    empty.write_text("model_missing = 0\n")
    with pytest.raises(ValueError):
        model_codes.read_conversions(empty)
    unconverted = tmp_path / "unconverted.log"
    unconverted.write_text("conversion 1.0e-02 -1\n")
    with pytest.raises(ValueError):
        model_codes.read_conversions(unconverted)
    garbled = tmp_path / "garbled.log"
    garbled.write_text("conversion 1.0e-02\n")
    with pytest.raises(ValueError):
        model_codes.read_conversions(garbled)


def test_agreement_counts_the_largest_difference(tmp_path, probes, capsys):
    print("checking model codes against fake transistor codes, differences -1 and +2")
    levels = [0.2 * 4 ** (index / 15) for index in range(16)]
    transistor = [codes.ideal_code(level) for level in levels]
    run = tmp_path / "conv16.txt"
    write_conv16(run, probes, levels, transistor)
    model = [code + (2 if index == 3 else -1 if index == 9 else 0) for index, code in enumerate(transistor)]
    log = tmp_path / "model16.log"
    write_sweep(log, list(zip(levels, model)))
    model_codes.main(["agree", str(log), str(run), "--probes", str(probes), "--high", str(HIGH)])
    assert "code_diff_max_lsb = 2" in capsys.readouterr().out


def test_agreement_needs_every_conversion(tmp_path, probes):
    print("checking that a short transistor run or a short model run fails")
    levels = [0.2 * 4 ** (index / 15) for index in range(16)]
    run = tmp_path / "conv16.txt"
    write_conv16(run, probes, levels[:12], [codes.ideal_code(level) for level in levels[:12]])
    log = tmp_path / "model16.log"
    write_sweep(log, ideal_pairs(levels))
    with pytest.raises(SystemExit):
        model_codes.main(["agree", str(log), str(run), "--probes", str(probes), "--high", str(HIGH)])
    write_conv16(run, probes, levels, [codes.ideal_code(level) for level in levels])
    write_sweep(log, ideal_pairs(levels[:15]))
    with pytest.raises(SystemExit):
        model_codes.main(["agree", str(log), str(run), "--probes", str(probes), "--high", str(HIGH)])
