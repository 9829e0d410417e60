"""Model parameters from the block and converter runs of a corner"""

import argparse
import math
import re
from pathlib import Path

import numpy as np

from codes import edges, read_wrdata

UREF = 0.8
ALPHA = 1.0182
CS = 53.75
HALF_UNIT = 0.5
RATIO = [1.0, 2.0, 4.0, 25.0 / 3.0, 18.0, 42.0, 117.0, 488.0]
BITS = 8
FOLLOWER_POINTS_MAX = 16

# Trials whose holders span less than this factor get an offset only
GAIN_FIT_SPAN = 2.0

# Read points relative to the edges of the trial, in seconds
HOLDER_BEFORE_SHARE = 10e-9
DECISION_BEFORE_EDGE = 2e-9


def nominal_share(bit):
    """Share factor of the model's capacitors for trial bit."""
    return CS / (CS + RATIO[bit])


def lsb_volts(level):
    """One LSB of the log law at a level, in volts."""
    return level * math.log(ALPHA)


def read_points(path, tag, width):
    """Lines 'tag v1 v2 ...' of an ngspice log as rows of floats."""
    path = Path(path)
    if not path.exists():
        raise FileNotFoundError(f"{path}: no block simulation log")
    rows = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields and fields[0] == tag:
            if len(fields) != width + 1:
                raise ValueError(f"{path}: garbled line '{line}'")
            rows.append([float(value) for value in fields[1:]])
    if re.search(r"^\S+_missing = 1", path.read_text(), re.M):
        raise ValueError(f"{path}: a measurement found no value")
    if not rows:
        raise ValueError(f"{path}: no '{tag}' lines")
    return np.array(rows)


def read_figure(path, name):
    """Value printed as 'name = number' in an ngspice log."""
    path = Path(path)
    if not path.exists():
        raise FileNotFoundError(f"{path}: no block simulation log")
    found = re.findall(rf"^{name}\s*=\s*(\S+)", path.read_text(), re.M)
    if not found:
        raise ValueError(f"{path}: no {name}")
    value = float(found[-1])
    if not math.isfinite(value):
        raise ValueError(f"{path}: {name} is {found[-1]}")
    return value


def follower_table(path):
    """(levels, errors) of the follower after auto-zero, rising in level."""
    points = read_points(path, "follow_point", 2)
    order = np.argsort(points[:, 0])
    levels, outputs = points[order, 0], points[order, 1]
    if np.any(np.diff(levels) <= 0):
        raise ValueError(f"{path}: follower levels repeat")
    if len(levels) > FOLLOWER_POINTS_MAX:
        raise ValueError(f"{path}: {len(levels)} follower points, the model holds {FOLLOWER_POINTS_MAX}")
    return levels, outputs - levels


def follower(levels, errors, value):
    """Follower output of the model's table, flat beyond its ends."""
    return value + np.interp(value, levels, errors)


def pedestal(path):
    """(offset, gain error) of the sampler from its pedestal at two levels."""
    points = read_points(path, "pedestal_point", 2)
    if len(points) != 2:
        raise ValueError(f"{path}: expected 2 pedestal points, found {len(points)}")
    held, sampled = points[:, 0], points[:, 1]
    if abs(held[1] - held[0]) < 0.1:
        raise ValueError(f"{path}: pedestal levels too close")
    gain = (sampled[1] - held[1] - (sampled[0] - held[0])) / (held[1] - held[0])
    offset = sampled[0] - (1 + gain) * held[0]
    return offset, gain


def trials(time, waves, high, bits=range(BITS - 1, -1, -1)):
    """Every trial of a converter run as a dict of its node values."""
    threshold = high / 2
    clock = edges(time, waves["clk"], threshold, rising=True)
    found = []
    for bit in bits:
        starts = edges(time, waves[f"e_bf{bit}"], threshold, rising=True)
        for share in edges(time, waves[f"e_bf{bit}"], threshold, rising=False):
            before = starts[starts < share]
            after = clock[clock > share]
            if not len(before) or not len(after):
                continue
            holder_time = share - HOLDER_BEFORE_SHARE
            decision = after[0] - DECISION_BEFORE_EDGE
            on_b = np.interp(holder_time, time, waves[f"e_tb{bit}"]) > threshold
            target, holder = ("xadc.xcell.b", "xadc.xcell.a") if on_b else ("xadc.xcell.a", "xadc.xcell.b")
            value = lambda name, at: float(np.interp(at, time, waves[name]))
            found.append({
                "bit": bit, "time": share,
                "holder": value(holder, holder_time),
                "copy": value(target, holder_time),
                "candidate": value(target, decision),
                "follower": value("xadc.f", decision),
                "follower_input": value("xadc.fin", decision),
                "vs": value("xadc.vs", decision)})
    return found


