"""Wake-up time and first codes after power-down releases"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).parent))
from codes import CODE_BITS, edges, ideal_code, read_wrdata  # noqa: E402

# A wake-up without a valid code gets this time, far above any limit
FAILED_US = 1000.0

# Codes are read this long after DONE rises, as in codes.py
SETTLE = 2e-9


def code_at(time, waves, instant, threshold):
    code = 0
    for bit in range(CODE_BITS - 1, -1, -1):
        code = 2 * code + int(np.interp(instant + SETTLE, time, waves[f"code{bit}"]) > threshold)
    return code


def wakeups(time, waves, high):
    """For each PD release: (release, sampled level, DONE and code of every conversion before the next park)."""
    threshold = high / 2
    releases = edges(time, waves["pd"], threshold, rising=False)
    raises = edges(time, waves["pd"], threshold, rising=True)
    dones = edges(time, waves["done"], threshold, rising=True)
    samples = edges(time, waves["smp"], threshold, rising=False)
    results = []
    for release in releases:
        later_raises = raises[raises > release]
        end = later_raises[0] if len(later_raises) else time[-1]
        inside = dones[(dones > release) & (dones < end)]
        if len(inside) < 2:
            raise ValueError(f"PD release at {release * 1e9:.1f} ns: {len(inside)} conversions finished "
                             "before the next park, two are needed")
        levels = []
        for done in (inside[0], inside[-1]):
            earlier = samples[(samples > release) & (samples < done)]
            if not len(earlier):
                raise ValueError(f"DONE at {done * 1e9:.1f} ns has no sampling edge after the release")
            levels.append(float(np.interp(earlier[-1], time, waves["vin"])))
        if abs(levels[1] - levels[0]) > 0.01 * abs(levels[0]):
            raise ValueError(f"PD release at {release * 1e9:.1f} ns: the input moved from {levels[0]} V "
                             f"to {levels[1]} V between the first and the last conversion")
        codes = [code_at(time, waves, done, threshold) for done in inside]
        results.append((release, levels[0], list(inside), codes))
    return results


def first_valid(codes):
    """Index of the first code equal to the last one, or None when no earlier code is valid."""
    reference = codes[-1]
    for index, code in enumerate(codes[:-1]):
        if code == reference:
            return index
    return None


def main(arguments=None):
    parser = argparse.ArgumentParser(description="wake-up time and first codes of a wake run")
    parser.add_argument("path", nargs="?", default=Path(os.environ.get("SIGNOFF_DIR", ".")) / "wake.txt")
    parser.add_argument("--expect", type=int, default=2, help="power-down releases the run must hold")
    parser.add_argument("--high", type=float, default=float(os.environ.get("SIGNOFF_VDIG", 1.8)),
                        help="logic high level in volts")
    options = parser.parse_args(arguments)

    # Read the run
    names = ["vin", "pd", "smp", "done"] + [f"code{bit}" for bit in range(CODE_BITS - 1, -1, -1)]
    time, waves = read_wrdata(options.path, names)
    print(f"reading {options.path}")
    try:
        results = wakeups(time, waves, options.high)
    except ValueError as error:
        raise SystemExit(f"wake: {error}")
    if len(results) != options.expect:
        raise SystemExit(f"wake: {len(results)} power-down releases found, {options.expect} expected")

    # Report each wake-up
    # The last conversion before the park is the reference. The conversions from the
    # first valid one on must all agree with it, or the code has not settled.
    worst, wrong = 0.0, []
    for index, (release, level, dones, codes) in enumerate(results, 1):
        first, later = codes[0], codes[-1]
        print(f"wake-up {index}: PD released at {release * 1e9:.1f} ns, level {level * 1e3:.3f} mV, "
              f"first DONE after {(dones[0] - release) * 1e6:.3f} us, codes {' '.join(map(str, codes))}, "
              f"ideal {ideal_code(level)}")
        print(f"first_code_{index} = {first}")
        print(f"later_code_{index} = {later}")
        valid = first_valid(codes)
        if valid is None:
            print(f"wake-up {index}: no conversion before the last gives the later code")
            wrong.append(index)
        elif len(set(codes[valid:])) > 1:
            print(f"wake-up {index}: the codes after conversion {valid + 1} disagree, so no code can be judged")
            wrong.append(index)
        else:
            delay_us = (dones[valid] - release) * 1e6
            print(f"wake-up {index}: conversion {valid + 1} is the first valid one, DONE {delay_us:.3f} us "
                  "after the release")
            worst = max(worst, delay_us)

    # Worst time, or a failing one when a wake-up has no valid code
    if wrong:
        print(f"no valid code in wake-up {', '.join(map(str, wrong))}, "
              f"so the figure is set to {FAILED_US:.0f} us")
        worst = FAILED_US
    print(f"first_valid_us = {worst:.4f}")


if __name__ == "__main__":
    main()
