"""Follower loop gain and phase margin from a multi-tone transient"""

import argparse
import os
from pathlib import Path

import numpy as np

from codes import read_table

# A bin of FIN is a tone when it holds at least this fraction of the largest one
TONE_FRACTION = 0.1

# F must sit within this of FIN on average, or the follower does not follow
# The auto-zero loop holds F off FIN by the correction it stores, so its cases,
# named az and az_..., are left out of this check.
FOLLOW_VOLTS = 1e-3

# The pump's phases run at half the 10 MHz clock
PUMP_HZ = 5e6

# Sidebands of a tone at the pump's first three harmonics, relative to the tone in F,
# above which the loop is too far from time-invariant for a phase margin to hold
# With a rail pumped at 10 MHz, sidebands of 5 % to 12 % moved the margins by less
# than a degree from those on an ideal rail.
SIDEBAND_LIMIT = 0.2

# Uniform points of the resampled window
POINTS = 1 << 17


def read_cases(path):
    """Time and, for each case, (FIN, F) of a wrdata file written with one scale and a header."""
    names, data = read_table(path)
    if names[0] != "time" or data.shape[0] < 100:
        raise ValueError(f"{path}: expected a time column and {len(names) - 1} vectors, "
                         f"found {data.shape[1]} columns in {data.shape[0]} rows")
    columns = dict(zip(names, data.T))
    cases = {}
    for name in names[1:]:
        if name.startswith("fin_"):
            case = name[4:]
            if f"f_{case}" not in columns:
                raise ValueError(f"{path}: case {case} has FIN but no F")
            cases[case] = (columns[name], columns[f"f_{case}"])
    if not cases:
        raise ValueError(f"{path}: no pair of fin_CASE and f_CASE vectors")
    return columns["time"], cases


def closed_loop(time, fin, out, start):
    """Tone frequencies, F/FIN and the sideband ratio at each, over the window from start to the end of the run.

    The window must hold a whole number of periods of every tone and of the pump, so
    each falls on one bin of the transform. A rail that swings with the pump modulates
    the loop, and each tone then has sidebands in F at the pump's harmonics.
    """
    span = time[-1] - start
    grid = start + span * np.arange(POINTS) / POINTS
    fin_bins = np.fft.rfft(np.interp(grid, time, fin))
    out_bins = np.fft.rfft(np.interp(grid, time, out))
    magnitude = np.abs(fin_bins[1:])
    tones = 1 + np.flatnonzero(magnitude >= TONE_FRACTION * magnitude.max())
    if len(tones) < 3:
        raise ValueError(f"{len(tones)} tones found in FIN, at least 3 are needed")
    pump = int(round(PUMP_HZ * span))
    sidebands = []
    for tone in tones:
        bins = {abs(tone + harmonic * pump) for harmonic in (-3, -2, -1, 1, 2, 3)}
        bins = [index for index in bins - set(tones) if 0 < index < len(out_bins)]
        sidebands.append(np.sqrt(np.sum(np.abs(out_bins[bins]) ** 2)) / abs(out_bins[tone]))
    return tones / span, out_bins[tones] / fin_bins[tones], np.array(sidebands)


def crossovers(frequency, loop, sidebands):
    """(frequency, phase margin in degrees, sideband ratio) at every tone interval where |T| crosses 1.

    Magnitude is interpolated linearly in log-log, phase and sidebands linearly in log frequency.
    """
    level = np.log(np.abs(loop))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    axis = np.log(frequency)
    found = []
    for index in np.flatnonzero(np.sign(level[1:]) != np.sign(level[:-1])):
        fraction = level[index] / (level[index] - level[index + 1])
        at = axis[index] + fraction * (axis[index + 1] - axis[index])
        angle = phase[index] + fraction * (phase[index + 1] - phase[index])
        sideband = sidebands[index] + fraction * (sidebands[index + 1] - sidebands[index])
        found.append((float(np.exp(at)), 180.0 + float(angle), float(sideband)))
    if not found:
        raise ValueError(f"|T| does not cross 1 between {frequency[0] / 1e6:.1f} MHz "
                         f"and {frequency[-1] / 1e6:.1f} MHz")
    return found


def margin(time, fin, out, start, follows=True):
    """Worst (crossover, phase margin, sideband ratio) of one case, with unity feedback: T = H / (1 - H)."""
    window = time >= start
    offset = np.mean(out[window]) - np.mean(fin[window])
    if follows and abs(offset) > FOLLOW_VOLTS:
        raise ValueError(f"F sits {offset * 1e3:.2f} mV from FIN on average, so the follower does not follow")
    frequency, response, sidebands = closed_loop(time, fin, out, start)
    crossover, phase_margin, sideband = min(crossovers(frequency, response / (1 - response), sidebands),
                                            key=lambda item: item[1])
    if sideband > SIDEBAND_LIMIT:
        raise ValueError(f"the margin of {phase_margin:.1f} deg at {crossover / 1e6:.1f} MHz does not hold, "
                         f"because the pump's sidebands reach {sideband * 100:.0f} % of the tone there")
    return crossover, phase_margin, sideband


def main(arguments=None):
    parser = argparse.ArgumentParser(description="follower phase margins from a multi-tone transient")
    parser.add_argument("path", nargs="?", default=Path(os.environ.get("SIGNOFF_DIR", ".")) / "loop.txt")
    parser.add_argument("--start", type=float, help="start of the window in seconds, the run's start by default")
    options = parser.parse_args(arguments)

    # Read the run
    print(f"reading {options.path}")
    try:
        time, cases = read_cases(options.path)
    except ValueError as error:
        raise SystemExit(f"loop_gain: {error}")
    start = time[0] if options.start is None else options.start
    if not time[0] <= start < time[-1]:
        raise SystemExit(f"loop_gain: the window start {start} s lies outside the run, "
                         f"{time[0]} s to {time[-1]} s")
    print(f"window {start * 1e6:.3f} us to {time[-1] * 1e6:.3f} us, cases {' '.join(cases)}")

    # Margin of each case
    margins, failed = [], []
    for case, (fin, out) in cases.items():
        window = out[time >= start]
        print(f"case {case}: F {(np.mean(window) - np.mean(fin[time >= start])) * 1e3:.2f} mV from FIN on average, "
              f"{(window.max() - window.min()) * 1e3:.2f} mV peak to peak")
        try:
            crossover, phase_margin, sideband = margin(time, fin, out, start, follows=case.split("_")[0] != "az")
        except ValueError as error:
            print(f"case {case}: {error}")
            failed.append(case)
            continue
        print(f"pm_{case}_deg = {phase_margin:.3f}")
        print(f"ugf_{case}_mhz = {crossover / 1e6:.3f}")
        print(f"sideband_{case}_pct = {sideband * 100:.2f}")
        margins.append(phase_margin)

    # Worst margin, only when every case has one
    # A case without a margin leaves pm_deg out, so that its row fails while the
    # deck's own figures still count.
    if failed:
        print(f"pm_deg is left out: no phase margin for {', '.join(failed)}")
        return
    print(f"pm_deg = {min(margins):.3f}")


if __name__ == "__main__":
    main()
