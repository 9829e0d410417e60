"""Conversion results from a transient"""

import argparse
import math
import os
from pathlib import Path

import numpy as np

UREF = 0.8
ALPHA = 1.0182
CODE_BITS = 8
LOWEST = 0.008

# Holders are read this long before DONE rises: in the high half of the last cycle, after the last
# decision and before the array is cleared in its low half (50 ns before DONE at 10 MHz)
HELD_LEAD = 55e-9


def ideal_n(level):
    """Unrounded code of the log law for an input level in volts."""
    if level <= 0:
        raise ValueError(f"input level {level} V is not positive")
    return 256 + math.log(level / UREF) / math.log(ALPHA)


def ideal_code(level):
    """Code of an ideal converter with the half-step offset, clamped to 0..255."""
    return min(255, max(0, math.floor(ideal_n(level) + 0.5)))


def in_range(level):
    """True for a level from LOWEST to UREF, each with a 0.1 % tolerance."""
    return LOWEST * 0.999 <= level <= UREF * 1.001


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file, one (time, value) pair per vector, by name."""
    path = Path(path)
    if not path.exists():
        raise FileNotFoundError(f"{path}: no simulation output")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path}: unreadable simulation output ({error})") from error
    if data.shape[0] < 2 or data.shape[1] != 2 * len(names):
        raise ValueError(f"{path}: expected {2 * len(names)} columns of data, found {data.shape[1]} "
                         f"in {data.shape[0]} rows")
    return data[:, 0], {name: data[:, 2 * index + 1] for index, name in enumerate(names)}


def read_table(path):
    """Vector names and columns of an ngspice wrdata file written with one scale and a header."""
    path = Path(path)
    if not path.exists():
        raise ValueError(f"{path}: no simulation output")
    with open(path) as stream:
        header = stream.readline().split()
    if not header:
        raise ValueError(f"{path}: empty simulation output")
    names = [name[2:-1] if name.lower().startswith("v(") and name.endswith(")") else name for name in header]
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path}: unreadable simulation output ({error})") from error
    if data.shape[1] != len(names):
        raise ValueError(f"{path}: {len(names)} names but {data.shape[1]} columns in {data.shape[0]} rows")
    return names, data


def edges(time, wave, threshold, rising):
    """Times at which the wave crosses the threshold in one direction, interpolated."""
    above = wave > threshold
    index = np.flatnonzero(above[1:] != above[:-1])
    index = index[above[index + 1] == rising]
    fraction = (threshold - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def conversions(time, waves, high):
    """(sampled input, code) for each DONE pulse, pairing it with the last sampling edge before it."""
    threshold = high / 2
    samples = edges(time, waves["smp"], threshold, rising=False)
    results = []
    for done in edges(time, waves["done"], threshold, rising=True):
        earlier = samples[samples < done]
        if not len(earlier):
            raise ValueError(f"DONE at {done * 1e9:.1f} ns has no sampling edge before it")
        sampled = float(np.interp(earlier[-1], time, waves["vin"]))
        settle = done + 2e-9
        code = 0
        for bit in range(CODE_BITS - 1, -1, -1):
            code = 2 * code + int(np.interp(settle, time, waves[f"code{bit}"]) > threshold)
        results.append((sampled, code))
    return results


def held_values(time, waves, results, high):
    """(holder, value) that produced the code of each result, read just before its DONE."""
    dones = edges(time, waves["done"], high / 2, rising=True)
    held = []
    for done, (_, code) in zip(dones, results):
        # Take the holder from the code itself: it starts on A and moves to the other side at every
        # kept trial, which reads as a 0 bit. FIN is no guide, because it stays on the last target.
        kept = CODE_BITS - bin(code).count("1")
        holder = "a" if kept % 2 == 0 else "b"
        value = float(np.interp(done - HELD_LEAD, time, waves[holder]))
        held.append((holder, value))
    return held


def errors(results):
    """Code error against the unrounded law for every result, in LSB."""
    return [code - ideal_n(level) for level, code in results]


def main(arguments=None):
    parser = argparse.ArgumentParser(description="codes and code errors of a conversion run")
    parser.add_argument("path", nargs="?", default=Path(os.environ.get("SIGNOFF_DIR", ".")) / "codes.txt")
    parser.add_argument("--expect", type=int, default=0, help="conversions the run must finish")
    parser.add_argument("--high", type=float, default=float(os.environ.get("SIGNOFF_VDIG", 1.8)),
                        help="logic high level in volts")
    parser.add_argument("--held", action="store_true",
                        help="the file ends with the holders A and B, report the held value of each code")
    options = parser.parse_args(arguments)

    # Read the run
    names = ["vin", "smp", "done"] + [f"code{bit}" for bit in range(CODE_BITS - 1, -1, -1)]
    if options.held:
        names += ["a", "b"]
    time, waves = read_wrdata(options.path, names)
    results = conversions(time, waves, options.high)
    print(f"reading {options.path}: {len(results)} conversions")
    if len(results) < max(options.expect, 1):
        raise SystemExit(f"only {len(results)} of {max(options.expect, 1)} conversions finished")

    # Report the codes in the range
    inside = [(level, code) for level, code in results if in_range(level)]
    for (level, code), error in zip(inside, errors(inside)):
        print(f"level {level * 1e3:9.3f} mV  code {code:3d}  ideal {ideal_code(level):3d}  error {error:+.3f} LSB")

    # Report the codes outside the range
    above = [code for level, code in results if level > UREF * 1.001]
    below = [code for level, code in results if level < LOWEST * 0.999]
    for name, codes in (("above", above), ("below", below)):
        for code in codes:
            print(f"level {name} the range  code {code:3d}")

    # Report the held values
    if options.held:
        held = held_values(time, waves, results, options.high)
        for (level, code), (holder, value) in zip(results, held):
            print(f"level {level * 1e3:9.3f} mV  code {code:3d}  held on {holder.upper()} {value * 1e3:9.4f} mV")

    print(f"conversions = {len(results)}")
    if above:
        print(f"code_above_range = {min(above)}")
    if below:
        print(f"code_below_range = {max(below)}")
    if inside:
        print(f"err_abs_max_lsb = {max(abs(error) for error in errors(inside)):.4f}")
    if options.held:
        print(f"held_mv_last = {held[-1][1] * 1e3:.4f}")
        if not inside:
            raise SystemExit("no conversion in the range, so there is no held sum")
        total = sum(value for (level, _), (_, value) in zip(results, held) if in_range(level))
        print(f"held_sum_mv = {total * 1e3:.4f}")


if __name__ == "__main__":
    main()
