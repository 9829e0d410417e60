"""Model parameters from the block and converter runs of a corner"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "measure"))
import model_params  # noqa: E402

HIGH = 1.8
NAMES = ["clk", "e_bf3", "e_tb3", "xadc.xcell.a", "xadc.xcell.b", "xadc.f", "xadc.fin", "xadc.vs"]


def write_log(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return path


def test_follower_table_sorts_and_subtracts(tmp_path):
    print("checking the follower table from unordered points")
    log = write_log(tmp_path / "follower.log", ["follow_point 0.8 0.7985", "noise", "follow_point 0.008 0.0085"])
    levels, errors = model_params.follower_table(log)
    assert levels == pytest.approx([0.008, 0.8])
    assert errors == pytest.approx([0.5e-3, -1.5e-3])
    assert model_params.follower(levels, errors, 0.404) == pytest.approx(0.404 - 0.5e-3)


def test_follower_log_faults_fail(tmp_path):
    print("checking missing, garbled and incomplete follower logs")
    with pytest.raises(FileNotFoundError):
        model_params.follower_table(tmp_path / "none.log")
    with pytest.raises(ValueError):
        model_params.follower_table(write_log(tmp_path / "garbled.log", ["follow_point 0.8"]))
    with pytest.raises(ValueError):
        model_params.follower_table(write_log(tmp_path / "missing.log",
                                              ["follow_point 0.8 0.79", "follower_missing = 1"]))
    with pytest.raises(ValueError):
        model_params.follower_table(write_log(tmp_path / "empty.log", ["nothing"]))


def test_pedestal_offset_and_gain(tmp_path):
    print("checking a pedestal of +6 uV at 8 mV and -234 uV at 0.8 V")
    log = write_log(tmp_path / "sampler.log", ["pedestal_point 0.008 0.008006", "pedestal_point 0.8 0.799766"])
    offset, gain = model_params.pedestal(log)
    assert offset + (1 + gain) * 0.008 == pytest.approx(0.008006, abs=1e-12)
    assert offset + (1 + gain) * 0.8 == pytest.approx(0.799766, abs=1e-12)
    assert gain == pytest.approx(-240e-6 / 0.792, rel=1e-9)


def test_comparator_offset_read_and_faults(tmp_path):
    print("checking the comparator's offset figure and a log without it")
    log = write_log(tmp_path / "comparator.log", ["offset_uv = 1.5", "offset_uv = -2.8095"])
    assert model_params.read_figure(log, "offset_uv") == pytest.approx(-2.8095)
    with pytest.raises(ValueError):
        model_params.read_figure(write_log(tmp_path / "none.log", ["resolve_ns = 3"]), "offset_uv")
    with pytest.raises(ValueError):
        model_params.read_figure(write_log(tmp_path / "nan.log", ["offset_uv = nan"]), "offset_uv")


def test_trial_fit_recovers_gain_and_offset():
    print("checking a trial with -300 ppm of gain and +120 uV of offset")
    levels, errors = np.array([0.008, 0.8]), np.array([0.0, 0.0])
    holders = np.array([0.8, 0.25, 0.08, 0.025, 0.009])
    ideal = holders * model_params.nominal_share(4)
    candidates = ideal * (1 - 300e-6) + 120e-6
    gain, offset, residual = model_params.fit_trial(holders, candidates, 4, levels, errors)
    assert gain == pytest.approx(-300e-6, abs=1e-9)
    assert offset == pytest.approx(120e-6, abs=1e-10)
    assert residual < 1e-6


def test_trial_fit_on_one_level_is_offset_only():
    print("checking that a trial with one holder level gets an offset alone")
    levels, errors = np.array([0.008, 0.8]), np.array([0.0, 0.0])
    holders = np.array([0.8, 0.8, 0.8])
    candidates = holders * model_params.nominal_share(7) + np.array([1e-4, 2e-4, 3e-4])
    gain, offset, _ = model_params.fit_trial(holders, candidates, 7, levels, errors)
    assert gain == 0.0
    assert offset == pytest.approx(2e-4)


@pytest.mark.parametrize("target", ["a", "b"])
def test_trial_reads_holder_and_candidate(target):
    print(f"checking one trial of Cr_3 with {target.upper()} as the target")
    time = np.arange(0, 300e-9, 0.5e-9)
    waves = {name: np.zeros_like(time) for name in NAMES}
    waves["clk"] = HIGH * ((time % 100e-9) < 50e-9)
    waves["e_bf3"] = HIGH * ((time > 108e-9) & (time < 157e-9))
    waves["e_tb3"][:] = HIGH if target == "b" else 0.0
    holder, copied, candidate = 0.40, 0.399, 0.36
    other = "b" if target == "a" else "a"
    waves[f"xadc.xcell.{other}"][:] = holder
    waves[f"xadc.xcell.{target}"] = np.where(time < 157e-9, copied, candidate)
    waves["xadc.f"][:] = candidate + 1e-3
    waves["xadc.fin"][:] = candidate
    waves["xadc.vs"][:] = 0.3
    found = model_params.trials(time, waves, HIGH, bits=[3])
    assert len(found) == 1
    trial = found[0]
    assert trial["holder"] == pytest.approx(holder)
    assert trial["copy"] == pytest.approx(copied)
    assert trial["candidate"] == pytest.approx(candidate)
    assert trial["follower"] - trial["follower_input"] == pytest.approx(1e-3)


def test_converter_output_faults_fail(tmp_path):
    print("checking a missing and a short converter output")
    with pytest.raises(FileNotFoundError):
        model_params.read_wrdata(tmp_path / "none.txt", NAMES)
    short = tmp_path / "short.txt"
    np.savetxt(short, np.zeros((10, 4)))
    with pytest.raises(ValueError):
        model_params.read_wrdata(short, NAMES)


def test_input_offset_signs():
    print("checking the signs of pedestal, comparator and follower in the input offset")
    levels, errors = np.array([0.008, 0.8]), np.array([100e-6, 0.0])
    shift = model_params.input_offset(levels, errors, 20e-6, 0.0, 30e-6)
    assert shift == pytest.approx(20e-6 + 30e-6 - 100e-6)
    assert model_params.input_offset(levels, -errors, 0.0, 0.0, 0.0) == pytest.approx(100e-6)


def test_offset_command_prints_lsb(tmp_path, capsys):
    print("checking the offset figure from three block logs: 144 uV is one LSB at 8 mV")
    follower = write_log(tmp_path / "follower.log", ["follow_point 0.008 0.008", "follow_point 0.8 0.8"])
    sampler = write_log(tmp_path / "sampler.log", ["pedestal_point 0.008 0.008", "pedestal_point 0.8 0.8"])
    one_lsb = 0.008 * np.log(1.0182) * 1e6
    comparator = write_log(tmp_path / "comparator.log", [f"offset_uv = {-2 * one_lsb}"])
    model_params.main(["offset", "--follower", str(follower), "--sampler", str(sampler),
                       "--comparator", str(comparator)])
    out = capsys.readouterr().out
    assert "signed_lsb_at_8mv = -2.0000" in out
    assert "\nlsb_at_8mv = 2.0000" in out
