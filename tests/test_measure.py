import math
from pathlib import Path

import numpy as np
import pytest

from wbq import measure
from wbq.measure import MeasureError


def biquad(freq, fo, q):
    s = 2j * math.pi * np.asarray(freq)
    w0 = 2 * math.pi * fo
    den = s**2 + s * w0 / q + w0**2
    return {"bp": s * w0 / q / den, "lp": w0**2 / den, "hp": s**2 / den}


def uneven_time(stop, step, seed=3):
    # ngspice steps are uneven, so the tests are too
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.3, 1.7, int(2 * stop / step))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= stop]


# AC RESPONSE

@pytest.mark.parametrize("fo, q", [(1.52e6, 1.0), (1.3e6, 0.86), (2.0e6, 2.5)])
def test_bandpass_recovers_fo_and_q(fo, q):
    freq = np.logspace(5, 8, 301)
    response = biquad(freq, fo, q)
    centre, peak_db, quality = measure.bandpass(freq, np.abs(response["bp"]))
    assert centre == pytest.approx(fo, rel=2e-3)
    assert quality == pytest.approx(q, rel=5e-3)
    assert peak_db == pytest.approx(0.0, abs=0.02)


def test_lowpass_and_highpass_gains():
    fo = 1.5e6
    freq = np.logspace(5, 8, 301)
    response = biquad(freq, fo, 1.0)
    # at a decade off fo with Q = 1, |1 - 0.01 + 0.1j| gives 0.043 dB in band and -39.957 dB out
    assert measure.gain_db(freq, np.abs(response["lp"]), fo / 10) == pytest.approx(0.043, abs=0.005)
    assert measure.gain_db(freq, np.abs(response["lp"]), 10 * fo) == pytest.approx(-39.957, abs=0.02)
    assert measure.gain_db(freq, np.abs(response["hp"]), fo / 10) == pytest.approx(-39.957, abs=0.02)
    assert measure.gain_db(freq, np.abs(response["hp"]), 10 * fo) == pytest.approx(0.043, abs=0.005)


def test_bandpass_peak_at_sweep_edge_fails():
    freq = np.logspace(5, 6, 101)
    response = biquad(freq, 1.5e6, 1.0)
    with pytest.raises(MeasureError):
        measure.bandpass(freq, np.abs(response["bp"]))


def test_gain_outside_sweep_fails():
    freq = np.logspace(5, 7, 101)
    with pytest.raises(MeasureError):
        measure.gain_db(freq, np.ones_like(freq), 2e7)


# DISTORTION

def test_thd_of_known_harmonics():
    frequency = 1.59e6
    time = uneven_time(12 / frequency, 2e-9)
    phase = 2 * math.pi * frequency * time
    value = 1.0 + 0.1 * np.sin(phase) + 0.002 * np.sin(2 * phase + 0.3) + 0.001 * np.cos(3 * phase)
    expected = 100 * math.hypot(0.002, 0.001) / 0.1
    assert measure.thd_percent(time, value, frequency, periods=8) == pytest.approx(expected, rel=0.02)


def test_thd_of_clean_tone_is_small():
    frequency = 1.59e6
    time = uneven_time(10 / frequency, 1e-9)
    value = 0.1 * np.sin(2 * math.pi * frequency * time)
    assert measure.thd_percent(time, value, frequency, periods=8) < 0.02


def test_thd_on_truncated_waveform_fails():
    frequency = 1.59e6
    time = uneven_time(3 / frequency, 2e-9)
    with pytest.raises(MeasureError):
        measure.thd_percent(time, np.sin(2 * math.pi * frequency * time), frequency, periods=8)


# SETTLING