def reference_load(time, waves, high):
    """(B loaded, A after the half step) at the edge that starts every first trial."""
    threshold = high / 2
    clock = edges(time, waves["clk"], threshold, rising=True)
    loads = []
    for start in edges(time, waves["e_bf7"], threshold, rising=True):
        edge = clock[clock < start]
        if not len(edge):
            continue
        at = edge[-1] - DECISION_BEFORE_EDGE
        loads.append((float(np.interp(at, time, waves["xadc.xcell.b"])),
                      float(np.interp(at, time, waves["xadc.xcell.a"]))))
    if not loads:
        raise ValueError("no first trial in the converter run")
    return np.array(loads)


def fit_trial(holders, candidates, bit, levels, errors):
    """(gain error, offset, worst residual in LSB) of one trial's share after the model's copy."""
    ideal = follower(levels, errors, np.asarray(holders)) * nominal_share(bit)
    candidates = np.asarray(candidates)
    if holders.max() / holders.min() >= GAIN_FIT_SPAN and len(holders) >= 2:
        slope, offset = np.polyfit(ideal, candidates, 1)
        gain = slope - 1
    else:
        gain, offset = 0.0, float(np.mean(candidates - ideal))
    residual = candidates - (ideal * (1 + gain) + offset)
    worst = float(np.max(np.abs(residual) / np.array([lsb_volts(level) for level in candidates])))
    return gain, offset, worst


def svh(parameters, gains, offsets, levels, errors):
    """Include file of tb_model with the parameters of one corner."""
    lines = ["// krelog model parameters of one corner", ""]
    for name, value in parameters.items():
        lines.append(f"`define {name} {value:.9e}")
    lines.append("")
    lines.append("`define SET_TRIAL_ERRORS \\")
    for bit in range(BITS):
        lines.append(f"    model.trial_gain_error[{bit}] = {gains[bit]:.9e}; \\")
        lines.append(f"    model.trial_offset[{bit}] = {offsets[bit]:.9e}; \\")
    lines.append("")
    lines.append("`define SET_FOLLOWER_TABLE \\")
    for index, (level, error) in enumerate(zip(levels, errors)):
        lines.append(f"    model.follower_level[{index}] = {level:.9e}; \\")
        lines.append(f"    model.follower_error[{index}] = {error:.9e}; \\")
    lines.append(f"    model.follower_points = {len(levels)};")
    return "\n".join(lines) + "\n"


def input_offset(levels, errors, pedestal_offset, pedestal_gain, decision, level=0.008):
    """Input-referred offset at a level in volts: the input shift that moves every decision."""
    sampled = pedestal_offset + pedestal_gain * level
    return sampled + decision - float(np.interp(level, levels, errors))


