import math
from pathlib import Path

import numpy as np
import pytest

from wbq import measure, model

R = 10e3
C = 10e-12
F0 = 1 / (2 * math.pi * R * C)


def conveyor(pole_hz=None, f_hz=F0, cx=0.0):
    lag = 1.0 if pole_hz is None else 1 / (1 + 1j * f_hz / pole_hz)
    return {"alpha": [lag, -lag, lag], "rx": 0.0, "beta": 1.0, "cx": cx,
            "gz": 0.0, "cz": 0.0, "gy": [0.0, 0.0, 0.0], "cy": [0.0, 0.0, 0.0]}


def figures(pole_hz=None, r1=R, cx=0.0):
    return {"r1": r1, "r2": R, "r3": R, "r4": R, "c1": C, "c2": C,
            "cw_a": 0.0, "cw_lp": 0.0, "cw_d": 0.0, "cy_next": 0.0, "f_hz": F0,
            "conveyors": [conveyor(pole_hz, cx=cx) for _ in range(3)]}


# IDEAL CONVEYORS

@pytest.mark.parametrize("r1", [2e3, 4e3, 6e3, 10e3])
def test_ideal_conveyors_give_ideal_fo_and_q(r1):
    fo, q = model.fo_q_from_response(figures(r1=r1))
    assert fo == pytest.approx(F0, rel=1e-3)
    assert q == pytest.approx(R / r1, rel=1e-3)


def test_ideal_denominator_is_the_second_order_one():
    polynomial = model.denominator(figures())
    fo, q = model.filter_poles(polynomial, F0)
    assert fo == pytest.approx(F0, rel=1e-6)
    assert q == pytest.approx(1.0, rel=1e-6)


# FOLLOWER LAG
# A lag tau in the conveyors raises fo and Q by about 1/sqrt(1 - 2 w0 tau).

def test_one_pole_lag_raises_fo_and_q_by_its_amount():
    pole = 50e6
    tau = 1 / (2 * math.pi * pole)
    expected = 1 / math.sqrt(1 - 2 * (2 * math.pi * F0) * tau)
    fo, q = model.fo_q_from_response(figures(pole_hz=pole))
    assert fo / F0 == pytest.approx(expected, rel=2e-3)
    assert q == pytest.approx(expected, rel=1e-2)
    assert fo > F0 and q > 1


def test_lag_fitted_at_one_frequency_is_exact_there():
    value = 0.98 * np.exp(-0.2j)
    numerator, denominator = model.lag(value, 1e7)
    assert numerator(1e7j) / denominator(1e7j) == pytest.approx(value, rel=1e-12)
    numerator, denominator = model.lag(-value, 1e7)
    assert numerator(1e7j) / denominator(1e7j) == pytest.approx(-value, rel=1e-12)


# ROUTH-HURWITZ ON CZ

def stable_by_roots(polynomial):
    return bool(np.all(polynomial.roots().real < 0))


def test_node_d_pole_alone_never_fails():
    assert model.cz_bound(figures(), 2 * math.pi * F0) is None


def test_cz_above_the_bound_is_unstable_and_below_stable():
    lagging = figures(pole_hz=50e6)
    w_scale = 2 * math.pi * F0
    bound = model.cz_bound(lagging, w_scale)
    assert bound is not None
    for factor, stable in ((0.9, True), (1.1, False)):
        polynomial = model.denominator(lagging, cd=factor * bound)
        assert model.routh_hurwitz(polynomial, w_scale) is stable
        assert stable_by_roots(polynomial) is stable


def test_routh_hurwitz_agrees_with_roots():
    for roots in ([-1, -2, -3], [-1, 0.5, -3], [-1 + 2j, -1 - 2j, -0.1], [0.1 + 1j, 0.1 - 1j, -2]):
        polynomial = np.polynomial.Polynomial.fromroots(roots)
        assert model.routh_hurwitz(np.polynomial.Polynomial(polynomial.coef.real), 1.0) \
            is all(np.real(roots) < 0)


# BAD FIGURES

def test_missing_block_figure_fails():
    broken = figures()
    del broken["conveyors"][1]["cx"]
    with pytest.raises(model.ModelError, match="cx"):
        model.fo_q_from_response(broken)


@pytest.mark.parametrize("key, value", [("rx", float("nan")), ("beta", "1.0"), ("alpha", [1.0, -1.0])])
def test_garbled_block_figure_fails(key, value):
    broken = figures()
    broken["conveyors"][0][key] = value
    with pytest.raises(model.ModelError):
        model.fo_q_from_response(broken)


def test_missing_filter_figure_fails():
    broken = figures()
    del broken["c2"]
    with pytest.raises(model.ModelError, match="c2"):
        model.denominator(broken)