def test_envelope_settling_of_rising_tone():
    frequency = 1.59e6
    tau = 0.25e-6
    release = 0.5e-6
    time = uneven_time(10e-6, 2e-9)
    grow = np.where(time > release, 1 - np.exp(-(time - release) / tau), 0.0)
    value = 1.0 + 0.1 * grow * np.sin(2 * math.pi * frequency * time)
    centres, spans = measure.envelope(time, value, 1 / frequency, 2e-9)
    settle, final = measure.settle_time(centres, spans, release, 0.02, 2e-6)
    assert final == pytest.approx(0.2, rel=1e-3)
    # a centred one-period window reads the envelope half a period late at most
    assert settle == pytest.approx(tau * math.log(50), abs=0.6 / frequency)


def test_settle_time_sign_of_overshoot():
    time = np.linspace(0, 10e-6, 10001)
    value = 1 + 0.5 * np.exp(-time / 1e-6)
    settle, _ = measure.settle_time(time, value, 0.0, 0.02, 2e-6)
    assert settle == pytest.approx(1e-6 * math.log(25), rel=0.01)


def test_settle_final_window_too_long_fails():
    time = np.linspace(0, 2e-6, 101)
    with pytest.raises(MeasureError):
        measure.settle_time(time, np.ones_like(time), 0.5e-6, 0.02, 2e-6)


# READY TIMING

def wake_run(edges, ready_edges, settle, stop=10e-6, vdd=1.8):
    """PD, READY and a bias current that rises linearly over settle after each release."""
    time = np.linspace(0, stop, 20001)
    pd = np.full_like(time, vdd)
    bias = np.zeros_like(time)
    for release, rise in edges:
        on = (time >= release) & (time < rise)
        pd[on] = 0.0
        bias[on] = 1e-3 * np.minimum(1.0, (time[on] - release) / settle)
    ready = np.zeros_like(time)
    for up, down in ready_edges:
        ready[(time >= up) & (time < down)] = vdd
    return time, pd, ready, bias


def test_ready_margin_positive_and_negative():
    # bias is within 5% after 0.95 of 1 us; READY at 1.5 us then 0.5 us after release
    for ready_delay, expected in [(1.5e-6, 0.55e-6), (0.5e-6, -0.45e-6)]:
        time, pd, ready, bias = wake_run([(1e-6, 20e-6)], [(1e-6 + ready_delay, 20e-6)], 1e-6)
        (entry,) = measure.ready_timing(time, pd, ready, bias, 1.8)
        assert entry["delay"] == pytest.approx(ready_delay, abs=2e-9)
        assert entry["margin"] == pytest.approx(expected, abs=2e-9)


def test_worst_margin_in_both_orders():
    margins = []
    for first, second in [(0.6e-6, 0.3e-6), (0.3e-6, 0.6e-6)]:
        edges = [(1e-6, 4e-6), (4.05e-6, 20e-6)]
        ready_edges = [(1e-6 + 1e-6 + first, 4e-6), (4.05e-6 + 1e-6 + second, 20e-6)]
        time, pd, ready, bias = wake_run(edges, ready_edges, 1e-6)
        results = measure.ready_timing(time, pd, ready, bias, 1.8)
        margins.append(min(entry["margin"] for entry in results))
    assert margins[0] == pytest.approx(margins[1], abs=2e-9)
    assert margins[0] == pytest.approx(0.35e-6, abs=2e-9)


def test_guard_keeps_smoothed_pd_edge_out_of_the_margin():
    # the smoothed bias falls 10 ns ahead of each PD rise; the guard stops the search there
    edges = [(1e-6, 4e-6), (4.05e-6, 20e-6)]
    ready_edges = [(2.5e-6, 4e-6), (5.55e-6, 20e-6)]
    time, pd, ready, bias = wake_run(edges, ready_edges, 1e-6)
    grid, smoothed = measure.smooth(time, bias, 20e-9)
    pd = np.interp(grid, time, pd)
    ready = np.interp(grid, time, ready)
    results = measure.ready_timing(grid, pd, ready, smoothed, 1.8, guard=20e-9)
    assert [entry["margin"] for entry in results] == pytest.approx([0.55e-6, 0.55e-6], abs=15e-9)
    unguarded = measure.ready_timing(grid, pd, ready, smoothed, 1.8)
    assert min(entry["margin"] for entry in unguarded) < 0


