"""krelog model benches: wide-range sweep and agreement with the transistors"""

import argparse
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import decks  # noqa: E402

ROOT = decks.ROOT
MEASURE = ROOT / "measure"
SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
             "set ngbehavior=hsa", f"setcs sourcepath = ( $sourcepath '{ROOT}' )"]
STD_CELLS = "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# A model whose trials miss the transistor trials by more than the step limit predicts nothing
FIT_RESIDUAL_MAX_LSB = 0.5


def environment(name):
    """A variable signoff sets, or a clear stop."""
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"model bench error: {name} is not set; run it through signoff sim")
    return value


def block_deck(source, header, netlist, extra=""):
    """A bench deck with the signoff header and cells in front of its body."""
    title, body = Path(source).read_text().split("\n", 1)
    return f"{title}\n.include {header}\n.include {netlist}\n{extra}{body}"


def complete_netlist(given, out):
    """The cells signoff gives, with every other krelog cell from build/netlist."""
    text = given.read_text()
    present = set(re.findall(r"^\.subckt\s+(\S+)", text, re.M | re.I))
    added = []
    for path in sorted((ROOT / "build" / "netlist").glob("krelog_*.spice")):
        if path.stem not in present:
            text += "\n" + path.read_text()
            added.append(path.stem)
    if not added and not present:
        raise SystemExit(f"model bench error: no cells in {given} or build/netlist")
    print(f"cells from signoff: {' '.join(sorted(present))}; from build/netlist: {' '.join(added)}")
    out.write_text(text)
    return out


def ngspice(deck, folder):
    """Run one deck in batch mode, one thread; returns (name, seconds, failure or None)."""
    log = folder / (deck.stem + ".log")
    start = time.monotonic()
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out,
                                stderr=subprocess.STDOUT)
    seconds = time.monotonic() - start
    text = log.read_text(errors="replace")
    failure = None
    if result.returncode != 0:
        failure = f"ngspice exit {result.returncode}"
    elif re.search(r"^\s*Error|simulation\(s\) aborted|timestep too small", text, re.M | re.I):
        failure = "ngspice reported an error"
    return deck.stem, seconds, failure


def run(command, folder, log_name):
    """A measurement or model step, echoed, stopped on failure."""
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / log_name).write_text(result.stdout + result.stderr)
    print(result.stdout, end="")
    if result.returncode != 0:
        print(result.stderr, end="", file=sys.stderr)
        raise SystemExit(f"model bench error: {Path(command[1]).name} failed")
    return result.stdout


def model_sweep(folder, levels, out):
    """tb_model over a levels file with the corner's parameters."""
    image = folder / "tb_model.vvp"
    if not image.exists():
        subprocess.run(["iverilog", "-g2012", "-I", str(folder), "-s", "tb_model", "-o", str(image),
                        str(ROOT / "rtl" / "krelog_seq.sv"), str(ROOT / "model" / "krelog_adc_model.sv"),
                        str(ROOT / "model" / "tb_model.sv")], check=True)
    with open(out, "w") as log:
        subprocess.run(["vvp", "-n", str(image), f"+levels={levels}"], cwd=folder, stdout=log, check=True)
    text = out.read_text()
    for name in ("model_missing", "model_phase_errors"):
        found = re.search(rf"^{name} = (\d+)", text, re.M)
        if not found or int(found.group(1)) != 0:
            raise SystemExit(f"model bench error: {out.name} reports {name} "
                             f"{found.group(1) if found else 'nothing'}")


def check_fit(params_log, sweep, corner):
    """Stop when the corner's own trials miss the model's per-trial split by more than the step limit."""
    residual = re.search(r"^trial_fit_residual_lsb = (\S+)", params_log.read_text(), re.M)
    error = re.search(r"^err_abs_max_lsb = (\S+)", sweep, re.M)
    if residual is None or error is None:
        raise SystemExit("model bench error: no fit residual or code error to check")
    if float(residual.group(1)) > FIT_RESIDUAL_MAX_LSB:
        raise SystemExit(f"model bench error: at {corner} the converter's own trials miss the model's ratio and "
                         f"charge split by {float(residual.group(1)):.2f} LSB (at most {FIT_RESIDUAL_MAX_LSB}), "
                         f"so the model stands for no circuit here; it would read {float(error.group(1)):.2f} LSB")


