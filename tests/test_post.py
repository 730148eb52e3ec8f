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