def test_ready_stuck_high_through_pd_pulse_fails():
    edges = [(1e-6, 4e-6), (4.05e-6, 20e-6)]
    time, pd, ready, bias = wake_run(edges, [(2.5e-6, 20e-6)], 1e-6)
    with pytest.raises(MeasureError):
        measure.ready_timing(time, pd, ready, bias, 1.8)


def test_missing_ready_after_second_wake_fails():
    edges = [(1e-6, 4e-6), (4.05e-6, 20e-6)]
    time, pd, ready, bias = wake_run(edges, [(2.5e-6, 4e-6)], 1e-6)
    with pytest.raises(MeasureError):
        measure.ready_timing(time, pd, ready, bias, 1.8)


def test_ready_faults_are_counted_before_failing():
    # READY stuck high through the pulse, and no READY after the second release
    edges = [(1e-6, 4e-6), (4.05e-6, 20e-6)]
    time, pd, ready, bias = wake_run(edges, [(2.5e-6, 4.3e-6)], 1e-6)
    faults = []
    with pytest.raises(MeasureError):
        measure.ready_timing(time, pd, ready, bias, 1.8, faults=faults)
    assert len(faults) == 2
    assert "high at release 1" in faults[0] and "no READY rise after release 1" in faults[1]


def test_aborted_release_needs_no_ready():
    edges = [(1e-6, 1.5e-6), (1.55e-6, 20e-6)]
    time, pd, ready, bias = wake_run(edges, [(3.5e-6, 20e-6)], 1e-6)
    results = measure.ready_timing(time, pd, ready, bias, 1.8, aborted=(0,))
    assert results[0]["delay"] is None
    assert results[1]["delay"] == pytest.approx(1.95e-6, abs=2e-9)
    with pytest.raises(MeasureError):
        measure.ready_timing(time, pd, ready, bias, 1.8)


def test_ready_before_any_release_fails():
    time, pd, ready, bias = wake_run([(1e-6, 20e-6)], [(0.2e-6, 20e-6)], 1e-6)
    with pytest.raises(MeasureError):
        measure.ready_timing(time, pd, ready, bias, 1.8)


# READING

def test_read_table(tmp_path):
    path = tmp_path / "good.dat"
    path.write_text(" time v(bp)\n 0 1.0\n 1e-9 1.1\n 2e-9 1.2\n")
    table = measure.read_table(path, ["time", "v(bp)"])
    assert table["v(bp)"][2] == pytest.approx(1.2)


@pytest.mark.parametrize("text", [
    " time v(bp)\n 0 1.0\n 1e-9 1.1\n 2e-9\n",
    " time v(bp)\n 0 1.0\n 1e-9 nan\n 2e-9 1.2\n",
    " time v(bp)\n 0 1.0\n 1e-9 1.1x\n 2e-9 1.2\n",
    " time v(bp)\n 0 1.0\n 0 1.1\n 2e-9 1.2\n",
    " time v(bp)\n 0 1.0\n",
])
def test_read_table_garbled_fails(tmp_path, text):
    path = tmp_path / "bad.dat"
    path.write_text(text)
    with pytest.raises(MeasureError):
        measure.read_table(path)


def test_read_table_missing_column_fails(tmp_path):
    path = tmp_path / "short.dat"
    path.write_text(" time v(bp)\n 0 1.0\n 1e-9 1.1\n 2e-9 1.2\n")
    with pytest.raises(MeasureError):
        measure.read_table(path, ["time", "v(lp)"])


# END OF THE Z HOLD

def hold_run(kick, kick_at, pdb_at=1e-6, stop=2.5e-6):
    time = uneven_time(stop, 2e-9)
    pdb = np.where(time > pdb_at, 1.8, 0.0)
    vcm = np.full_like(time, 1.0)
    bump = kick * np.exp(-((time - kick_at) / 50e-9) ** 2)
    return time, pdb, vcm + bump, vcm - 0.3 * bump, vcm


