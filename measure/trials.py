"""Per-trial errors of the recurrent cell"""

import argparse
import math
import os
from pathlib import Path
from typing import NamedTuple, Optional

import numpy as np

from codes import edges, in_range, read_wrdata

ALPHA = 1.0182
WEIGHTS = [128, 64, 32, 16, 8, 4, 2, 1]
NAMES = ["a", "b", "fin", "clk", "samp", "dp", "vin"]


class Trial(NamedTuple):
    sampled: float
    level: float
    trial: int
    reference: float
    error: float
    share: float
    drift: Optional[float]


def lsb(ratio):
    return math.log(ratio) / math.log(ALPHA)


def trial_errors(time, waves, high, period=100e-9):
    """Every trial of a run, with its errors in LSB.

    The falling edge of the sampler enable marks the end of cycle 2. A trial's reference is
    the value last kept, its candidate is the target at the end of its own cycle, and the
    latch's DP after the next rising edge says whether it was kept. The share error is taken
    against the holder at the start of the trial's own cycle instead, so it leaves out the
    holder's drift across earlier discarded trials. A kept trial has no drift.
    """
    def at(name, moment):
        return float(np.interp(moment, time, waves[name]))

    results = []
    rising = edges(time, waves["clk"], high / 2, rising=True)
    for sampled in edges(time, waves["samp"], high / 2, rising=False):
        later = rising[rising > sampled]
        if len(later) < 9:
            continue
        level = at("vin", sampled)
        holder = "a"
        reference = at("a", later[0] - 1e-9)
        for trial, weight in enumerate(WEIGHTS, 1):
            start, end = later[trial - 1] - 1e-9, later[trial] - 1e-9
            target = "b" if holder == "a" else "a"
            candidate = at(target, end)
            held_start, held_end = at(holder, start), at(holder, end)
            # The holder can drop onto its candidate at 8 mV, so the follower input is held to the
            # target within a quarter of the share's step rather than compared with the holder.
            step = held_start * (1 - ALPHA ** -weight)
            if abs(at("fin", end) - candidate) > 0.25 * step:
                raise ValueError(f"trial {trial} after {sampled * 1e9:.1f} ns: the follower input is not on the target")
            if min(candidate, reference, held_start, held_end) <= 0:
                raise ValueError(f"trial {trial} after {sampled * 1e9:.1f} ns: non-positive level")
            error = lsb(candidate / (reference * ALPHA ** -weight))
            share = lsb(candidate / (held_start * ALPHA ** -weight))

            # keep the candidate as the next holder when the latch says so
            if at("dp", later[trial] + 20e-9) > high / 2:
                results.append(Trial(sampled, level, trial, reference, error, share, None))
                holder, reference = target, candidate
            else:
                results.append(Trial(sampled, level, trial, reference, error, share, lsb(held_end / held_start)))
    return results


def main(arguments=None):
    parser = argparse.ArgumentParser(description="per-trial errors of a conversion run")
    parser.add_argument("path", nargs="?", default=Path(os.environ.get("SIGNOFF_DIR", ".")) / "trials.txt")
    parser.add_argument("--expect", type=int, default=1, help="conversions in the range the run must finish")
    parser.add_argument("--high", type=float, default=float(os.environ.get("SIGNOFF_VDIG", 1.8)))
    options = parser.parse_args(arguments)

    # Read the run
    time, waves = read_wrdata(options.path, NAMES)
    results = trial_errors(time, waves, options.high)
    samples = sorted({(found.sampled, found.level) for found in results})
    inside = [found for found in results if in_range(found.level)]
    counted = len(inside) // len(WEIGHTS)
    print(f"reading {options.path}: {len(samples)} conversions, {counted} in the range")
    for sampled, level in samples:
        where = "in the range" if in_range(level) else "outside the range, not counted"
        print(f"sample {sampled * 1e9:8.1f} ns  level {level * 1e3:8.3f} mV  {where}")
    if counted < max(options.expect, 1):
        raise SystemExit(f"only {counted} of {max(options.expect, 1)} conversions in the range finished")

    # Report every trial
    for found in results:
        drift = "kept" if found.drift is None else f"drift {found.drift:+.3f} LSB"
        print(f"sample {found.sampled * 1e9:8.1f} ns  trial {found.trial}  holder {found.reference * 1e3:8.3f} mV  "
              f"error {found.error:+.3f} LSB  share {found.share:+.3f} LSB  {drift}")

    # Take the worst figures in the range
    drifts = [abs(found.drift) for found in inside if found.drift is not None]
    if not drifts:
        raise SystemExit("no trial in the range was discarded, so the holder drift is not measured")
    print(f"trials = {len(inside)}")
    print(f"trial_err_lsb = {max(abs(found.error) for found in inside):.4f}")
    print(f"share_err_lsb = {max(abs(found.share) for found in inside):.4f}")
    print(f"drift_lsb = {max(drifts):.4f}")


if __name__ == "__main__":
    main()
