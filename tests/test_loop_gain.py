"""Follower phase margin from a multi-tone transient"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "measure"))
import loop_gain  # noqa: E402
from printed import figures  # noqa: E402

TONES = [4e6, 7e6, 11.5e6, 17.5e6, 25.5e6, 38e6, 58.5e6, 91e6, 139.5e6]
AMPLITUDE = 0.2e-3
START, SPAN = 1e-6, 2e-6


def two_pole(frequency, unity, pole):
    """Loop gain with an integrator crossing at unity and a second pole."""
    s = 2j * np.pi * frequency
    return 2 * np.pi * unity / s / (1 + s / (2 * np.pi * pole))


def exact_margin(unity, pole):
    """Crossover and phase margin of two_pole, in closed form."""
    ratio = (unity / pole) ** 2
    crossover = pole * np.sqrt((np.sqrt(1 + 4 * ratio) - 1) / 2)
    return crossover, 90 - np.degrees(np.arctan(crossover / pole))


def waves(time, level, loop, modulation=0.0, ripple=1e-3):
    """FIN with the tones and F through H = T / (1 + T), plus a pump ripple on F at 5 MHz harmonics.

    The pump can also modulate the tones in F by the given depth.
    """
    fin = np.full_like(time, level)
    out = np.full_like(time, level + 0.1e-3)
    gain = 1 + modulation * np.cos(2 * np.pi * 5e6 * time)
    for frequency in TONES:
        response = loop(frequency) / (1 + loop(frequency))
        phase = 2 * np.pi * frequency * (time - 0.72e-6)
        fin += AMPLITUDE * np.sin(phase)
        out += AMPLITUDE * abs(response) * np.sin(phase + np.angle(response)) * gain
    for harmonic in range(1, 21):
        out += ripple / harmonic * np.cos(2 * np.pi * 5e6 * harmonic * time + harmonic)
    return fin, out


def write_run(path, cases, lead=0.0, modulation=0.0, steps=(0.05e-9, 0.2e-9)):
    """A wrdata file with one scale and a header, on an uneven time grid like a transient's.

    A lead before the window carries a copy step on F that the window must leave out.
    """
    generator = np.random.default_rng(1)
    first = START - lead
    time = first + np.cumsum(generator.uniform(*steps, size=int((SPAN + lead) / steps[0])))
    time = np.concatenate([[first], time[time < START + SPAN], [START + SPAN]])
    names, columns = ["time"], [time]
    for case, (level, loop) in cases.items():
        fin, out = waves(time, level, loop, modulation)
        out[time < START - 0.1e-6] -= 0.5
        names += [f"v(fin_{case})", f"f_{case}"]
        columns += [fin, out]
    np.savetxt(path, np.column_stack(columns), header=" ".join(names), comments="")
    return path


def test_known_margins(tmp_path, capsys):
    print("checking two loops of known crossover and phase margin, with pump ripple on F")
    loops = {"fast": (45e6, 60e6), "slow": (12e6, 40e6)}
    cases = {name: (0.8, lambda f, u=unity, p=pole: two_pole(f, u, p)) for name, (unity, pole) in loops.items()}
    cases["fast"] = (8e-3, cases["fast"][1])
    loop_gain.main([str(write_run(tmp_path / "loop.txt", cases))])
    printed = figures(capsys.readouterr().out)
    for name, (unity, pole) in loops.items():
        crossover, phase_margin = exact_margin(unity, pole)
        assert printed[f"pm_{name}_deg"] == pytest.approx(phase_margin, abs=1.0)
        assert printed[f"ugf_{name}_mhz"] == pytest.approx(crossover / 1e6, rel=0.03)
    assert printed["pm_deg"] == pytest.approx(min(printed["pm_fast_deg"], printed["pm_slow_deg"]))
    assert printed["pm_fast_deg"] < printed["pm_slow_deg"] - 15


def test_negative_margin(tmp_path, capsys):
    print("checking that a third pole below crossover gives the negative margin it should")
    third = 15e6
    frequency = np.logspace(6, 9, 200001)
    loop = two_pole(frequency, 40e6, 20e6) / (1 + 1j * frequency / third)
    index = np.argmin(np.abs(np.abs(loop) - 1))
    expected = 180 + np.degrees(np.unwrap(np.angle(loop)))[index]
    cases = {"bad": (0.8, lambda f: two_pole(f, 40e6, 20e6) / (1 + 1j * f / third))}
    loop_gain.main([str(write_run(tmp_path / "loop.txt", cases))])
    printed = figures(capsys.readouterr().out)
    assert expected < 0
    assert printed["pm_deg"] == pytest.approx(expected, abs=1.0)
    assert printed["ugf_bad_mhz"] == pytest.approx(frequency[index] / 1e6, rel=0.03)


def test_window_start(tmp_path, capsys):
    print("checking that --start leaves out a copy before the window, and must lie inside the run")
    crossover, phase_margin = exact_margin(45e6, 60e6)
    path = write_run(tmp_path / "loop.txt", {"copy": (0.8, lambda f: two_pole(f, 45e6, 60e6))}, lead=0.2e-6)
    loop_gain.main([str(path), "--start", str(START)])
    printed = figures(capsys.readouterr().out)
    assert printed["pm_copy_deg"] == pytest.approx(phase_margin, abs=1.0)
    assert printed["ugf_copy_mhz"] == pytest.approx(crossover / 1e6, rel=0.03)
    with pytest.raises(SystemExit):
        loop_gain.main([str(path), "--start", "0"])


def test_pump_sidebands(tmp_path, capsys):
    print("checking the sidebands of a loop that the pump modulates, and that deep modulation fails")
    cases = {"ripple": (0.8, lambda f: two_pole(f, 45e6, 60e6))}
    loop_gain.main([str(write_run(tmp_path / "loop.txt", cases, modulation=0.05))])
    printed = figures(capsys.readouterr().out)
    assert printed["sideband_ripple_pct"] == pytest.approx(100 * 0.05 / np.sqrt(2), abs=0.2)
    assert printed["pm_ripple_deg"] == pytest.approx(exact_margin(45e6, 60e6)[1], abs=1.0)
    loop_gain.main([str(write_run(tmp_path / "loop.txt", cases, modulation=0.5))])
    printed = figures(capsys.readouterr().out)
    assert "pm_ripple_deg" not in printed and "pm_deg" not in printed


@pytest.mark.parametrize("content", ["", "time v(fin_a) f_a\n1 2\n", "time v(fin_a) f_a\n" + "1 2 x\n" * 200,
                                     "time v(fin_a) v(out)\n" + "1 2 3\n" * 200])
def test_bad_output_fails(tmp_path, content):
    print("checking that empty, short, garbled or unpaired output fails")
    path = tmp_path / "loop.txt"
    path.write_text(content)
    with pytest.raises(SystemExit) as failure:
        loop_gain.main([str(path)])
    assert failure.value.code != 0


def test_missing_output_fails(tmp_path):
    print("checking that a missing run fails")
    with pytest.raises(SystemExit):
        loop_gain.main([str(tmp_path / "loop.txt")])


def test_open_loop_fails(tmp_path, capsys):
    print("checking that no crossover among the tones, or F far from FIN, leaves pm_deg out")
    path = write_run(tmp_path / "loop.txt", {"ok": (0.8, lambda f: two_pole(f, 45e6, 60e6)),
                                             "slow": (0.8, lambda f: two_pole(f, 1e6, 60e6))})
    loop_gain.main([str(path)])
    printed = figures(capsys.readouterr().out)
    assert "pm_ok_deg" in printed and "pm_slow_deg" not in printed and "pm_deg" not in printed

    data = np.loadtxt(path, skiprows=1)[:, :3]
    data[:, 2] += 0.1
    np.savetxt(path, data, header="time fin_ok f_ok", comments="")
    loop_gain.main([str(path)])
    assert "pm_deg" not in figures(capsys.readouterr().out)


def test_auto_zero_offset(tmp_path, capsys):
    print("checking that the auto-zero loop may sit off FIN and a follow case may not")
    path = write_run(tmp_path / "loop.txt", {"az": (0.8, lambda f: two_pole(f, 10e6, 40e6)),
                                             "follow": (0.8, lambda f: two_pole(f, 45e6, 60e6))})
    data = np.loadtxt(path, skiprows=1)
    data[:, 2] += 10e-3
    data[:, 4] += 2e-3
    np.savetxt(path, data, header="time fin_az f_az fin_follow f_follow", comments="")
    loop_gain.main([str(path)])
    printed = figures(capsys.readouterr().out)
    assert printed["pm_az_deg"] == pytest.approx(exact_margin(10e6, 40e6)[1], abs=1.0)
    assert "pm_follow_deg" not in printed and "pm_deg" not in printed