def main():
    parser = argparse.ArgumentParser(description="krelog model bench")
    parser.add_argument("bench", choices=["model", "agreement", "offset"])
    options = parser.parse_args()

    folder = Path(environment("SIGNOFF_DIR")).resolve()
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    high = float(environment("SIGNOFF_VDIG"))
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    folder.mkdir(parents=True, exist_ok=True)
    print(f"model bench '{options.bench}' at {corner} in {folder}")

    # Decks of the corner
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    cells = "" if STD_CELLS in Path(header).read_text() else \
        f".include {Path(environment('PDK_ROOT')) / 'sky130A' / STD_CELLS}\n"
    logic = decks.logic_include(folder / "logic_cosim.inc")
    header_text = Path(header).read_text() + cells
    (folder / "header.spice").write_text(header_text)
    header = folder / "header.spice"
    netlist = complete_netlist(Path(netlist), folder / "netlist.spice")
    benches = ROOT / "benches"
    jobs = {
        "follower": block_deck(benches / "model" / "follower.sp", header, netlist),
        "sampler": block_deck(benches / "model" / "sampler.sp", header, netlist),
        "comparator": block_deck(benches / "comparator.sp", header, netlist),
    }
    if options.bench != "offset":
        jobs["trials"] = decks.converter_deck(header, netlist, logic, "trials.txt", decks.TRIAL_LEVELS)
    if options.bench == "agreement":
        jobs["conv16"] = decks.converter_deck(header, netlist, logic, "conv16.txt")
    (folder / "probes.txt").write_text(" ".join(decks.PROBES) + "\n")
    paths = []
    for name, text in jobs.items():
        path = folder / f"{name}.sp"
        path.write_text(text)
        paths.append(path)

    # Transistor runs, one thread each, longest first
    print(f"running {len(paths)} ngspice decks")
    paths.sort(key=lambda path: path.stem not in ("conv16", "trials"))
    with ThreadPoolExecutor(max_workers=len(paths)) as pool:
        results = list(pool.map(lambda path: ngspice(path, folder), paths))
    failed = False
    for name, seconds, failure in results:
        print(f"  {name}: {seconds:.0f} s" + (f", FAILED: {failure}" if failure else ""))
        failed = failed or failure is not None
    if failed:
        raise SystemExit("model bench error: a transistor simulation failed, so no parameter is taken from it")

    # Untrimmed offset of one mismatch sample
    python = sys.executable
    if options.bench == "offset":
        run([python, str(MEASURE / "model_params.py"), "offset", "--follower", "follower.log",
             "--sampler", "sampler.log", "--comparator", "comparator.log"], folder, "offset.log")
        return

    # Parameters of the corner
    run([python, str(MEASURE / "model_params.py"), "corner", "--follower", "follower.log", "--sampler", "sampler.log",
         "--comparator", "comparator.log", "--trials", "trials.txt", "--probes", "probes.txt",
         "--high", str(high), "--out", "model_params.svh"], folder, "params.log")

    # Model over the wide range
    if options.bench == "model":
        run([python, str(MEASURE / "model_codes.py"), "levels", "levels.txt"], folder, "levels.log")
        model_sweep(folder, folder / "levels.txt", folder / "sweep.log")
        sweep = run([python, str(MEASURE / "model_codes.py"), "sweep", "sweep.log"], folder, "codes.log")
        check_fit(folder / "params.log", sweep, corner)
        return

    # Model at the transistor levels
    agree = [python, str(MEASURE / "model_codes.py"), "agree", "model16.log", "conv16.txt",
             "--probes", "probes.txt", "--high", str(high)]
    run(agree + ["--levels-out", "levels16.txt"], folder, "levels16.log")
    model_sweep(folder, folder / "levels16.txt", folder / "model16.log")
    run(agree, folder, "agree.log")


if __name__ == "__main__":
    main()