def test_hold_kick_after_pdb_keeps_its_sign():
    time, pdb, a, lp, vcm = hold_run(-0.005, 1.2e-6)
    rise, kick = measure.hold_kick(time, pdb, [a, lp], vcm, 1.8, 0.6e-6)
    assert rise == pytest.approx(1e-6, abs=4e-9)
    assert kick == pytest.approx(-0.005, rel=0.02)


def test_hold_kick_ignores_the_held_phase():
    time, pdb, a, lp, vcm = hold_run(0.05, 0.6e-6)
    rise, kick = measure.hold_kick(time, pdb, [a, lp], vcm, 1.8, 0.6e-6)
    assert abs(kick) < 1e-4


def test_hold_kick_without_pdb_rise_fails():
    time, pdb, a, lp, vcm = hold_run(0.005, 1.2e-6, pdb_at=3e-6)
    with pytest.raises(MeasureError):
        measure.hold_kick(time, pdb, [a, lp], vcm, 1.8, 0.6e-6)


def test_hold_kick_window_past_the_end_fails():
    time, pdb, a, lp, vcm = hold_run(0.005, 2.2e-6, pdb_at=2.1e-6)
    with pytest.raises(MeasureError):
        measure.hold_kick(time, pdb, [a, lp], vcm, 1.8, 0.6e-6)


# RAWFILES

CASES = Path(__file__).parent / "cases"


def test_read_raw_gives_each_vector():
    raw = measure.read_raw(CASES / "noise_parts_raw.txt")
    assert list(raw["frequency"]) == [1e4, 1e5, 1e6]
    assert raw["onoise_spectrum"][2] == pytest.approx(2.5e-9)
    assert raw["onoise_r.xd.xrm1.rbody"][0] == pytest.approx(4e-9)


def test_read_raw_refuses_a_short_file(tmp_path):
    text = (CASES / "noise_parts_raw.txt").read_text().splitlines()
    path = tmp_path / "short.raw"
    path.write_text("\n".join(text[:-3]) + "\n")
    with pytest.raises(MeasureError, match="values"):
        measure.read_raw(path)


def test_read_raw_refuses_a_garbled_value(tmp_path):
    text = (CASES / "noise_parts_raw.txt").read_text().replace("2.5000000000000001e-09", "2.5e-0x")
    path = tmp_path / "garbled.raw"
    path.write_text(text)
    with pytest.raises(MeasureError):
        measure.read_raw(path)


def test_read_raw_refuses_a_missing_header(tmp_path):
    text = (CASES / "noise_parts_raw.txt").read_text().replace("No. Points: 3\n", "")
    path = tmp_path / "headless.raw"
    path.write_text(text)
    with pytest.raises(MeasureError, match="count"):
        measure.read_raw(path)


# THD AGAINST AMPLITUDE

def test_amplitude_at_finds_a_cubic_crossing():
    # third-order THD grows as the square of the amplitude
    amplitudes = [150, 200, 250, 300, 350]
    thd = [0.5 * (a / 200) ** 2 for a in amplitudes]
    assert measure.amplitude_at(amplitudes, thd, 1.0) == pytest.approx(200 * math.sqrt(2), rel=1e-9)


def test_amplitude_at_takes_the_first_crossing():
    assert measure.amplitude_at([100, 200, 300, 400], [0.5, 2.0, 0.8, 3.0], 1.0) == pytest.approx(141.42, rel=1e-4)


@pytest.mark.parametrize("amplitudes, thd", [
    ([100, 200], [1.2, 3.0]),
    ([100, 200], [0.2, 0.4]),
    ([200, 100], [0.5, 2.0]),
    ([100], [0.5]),
    ([100, 200], [0.0, 2.0]),
])
def test_amplitude_at_refuses_a_sweep_without_a_crossing(amplitudes, thd):
    with pytest.raises(MeasureError):
        measure.amplitude_at(amplitudes, thd, 1.0)
