import math
from pathlib import Path

import numpy as np
import pytest

from wbq import post

CASES = Path(__file__).parent / "cases"


def figures(text):
    values = {}
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        values[name] = float(value)
    return values


def write_ac(folder, fo, q):
    freq = np.logspace(4, 8, 241)
    s = 2j * math.pi * freq
    w0 = 2 * math.pi * fo
    den = s**2 + s * w0 / q + w0**2
    columns = [freq, np.abs(s * w0 / q / den), np.abs(w0**2 / den), np.abs(s**2 / den), np.abs(s * w0 / q / den)]
    with open(folder / "ac.dat", "w") as handle:
        handle.write(" frequency mag(v(bp)) mag(v(lp)) mag(v(hp)) mag(v(bpn))\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.8e}" for value in row) + "\n")


def test_ac_figures(tmp_path, capsys):
    write_ac(tmp_path, 1.52e6, 0.95)
    assert post.main(["post", "ac", str(tmp_path)]) == 0
    values = figures(capsys.readouterr().out)
    assert values["fo_mhz"] == pytest.approx(1.52, rel=3e-3)
    assert values["q"] == pytest.approx(0.95, rel=5e-3)
    assert values["lp_stop_db"] == pytest.approx(-40, abs=0.3)
    assert values["hp_stop_db"] == pytest.approx(-40, abs=0.3)
    assert values["hp_peak_db"] == pytest.approx(20 * math.log10(9 / math.hypot(8, 3 / 0.95)), abs=0.02)


def test_hp_peak_finds_a_resonance(tmp_path, capsys):
    write_ac(tmp_path, 1.52e6, 0.95)
    table = np.loadtxt(tmp_path / "ac.dat", skiprows=1)
    freq = table[:, 0]
    table[:, 3] *= 1 + 1.5 * np.exp(-np.log(freq / 30e6) ** 2 / 0.02)
    np.savetxt(tmp_path / "ac.dat", table, header="frequency mag(v(bp)) mag(v(lp)) mag(v(hp)) mag(v(bpn))",
               comments=" ", fmt="%.8e")
    assert post.main(["post", "ac", str(tmp_path)]) == 0
    values = figures(capsys.readouterr().out)
    assert values["hp_peak_db"] > 7.5


def test_truncated_ac_fails(tmp_path, capsys):
    (tmp_path / "ac.dat").write_text((CASES / "ac_truncated.dat").read_text())
    assert post.main(["post", "ac", str(tmp_path)]) == 1
    assert "fields" in capsys.readouterr().err


def test_missing_file_fails(tmp_path):
    assert post.main(["post", "thd", str(tmp_path)]) == 1


def test_unknown_bench_fails(tmp_path):
    assert post.main(["post", "noise", str(tmp_path)]) == 2


def write_wake_ready(folder, ready_delays, vdd=1.62):
    # PD as in the wake_ready deck: an aborted release, then two that must reach READY;
    # the supply current rises linearly over 1 us after each release
    time = np.arange(0, 6.5e-6 + 1e-12, 2e-9)
    edges = [(0.5e-6, 0.95e-6), (1.0e-6, 3.5e-6), (3.55e-6, 20e-6)]
    pd = np.full_like(time, vdd)
    current = np.zeros_like(time)
    ready = np.zeros_like(time)
    for (release, rise), delay in zip(edges, [None] + list(ready_delays)):
        on = (time >= release) & (time < rise)
        pd[on] = 0.0
        current[on] = -0.55e-3 * np.minimum(1.0, (time[on] - release) / 1e-6)
        if delay is not None:
            ready[on & (time >= release + delay)] = vdd
    with open(folder / "wake_ready.dat", "w") as handle:
        handle.write(" time v(pd) v(ready) i(vsup)\n")
        for row in zip(time, pd, ready, current):
            handle.write(" ".join(f"{value:.8e}" for value in row) + "\n")


def test_wake_ready_figures(tmp_path, capsys, monkeypatch):
    write_wake_ready(tmp_path, [1.4e-6, 1.2e-6])
    monkeypatch.setenv("SIGNOFF_VDD", "1.62")
    assert post.main(["post", "wake_ready", str(tmp_path)]) == 0
    values = figures(capsys.readouterr().out)
    assert values["ready_faults"] == 0
    assert values["ready_us"] == pytest.approx(1.4, abs=0.005)
    # the current is within 5% after 0.95 us, so the worse margin is 1.2 - 0.95 us
    assert values["ready_margin_us"] == pytest.approx(0.25, abs=0.015)


def test_wake_ready_counts_a_missing_ready(tmp_path, capsys, monkeypatch):
    write_wake_ready(tmp_path, [None, 1.2e-6])
    monkeypatch.setenv("SIGNOFF_VDD", "1.62")
    assert post.main(["post", "wake_ready", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert figures(captured.out) == {"ready_faults": 1}
    assert "no READY rise after release 1" in captured.err
