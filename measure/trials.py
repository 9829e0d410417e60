"""Per-trial errors of the recurrent cell"""

import argparse
import math
import os
from pathlib import Path

import numpy as np

from codes import edges, read_wrdata

ALPHA = 1.0182
WEIGHTS = [128, 64, 32, 16, 8, 4, 2, 1]
NAMES = ["a", "b", "fin", "clk", "samp", "dp"]


def trial_errors(time, waves, high, period=100e-9):
    """Error of every trial in LSB, as (sampling time, trial, holder level, error).

    The falling edge of the sampler enable marks the end of cycle 2. A trial's reference is
    its holder at the end of the previous cycle; its candidate is the target at the end of its
    own cycle, and the latch's DP after the next rising edge says whether it was kept.
    """
    def at(name, moment):
        return float(np.interp(moment, time, waves[name]))

    results = []
    rising = edges(time, waves["clk"], high / 2, rising=True)
    for sampled in edges(time, waves["samp"], high / 2, rising=False):
        later = rising[rising > sampled]
        if len(later) < 9:
            continue
        start = later[0]
        end_of_cycle = start - 1e-9
        holder = "a"
        reference = at("a", end_of_cycle)
        for trial, weight in enumerate(WEIGHTS, 1):
            end_of_cycle = later[trial] - 1e-9
            target = "b" if holder == "a" else "a"
            candidate = at(target, end_of_cycle)
            if abs(at("fin", end_of_cycle) - candidate) > abs(at("fin", end_of_cycle) - at(holder, end_of_cycle)):
                raise ValueError(f"trial {trial} after {sampled * 1e9:.1f} ns: the follower input is not on the target")
            if candidate <= 0 or reference <= 0:
                raise ValueError(f"trial {trial} after {sampled * 1e9:.1f} ns: non-positive level")
            error = math.log(candidate / (reference * ALPHA ** -weight)) / math.log(ALPHA)
            results.append((sampled, trial, reference, error))

            # keep the candidate as the next holder when the latch says so
            if at("dp", later[trial] + 20e-9) > high / 2:
                holder, reference = target, candidate
    return results


def main(arguments=None):
    parser = argparse.ArgumentParser(description="per-trial errors of a conversion run")
    parser.add_argument("path", nargs="?", default=Path(os.environ.get("SIGNOFF_DIR", ".")) / "trials.txt")
    parser.add_argument("--expect", type=int, default=1, help="conversions the run must finish")
    parser.add_argument("--high", type=float, default=float(os.environ.get("SIGNOFF_VDIG", 1.8)))
    options = parser.parse_args(arguments)

    time, waves = read_wrdata(options.path, NAMES)
    results = trial_errors(time, waves, options.high)
    conversions = len(results) // len(WEIGHTS)
    print(f"reading {options.path}: {conversions} conversions")
    if conversions < options.expect:
        raise SystemExit(f"only {conversions} of {options.expect} conversions finished")
    for sampled, trial, reference, error in results:
        print(f"sample {sampled * 1e9:8.1f} ns  trial {trial}  holder {reference * 1e3:8.3f} mV  error {error:+.3f} LSB")
    worst = max(abs(error) for *_, error in results)
    print(f"trials = {len(results)}")
    print(f"trial_err_lsb = {worst:.4f}")


if __name__ == "__main__":
    main()
