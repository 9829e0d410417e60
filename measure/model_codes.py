"""Code error, step error and agreement of the model"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import codes  # noqa: E402

LOW = 0.008
HIGH = 0.8
STEPS_PER_LSB = 32


def sweep_levels(low=LOW, high=HIGH, per_lsb=STEPS_PER_LSB):
    """Levels spaced evenly on the log law from low to high, both included."""
    span = math.log(high / low) / math.log(codes.ALPHA)
    count = int(math.ceil(span * per_lsb)) + 1
    return low * np.exp(np.linspace(0, math.log(high / low), count))


def read_conversions(path):
    """(level, code) pairs printed by tb_model."""
    path = Path(path)
    if not path.exists():
        raise FileNotFoundError(f"{path}: no model output")
    pairs = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields and fields[0] == "conversion":
            if len(fields) != 3:
                raise ValueError(f"{path}: garbled line '{line}'")
            level, code = float(fields[1]), int(fields[2])
            if not 0 <= code <= 255:
                raise ValueError(f"{path}: no code for {level} V")
            pairs.append((level, code))
    if not pairs:
        raise ValueError(f"{path}: no conversions")
    return pairs


def code_errors(pairs):
    """Code minus the unrounded law, in LSB."""
    return np.array([code - codes.ideal_n(level) for level, code in pairs])


def step_errors(pairs):
    """{code: width - 1 in LSB} of every code whose whole step lies inside a log-even sweep."""
    levels = np.array([level for level, _ in pairs])
    found = np.array([code for _, code in pairs])
    steps = np.diff(np.log(levels)) / math.log(codes.ALPHA)
    if len(steps) < 2 or np.ptp(steps) > 1e-3 * steps.mean():
        raise ValueError("sweep levels are not evenly spaced on the log law")
    step = float(steps.mean())
    inner = range(int(found[0]) + 1, int(found[-1]))
    return {code: int(np.sum(found == code)) * step - 1.0 for code in inner}


def main(arguments=None):
    parser = argparse.ArgumentParser(description="model code figures")
    commands = parser.add_subparsers(dest="command", required=True)
    levels = commands.add_parser("levels", help="write the sweep levels")
    levels.add_argument("out", type=Path)
    sweep = commands.add_parser("sweep", help="code and step error of a sweep")
    sweep.add_argument("path", type=Path)
    agree = commands.add_parser("agree", help="model codes against transistor codes")
    agree.add_argument("model", type=Path, help="tb_model output at the transistor levels")
    agree.add_argument("transistor", type=Path, help="wrdata of the conv16 run")
    agree.add_argument("--probes", type=Path, required=True)
    agree.add_argument("--high", type=float, required=True)
    agree.add_argument("--expect", type=int, default=16)
    agree.add_argument("--levels-out", type=Path, help="write the transistor levels and stop")
    options = parser.parse_args(arguments)

    if options.command == "levels":
        values = sweep_levels()
        options.out.write_text("".join(f"{value:.12e}\n" for value in values))
        print(f"wrote {len(values)} levels to {options.out}")
        return

    if options.command == "sweep":
        pairs = read_conversions(options.path)
        errors = code_errors(pairs)
        widths = step_errors(pairs)
        worst = int(np.argmax(np.abs(errors)))
        worst_step = max(widths, key=lambda code: abs(widths[code]))
        missing = [code for code, width in widths.items() if width <= -1.0]
        print(f"{len(pairs)} conversions from {pairs[0][0] * 1e3:.3f} mV to {pairs[-1][0] * 1e3:.3f} mV")
        print(f"worst code at {pairs[worst][0] * 1e3:.4f} mV: code {pairs[worst][1]}, "
              f"{errors[worst]:+.3f} LSB")
        print(f"worst step at code {worst_step}: {widths[worst_step]:+.3f} LSB")
        print(f"missing codes = {len(missing)}")
        print(f"err_abs_max_lsb = {abs(errors[worst]):.4f}")
        print(f"step_err_max_lsb = {abs(widths[worst_step]):.4f}")
        return

    names = options.probes.read_text().split()
    time, waves = codes.read_wrdata(options.transistor, names)
    renamed = dict(waves, vin=waves["vin_src"], smp=waves["e_samp"])
    transistor = codes.conversions(time, renamed, options.high)
    if len(transistor) < options.expect:
        raise SystemExit(f"only {len(transistor)} of {options.expect} transistor conversions finished")
    if options.levels_out:
        options.levels_out.write_text("".join(f"{level:.12e}\n" for level, _ in transistor))
        print(f"wrote {len(transistor)} transistor levels to {options.levels_out}")
        return
    model = read_conversions(options.model)
    if len(model) != len(transistor):
        raise SystemExit(f"{len(model)} model codes for {len(transistor)} transistor codes")
    differences = []
    for (level, code), (model_level, model_code) in zip(transistor, model):
        if abs(model_level - level) > 1e-6:
            raise SystemExit(f"model level {model_level} V is not the transistor level {level} V")
        differences.append(model_code - code)
        print(f"level {level * 1e3:9.3f} mV  transistor {code:3d}  model {model_code:3d}  "
              f"ideal {codes.ideal_code(level):3d}  difference {model_code - code:+d}")
    transistor_errors = code_errors(transistor)
    print(f"transistor err_abs_max {np.max(np.abs(transistor_errors)):.3f} LSB, model "
          f"{np.max(np.abs(code_errors(model))):.3f} LSB")
    print(f"conversions = {len(transistor)}")
    print(f"code_diff_max_lsb = {max(abs(value) for value in differences)}")


if __name__ == "__main__":
    main()
