"""Device terminal voltages"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "measure"))
import device_v  # noqa: E402
from printed import figures  # noqa: E402

NETLIST = """* cell
.subckt rail CLK PD VNEG VDDA VSSA
XMA VSSA PD VNEG VNEG sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' mult=1 m=1
XMB Z CLK VDDA VDDA sky130_fd_pr__pfet_01v8 L=4 W=1 nf=1 mult=1 m=1
XMT VNEG Z DEEP DEEP sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=4 nf=1 mult=1 m=1
XC1 Z DEEP sky130_fd_pr__cap_mim_m3_1 W=32 L=32 MF=1 m=1
CW Z VSSA 30f m=1
.ends
"""

DECK = """rail bench
Xrail clk pda vneg vdda 0 rail
.end
"""

STEP = 1e-9
NAMES = ["clk", "pda", "vneg", "vdda", "xrail.z", "xrail.deep"]


def write_run(folder, levels, netlist=NETLIST, names=NAMES):
    """A fake run: PD high until 100 ns and again from 300 ns, each net a list of (time, volts) steps."""
    time = np.arange(0, 400e-9, STEP)
    columns = [time]
    for name in names:
        wave = np.zeros_like(time)
        for start, volts in levels.get(name, []):
            wave[time >= start] = volts
        columns.append(wave)
    with open(folder / "nodes.txt", "w") as stream:
        stream.write(" ".join(["time"] + [f"v({name})" if "." in name else name for name in names]) + "\n")
        np.savetxt(stream, np.column_stack(columns))
    (folder / "cells.spice").write_text(netlist)
    (folder / "run.sp").write_text(DECK)
    return folder


def run(folder, capsys):
    device_v.main([str(folder / "nodes.txt"), "--netlist", str(folder / "cells.spice"),
                   "--deck", str(folder / "run.sp"), "--instance", "xrail", "--high", "1.8"])
    out = capsys.readouterr().out
    return figures(out), out


def base():
    return {"pda": [(0, 1.8), (100e-9, 0), (300e-9, 1.8)], "vdda": [(0, 1.8)], "xrail.z": [(0, 1.8), (110e-9, -0.3)],
            "vneg": [(110e-9, -0.55), (320e-9, 0)], "xrail.deep": [(110e-9, -1.2), (320e-9, 0)]}


def test_known_gate_source(tmp_path, capsys):
    print("checking a gate-source voltage at power-down entry against its known value")
    levels = base()
    levels["vneg"] = [(110e-9, -0.55), (300e-9, -0.54), (330e-9, 0)]
    figure, out = run(write_run(tmp_path, levels), capsys)
    assert figure["device_v_max"] == pytest.approx(2.34, abs=1e-6)
    assert "XMA gate-source at 300.0 ns (entry)" in out
    assert figure["thick_v_max"] == pytest.approx(1.8, abs=1e-6)


def test_worst_device_either_order(tmp_path, capsys):
    print("checking the worse of two devices in both orders")
    for clk, vneg, worst in ((-0.3, -0.1, "XMB"), (-0.1, -0.3, "XMA")):
        levels = base()
        levels["clk"] = [(150e-9, clk)]
        levels["vneg"] = [(110e-9, -0.05), (250e-9, vneg), (320e-9, 0)]
        figure, out = run(write_run(tmp_path, levels), capsys)
        assert figure["device_v_max"] == pytest.approx(2.1, abs=1e-6)
        assert f"worst 1.8 V device: {worst}" in out


def test_body_forward_sign(tmp_path, capsys):
    print("checking the sign of a forward-biased body for an NMOS and a PMOS")
    levels = base()
    levels["xrail.z"] = [(0, 1.8), (110e-9, 2.3)]
    figure, out = run(write_run(tmp_path, levels), capsys)
    assert figure["junction_forward_max"] == pytest.approx(0.5, abs=1e-6)
    assert "XMB body to drain" in out
    levels = base()
    levels["xrail.z"] = [(0, 1.8), (110e-9, -0.3)]
    levels["xrail.deep"] = [(110e-9, -1.2), (200e-9, -0.05), (320e-9, 0)]
    figure, out = run(write_run(tmp_path, levels), capsys)
    assert figure["junction_forward_max"] == pytest.approx(0.5, abs=1e-6)
    assert "XMT body to drain" in out


def test_swapped_terminals(tmp_path, capsys):
    print("checking that a device with drain and source swapped reports another pair")
    swapped = NETLIST.replace("XMA VSSA PD VNEG VNEG", "XMA VNEG PD VSSA VNEG")
    levels = base()
    levels["vneg"] = [(110e-9, -0.55), (300e-9, -0.54), (330e-9, 0)]
    figure, out = run(write_run(tmp_path, levels, swapped), capsys)
    assert "XMA gate-drain at 300.0 ns (entry)" in out


def test_missing_net_fails(tmp_path, capsys):
    print("checking that an unsaved net, a missing file and a garbled line fail")
    folder = write_run(tmp_path, base(), names=NAMES[:-1])
    with pytest.raises(SystemExit, match="deep"):
        run(folder, capsys)
    folder = write_run(tmp_path, base())
    (folder / "nodes.txt").unlink()
    with pytest.raises(SystemExit, match="no simulation output"):
        run(folder, capsys)
    folder = write_run(tmp_path, base())
    lines = (folder / "nodes.txt").read_text().splitlines()
    lines[5] = lines[5].replace(lines[5].split()[2], "nan")
    (folder / "nodes.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(SystemExit, match="not numbers"):
        run(folder, capsys)
    lines[5] = lines[5].replace("nan", "1.2.3")
    (folder / "nodes.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(SystemExit, match="unreadable"):
        run(folder, capsys)
    folder = write_run(tmp_path, base(), NETLIST.replace("sky130_fd_pr__pfet_01v8 L=4", "nokit_pfet L=4"))
    with pytest.raises(SystemExit, match="no rating"):
        run(folder, capsys)
    folder = write_run(tmp_path, base(), NETLIST.replace(".ends", ""))
    with pytest.raises(SystemExit, match="no .ends"):
        run(folder, capsys)