def main(arguments=None):
    parser = argparse.ArgumentParser(description="model parameters of a corner")
    commands = parser.add_subparsers(dest="command", required=True)
    corner = commands.add_parser("corner", help="every parameter of the model")
    offset = commands.add_parser("offset", help="input-referred offset at 8 mV from the blocks")
    for command in (corner, offset):
        command.add_argument("--follower", required=True, help="log of benches/model/follower.sp")
        command.add_argument("--sampler", required=True, help="log of benches/model/sampler.sp")
        command.add_argument("--comparator", required=True, help="log of benches/comparator.sp")
    corner.add_argument("--trials", required=True, help="wrdata of the converter's trial run")
    corner.add_argument("--probes", required=True, help="names of the trial run's columns")
    corner.add_argument("--high", type=float, required=True, help="logic high level in volts")
    corner.add_argument("--out", required=True, type=Path, help="include file for tb_model")
    options = parser.parse_args(arguments)

    # Blocks
    levels, errors = follower_table(options.follower)
    for level, error in zip(levels, errors):
        print(f"follower at {level * 1e3:8.3f} mV: off by {error * 1e6:+9.1f} uV "
              f"({error / lsb_volts(level):+.3f} LSB)")
    pedestal_offset, pedestal_gain = pedestal(options.sampler)
    print(f"sampler: pedestal {pedestal_offset * 1e6:+.2f} uV and gain {pedestal_gain * 1e6:+.1f} ppm")
    decision = read_figure(options.comparator, "offset_uv") * 1e-6
    print(f"comparator: offset {decision * 1e6:+.2f} uV")
    shift = input_offset(levels, errors, pedestal_offset, pedestal_gain, decision)
    if options.command == "offset":
        print(f"input-referred offset at 8 mV: {shift * 1e6:+.2f} uV")
        print(f"signed_lsb_at_8mv = {shift / lsb_volts(0.008):.4f}")
        print(f"lsb_at_8mv = {abs(shift) / lsb_volts(0.008):.4f}")
        return

    # Converter
    names = Path(options.probes).read_text().split()
    time, waves = read_wrdata(options.trials, names)
    loads = reference_load(time, waves, options.high)
    load_error = float(np.mean(loads[:, 0])) - UREF
    half_step = float(np.mean(loads[:, 1])) - (UREF + load_error) * CS / (CS + HALF_UNIT)
    print(f"reference: load off by {load_error * 1e6:+.1f} uV, half step off by {half_step * 1e6:+.1f} uV "
          f"over {len(loads)} conversions")

    found = trials(time, waves, options.high)
    gains, offsets, worst_residual = [0.0] * BITS, [0.0] * BITS, 0.0
    for bit in range(BITS - 1, -1, -1):
        mine = [trial for trial in found if trial["bit"] == bit]
        if len(mine) < 2:
            raise ValueError(f"trial {BITS - bit} (Cr_{bit}) seen {len(mine)} times, at least 2 needed")
        holders = np.array([trial["holder"] for trial in mine])
        candidates = np.array([trial["candidate"] for trial in mine])
        if np.any(holders <= 0) or np.any(candidates <= 0):
            raise ValueError(f"trial {BITS - bit}: a holder or candidate is not positive")
        gains[bit], offsets[bit], residual = fit_trial(holders, candidates, bit, levels, errors)
        worst_residual = max(worst_residual, residual)
        print(f"trial {BITS - bit} (Cr_{bit}): {len(mine)} shares, holders {holders.min() * 1e3:.2f} to "
              f"{holders.max() * 1e3:.2f} mV, gain {gains[bit] * 1e6:+.0f} ppm, offset "
              f"{offsets[bit] * 1e6:+.1f} uV, residual {residual:.3f} LSB")

    # In-situ follower against the block table
    copy_gap = max(abs(trial["copy"] - follower(levels, errors, trial["holder"])) / lsb_volts(trial["holder"])
                   for trial in found)
    follow_gap = max(abs(trial["follower"] - follower(levels, errors, trial["follower_input"]))
                     / lsb_volts(trial["follower_input"]) for trial in found)
    print(f"in-situ copy against the block follower: worst {copy_gap:.3f} LSB")
    print(f"in-situ follower at the decision against the block follower: worst {follow_gap:.3f} LSB")

    parameters = {"FOLLOWER_GAIN_ERROR": 0.0, "FOLLOWER_OFFSET": 0.0, "DECISION_OFFSET": decision,
                  "PEDESTAL": pedestal_offset, "PEDESTAL_GAIN": pedestal_gain,
                  "LOAD_ERROR": load_error, "HALF_STEP_ERROR": half_step}
    options.out.write_text(svh(parameters, gains, offsets, levels, errors))
    print(f"wrote {options.out}")

    print(f"follower_err_8mv_uv = {errors[0] * 1e6:.2f}")
    print(f"decision_offset_uv = {decision * 1e6:.2f}")
    print(f"pedestal_8mv_uv = {(pedestal_offset + pedestal_gain * 0.008) * 1e6:.2f}")
    print(f"trial_offset_max_uv = {max(abs(value) for value in offsets) * 1e6:.2f}")
    print(f"trial_gain_err_max_ppm = {max(abs(value) for value in gains) * 1e6:.1f}")
    print(f"trial_fit_residual_lsb = {worst_residual:.4f}")
    print(f"insitu_copy_gap_lsb = {copy_gap:.4f}")
    print(f"insitu_follow_gap_lsb = {follow_gap:.4f}")


if __name__ == "__main__":
    main()