def test_garbled_block_table_fails():
    with pytest.raises(measure.MeasureError):
        model.read_complex("tests/cases/model_block_garbled.dat", "vx", "ir")


def test_missing_block_table_fails(tmp_path):
    with pytest.raises(OSError):
        model.read_complex(tmp_path / "y11.dat", "vx")


# NOISE

def spectra(en, iz):
    frequencies = np.logspace(4, 7, 61)
    return {"f_hz": frequencies, "en_x": np.full(61, en), "in_own": np.full(61, iz)}


def test_silent_conveyors_leave_the_resistors_alone():
    total, shares = model.bp_noise(figures(), spectra(0.0, 0.0), 27.0)
    assert shares["x"] == 0 and shares["z"] == 0
    assert total == pytest.approx(shares["resistors"], rel=1e-12)
    hot, _ = model.bp_noise(figures(), spectra(0.0, 0.0), 4 * 300.15 - 273.15)
    assert hot / total == pytest.approx(2.0, rel=1e-9)


def test_conveyor_noise_scales_with_its_density():
    _, once = model.bp_noise(figures(), spectra(40e-9, 4e-12), 27.0)
    _, twice = model.bp_noise(figures(), spectra(80e-9, 8e-12), 27.0)
    assert twice["x"] / once["x"] == pytest.approx(2.0, rel=1e-9)
    assert twice["z"] / once["z"] == pytest.approx(2.0, rel=1e-9)


def test_noise_outside_the_band_fails():
    narrow = spectra(40e-9, 4e-12)
    keep = narrow["f_hz"] < 1e5
    narrow = {key: value[keep] for key, value in narrow.items()}
    with pytest.raises(model.ModelError):
        model.bp_noise(figures(), narrow, 27.0)


# NOISE BY DEVICE CLASS

def test_device_noise_sums_each_device_once():
    raw = measure.read_raw(Path(__file__).parent / "cases" / "noise_parts_raw.txt")
    parts = model.device_noise(raw)
    assert set(parts) == {("xd", "xm1"), ("xd", "xrm1")}
    assert parts[("xd", "xm1")][2] == pytest.approx(1.5e-9 ** 2)
    assert parts[("xd", "xrm1")][2] == pytest.approx(2e-9 ** 2)


@pytest.mark.parametrize("nets, device, label", [
    (["p1", "Y1", "tail1", "VSS"], "sky130_fd_pr__nfet_01v8_lvt", "pairs"),
    (["tail2", "X", "p4", "VSS"], "sky130_fd_pr__nfet_01v8_lvt", "pairs"),
    (["VSS", "VSS", "VSS", "VSS"], "sky130_fd_pr__nfet_01v8_lvt", "other"),
    (["pc1", "pc1", "rq1", "VSS"], "sky130_fd_pr__nfet_01v8_lvt", "cascode_bias"),
    (["out", "pc1", "p1", "VSS"], "sky130_fd_pr__nfet_01v8_lvt", "pair_cascodes"),
    (["tail1", "VBN", "VSS", "VSS"], "sky130_fd_pr__nfet_01v8", "tails"),
    (["pref", "VBN", "VSS", "VSS"], "sky130_fd_pr__nfet_01v8", "standing_diode"),
    (["X", "preff", "ssx", "VDD"], "sky130_fd_pr__pfet_01v8", "sources"),
    (["pbd", "pbd", "sbd", "VDD"], "sky130_fd_pr__pfet_01v8", "source_filter"),
    (["nbs", "VBN", "VSS", "VSS"], "sky130_fd_pr__nfet_01v8", "source_filter"),
    (["dz", "out", "sdz", "VSS"], "sky130_fd_pr__nfet_01v8", "drivers"),
    (["vddg", "sm2", "VSS"], "sky130_fd_pr__res_high_po_5p73", "mirror_resistors"),
    (["vddg", "srp", "VSS"], "sky130_fd_pr__res_high_po", "standing_diode"),
    (["pref", "preff", "VSS"], "sky130_fd_pr__res_high_po", "source_filter"),
])
def test_device_class_from_nets(nets, device, label):
    assert model.device_class(nets, device) == label


def test_subckt_devices_reads_only_its_cell(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt other A B\nX1 A B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n"
                    ".subckt ddcc X Y1\nX7 p1 Y1 tail1 VSS sky130_fd_pr__nfet_01v8_lvt ad=1 w=5 l=5\n.ends\n")
    assert model.subckt_devices(path, "ddcc") == {"x7": (["p1", "Y1", "tail1", "VSS"], "sky130_fd_pr__nfet_01v8_lvt")}
    with pytest.raises(model.ModelError):
        model.subckt_devices(path, "missing")
