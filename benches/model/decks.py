"""Converter decks of the model benches"""

import argparse
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CONV16 = ROOT / "benches" / "conv16.sp"
FIXTURE = ROOT / "benches" / "converter.inc"

# Timing of benches/conv16.sp: the first level is held to 1.6 us, every later one for a conversion
FIRST_HOLD_NS = 1600.0
LEVEL_NS = 1200.0
EDGE_NS = 5.0
TAIL_NS = 2100.0

# The first conversion after reset is the wake conversion, so it is not given the 8 mV level.
TRIAL_LEVELS = [0.3, 0.008, 0.02, 0.06, 0.8]

PROBES = ["vin_src", "clk", "e_samp", "done", "dp", "dn", "e_load",
          "xadc.xcell.a", "xadc.xcell.b", "xadc.f", "xadc.fin", "xadc.vs"]
PROBES += [f"e_bf{bit}" for bit in range(7, -1, -1)]
PROBES += [f"e_tb{bit}" for bit in range(7, -1, -1)]
PROBES += [f"code{bit}" for bit in range(7, -1, -1)]


def level_source(levels):
    """PWL of the input source, held levels in the timing of conv16."""
    points = [f"0 {levels[0]:g}"]
    time = FIRST_HOLD_NS
    for level in levels[1:]:
        points.append(f"{time:.1f}n {points[-1].split()[-1]}")
        points.append(f"{time + EDGE_NS:.1f}n {level:g}")
        time += LEVEL_NS
    return "Vin vin_src 0\n+ PWL(" + " ".join(points) + ")", time + TAIL_NS - LEVEL_NS


def control(step, stop_ns, output):
    """Control block that saves the probes and writes them to the output file."""
    names = " ".join(PROBES)
    return "\n".join([
        ".control",
        "set num_threads=1",
        f"save {names}",
        f"tran {step} {stop_ns / 1000:.3f}u",
        f"wrdata {output} {names}",
        "rusage traniter trantime",
        ".endc",
        ".end",
        ""])


def converter_deck(header, netlist, logic, output, levels=None):
    """conv16 with the bench's own probes, its own levels if given, and the signoff header and cells."""
    text = CONV16.read_text()
    title, body = text.split("\n", 1)
    body = body.split(".control", 1)[0]
    fixture = FIXTURE.read_text()
    fixture = fixture.replace(".include spice/krelog_logic_cosim.inc", f".include {logic}")
    fixture = fixture.replace(".include spice/krelog_analog.spice",
                              f".include {ROOT / 'spice' / 'krelog_analog.spice'}")
    if body.count(".include benches/converter.inc") != 1:
        raise ValueError(f"{CONV16}: the converter fixture is not included once")
    body = body.replace(".include benches/converter.inc", fixture)
    transient = re.search(r"^tran\s+(\S+)\s+([0-9.]+)u\s*$", text, re.M)
    if transient is None:
        raise ValueError(f"{CONV16}: no transient line")
    step, stop_ns = transient.group(1), float(transient.group(2)) * 1000
    if levels is not None:
        source, stop_ns = level_source(levels)
        body, count = re.subn(r"^Vin vin_src 0\n\+ PWL\([^)]*\)", source, body, flags=re.M)
        if count != 1:
            raise ValueError(f"{CONV16}: input source not found")
        title = f"krelog model bench: converter at {len(levels)} levels for the trial errors"
    else:
        title = title + ", with the model bench's probes"
    return f"{title}\n.include {header}\n.include {netlist}\n{body}" + control(step, stop_ns, output)


def logic_include(path):
    """Copy of the logic wrapper with $ROOT resolved, because ngspice sees the path as written."""
    text = (ROOT / "spice" / "krelog_logic_cosim.inc").read_text().replace("$ROOT", str(ROOT))
    Path(path).write_text(text)
    return Path(path)


def main():
    parser = argparse.ArgumentParser(description="write the model bench's converter decks")
    parser.add_argument("--header", required=True)
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--out", required=True, type=Path)
    options = parser.parse_args()
    options.out.mkdir(parents=True, exist_ok=True)
    logic = logic_include(options.out.resolve() / "logic_cosim.inc")
    (options.out / "probes.txt").write_text(" ".join(PROBES) + "\n")
    (options.out / "trials.sp").write_text(
        converter_deck(options.header, options.netlist, logic, "trials.txt", TRIAL_LEVELS))
    (options.out / "conv16.sp").write_text(
        converter_deck(options.header, options.netlist, logic, "conv16.txt"))


if __name__ == "__main__":
    main()
