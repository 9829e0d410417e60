"""Simulation cost of a run against a tight reference"""

import argparse
import math
import re
from pathlib import Path

import numpy as np

from codes import ALPHA, CODE_BITS, conversions, edges, read_wrdata

CODE_NAMES = ["vin", "smp", "done"] + [f"code{bit}" for bit in range(CODE_BITS - 1, -1, -1)]
DECISION_NAMES = ["f", "vs", "latch", "clk"]
USAGE = {"trantime": r"Transient analysis time = (\S+)",
         "tranpoints": r"Transient timepoints = (\S+)",
         "traniter": r"Transient iterations = (\S+)"}


def usage(log):
    """CPU seconds, time points and iterations that ngspice's rusage printed in a run log."""
    log = Path(log)
    if not log.exists():
        raise FileNotFoundError(f"{log}: no run log")
    text = log.read_text(errors="replace")
    figures = {}
    for name, pattern in USAGE.items():
        found = re.findall(pattern, text)
        if not found:
            raise ValueError(f"{log}: no '{pattern.split(' =')[0]}' line, so the run did not finish")
        figures[name] = float(found[-1])
    return figures


def decisions(time, waves, high):
    """Candidate minus sampled input at each rising latch edge, as (volts, LSB at that level)."""
    results = []
    for moment in edges(time, waves["latch"], high / 2, rising=True):
        level = float(np.interp(moment, time, waves["vs"]))
        if level <= 0:
            raise ValueError(f"latch edge at {moment * 1e9:.1f} ns: sampled level {level} V is not positive")
        difference = float(np.interp(moment, time, waves["f"])) - level
        results.append((difference, level * math.log(ALPHA)))
    return results


def compare(run, reference, high):
    """Cost of both runs, and how far the run's codes and decisions lie from the reference."""
    figures = {}
    for name, folder in (("run", run), ("ref", reference)):
        for key, value in usage(Path(folder) / "run.log").items():
            figures[f"{name}_{key}"] = value

    codes = []
    for folder in (run, reference):
        time, waves = read_wrdata(Path(folder) / "codes.txt", CODE_NAMES)
        codes.append([code for _, code in conversions(time, waves, high)])
    if len(codes[0]) != len(codes[1]) or not codes[0]:
        raise ValueError(f"the run finished {len(codes[0])} conversions and the reference {len(codes[1])}")
    figures["code_diffs"] = sum(mine != theirs for mine, theirs in zip(*codes))

    steps = []
    for folder in (run, reference):
        time, waves = read_wrdata(Path(folder) / "decide.txt", DECISION_NAMES)
        steps.append(decisions(time, waves, high))
    if len(steps[0]) != len(steps[1]) or not steps[0]:
        raise ValueError(f"the run has {len(steps[0])} latch edges and the reference {len(steps[1])}")
    figures["decision_diff_max_lsb"] = max(abs(mine - theirs) / lsb
                                           for (mine, _), (theirs, lsb) in zip(*steps))
    figures["speedup"] = figures["ref_trantime"] / figures["run_trantime"]
    return codes, figures


def main(arguments=None):
    parser = argparse.ArgumentParser(description="cost and accuracy of a run against a tight reference")
    parser.add_argument("run", help="folder of the run: run.log, codes.txt and decide.txt")
    parser.add_argument("reference", help="folder of the reference run")
    parser.add_argument("--high", type=float, default=1.8, help="logic high level in volts")
    options = parser.parse_args(arguments)

    print(f"comparing {options.run} with {options.reference}")
    codes, figures = compare(options.run, options.reference, options.high)
    print("codes of the run:       " + " ".join(f"{code:3d}" for code in codes[0]))
    print("codes of the reference: " + " ".join(f"{code:3d}" for code in codes[1]))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
