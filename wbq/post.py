import os
import sys

import numpy as np

from wbq import measure

TONE_HZ = 1.59e6
TONE_PHASES = (0, 90, 180, 270)
FINAL_WINDOW = 2e-6
USAGE = "usage: python3 -m wbq.post BENCH [FOLDER], FOLDER defaulting to $SIGNOFF_DIR"
SMOOTH = 20e-9
KICK_WINDOW = 0.6e-6
HP_PEAK_TOP = 100e6
THD_SWEEP_MVPP = (150, 200, 250, 300, 350, 400, 500)


def say(name, value):
    print(f"{name} = {value:.6g}")


def ac(folder):
    table = measure.read_table(os.path.join(folder, "ac.dat"),
                               ["frequency", "mag(v(bp))", "mag(v(lp))", "mag(v(hp))"])
    freq = table["frequency"]
    centre, peak_db, quality = measure.bandpass(freq, table["mag(v(bp))"])
    say("fo_mhz", centre / 1e6)
    say("q", quality)
    say("bp_peak_db", peak_db)
    say("lp_pass_db", measure.gain_db(freq, table["mag(v(lp))"], centre / 10))
    say("lp_stop_db", measure.gain_db(freq, table["mag(v(lp))"], centre * 10))
    say("hp_pass_db", measure.gain_db(freq, table["mag(v(hp))"], centre * 10))
    say("hp_stop_db", measure.gain_db(freq, table["mag(v(hp))"], centre / 10))
    say("hp_peak_db", measure.peak_gain_db(freq, table["mag(v(hp))"], centre * 3, HP_PEAK_TOP))


def thd(folder):
    for name, figure in (("thd", "bp_thd_pct"), ("thd300", "bp_thd300_pct")):
        table = measure.read_table(os.path.join(folder, f"{name}.dat"), ["time", "v(bp)"])
        say(figure, measure.thd_percent(table["time"], table["v(bp)"], TONE_HZ, periods=8))


def thd_sweep(folder):
    amplitudes, values = [], []
    for mvpp in THD_SWEEP_MVPP:
        table = measure.read_table(os.path.join(folder, f"thd_{mvpp}.dat"), ["time", "v(bp)"])
        value = measure.thd_percent(table["time"], table["v(bp)"], TONE_HZ, periods=8)
        say(f"bp_thd_{mvpp}mvpp_pct", value)
        amplitudes.append(mvpp)
        values.append(value)
    say("thd_1pct_mvpp", measure.amplitude_at(amplitudes, values, 1.0))


def tone_off_ready(path, vdd):
    """READY against the bias current in a tone-off run, over every release.

    The first release is the aborted one. Prints the fault count and each
    release's delay and margin, and returns the lists of delays and margins.
    """
    second = measure.read_table(path, ["time", "v(pd)", "v(ready)", "i(vsup)"])
    grid, current = measure.smooth(second["time"], -second["i(vsup)"], SMOOTH)
    pd = np.interp(grid, second["time"], second["v(pd)"])
    ready = np.interp(grid, second["time"], second["v(ready)"])
    faults = []
    try:
        results = measure.ready_timing(grid, pd, ready, current, vdd, band=0.05,
                                       final_window=FINAL_WINDOW, aborted=(0,), guard=SMOOTH,
                                       faults=faults)
    except measure.MeasureError:
        if faults:
            say("ready_faults", len(faults))
        raise
    say("ready_faults", 0)
    margins = [entry["margin"] for entry in results if entry["margin"] is not None]
    delays = [entry["delay"] for entry in results if entry["delay"] is not None]
    for number, entry in enumerate(results):
        if entry["delay"] is not None:
            say(f"release{number}_ready_us", entry["delay"] * 1e6)
            say(f"release{number}_margin_us", entry["margin"] * 1e6)
    return delays, margins


def wake(folder, vdd):
    # Tone on: envelope settling of BP, worst of the tone phases.
    settles, delays = [], []
    for phase in TONE_PHASES:
        first = measure.read_table(os.path.join(folder, f"wake1_{phase}.dat"), ["time", "v(bp)", "v(pd)", "v(ready)"])
        time = first["time"]
        releases = measure.crossings(time, first["v(pd)"], vdd / 2, rising=False)
        if len(releases) == 0:
            raise measure.MeasureError(f"wake1_{phase}: PD is never released")
        release = releases[0]
        centres, spans = measure.envelope(time, first["v(bp)"], 1 / TONE_HZ, 2e-9)
        settle, final = measure.settle_time(centres, spans, release, 0.02, FINAL_WINDOW)
        ready_first = measure.crossings(time, first["v(ready)"], vdd / 2, rising=True)
        ready_first = ready_first[ready_first > release]
        if len(ready_first) == 0:
            raise measure.MeasureError(f"wake1_{phase}: no READY rise")
        delays.append(ready_first[0] - release)
        settles.append(settle)
        say(f"bp_settle_{phase}deg_us", settle * 1e6)
        say(f"bp_final_{phase}deg_mvpp", final * 1e3)
    settle = max(settles)
    say("bp_settle_us", settle * 1e6)

    # Tone off: READY against the bias current, over every release.
    off_delays, margins = tone_off_ready(os.path.join(folder, "wake2.dat"), vdd)
    delays += off_delays
    ready_us = max(delays) * 1e6
    say("ready_us", ready_us)
    say("ready_margin_us", min(margins) * 1e6)
    say("wake_us", max(ready_us, settle * 1e6))


def wake_ready(folder, vdd):
    # The wake bench's tone-off run alone, short enough for mismatch samples.
    delays, margins = tone_off_ready(os.path.join(folder, "wake_ready.dat"), vdd)
    say("ready_us", max(delays) * 1e6)
    say("ready_margin_us", min(margins) * 1e6)


def supply(folder):
    table = measure.read_table(os.path.join(folder, "supply.dat"), ["time", "i(vsup)", "v(pd)"])
    time, current = table["time"], -table["i(vsup)"]
    release = float(os.environ.get("WBQ_RELEASE", "4e-6"))

    def mean(start, stop):
        grid, samples = measure.resample(time, current, start, stop, 1000)
        return float(samples.mean())

    say("idd_pd_na", mean(release - 1e-6, release) * 1e9)
    say("idd_pd_drift_na", (mean(release - 0.2e-6, release) - mean(release - 1e-6, release - 0.8e-6)) * 1e9)
    say("idd_active_ma", mean(time[-1] - 1e-6, time[-1]) * 1e3)


def offset(folder):
    table = measure.read_table(os.path.join(folder, "offset.dat"), ["time", "v(lp)", "v(vcm)"])
    time = table["time"]
    grid, difference = measure.resample(time, table["v(lp)"] - table["v(vcm)"], time[-1] - 1e-6, time[-1], 1000)
    value = float(difference.mean())
    say("lp_offset_signed_mv", value * 1e3)
    say("lp_offset_mv", abs(value) * 1e3)


def hold_end(folder, vdd):
    columns = ["time", "v(pd)", "v(xdut.pdb)", "v(xdut.xfilter.a)", "v(lp)", "v(vcm)"]
    table = measure.read_table(os.path.join(folder, "release.dat"), columns)
    time = table["time"]
    releases = measure.crossings(time, table["v(pd)"], vdd / 2, rising=False)
    if len(releases) != 1:
        raise measure.MeasureError(f"PD is released {len(releases)} times, once expected")
    rise, kick = measure.hold_kick(time, table["v(xdut.pdb)"], [table["v(xdut.xfilter.a)"], table["v(lp)"]],
                                   table["v(vcm)"], vdd, KICK_WINDOW)
    say("hold_us", (rise - releases[0]) * 1e6)
    say("kick_signed_mv", kick * 1e3)
    say("kick_mv", abs(kick) * 1e3)


BENCHES = {"ac": ac, "thd": thd, "thd_sweep": thd_sweep, "supply": supply, "offset": offset}
SUPPLY_BENCHES = {"wake": wake, "wake_ready": wake_ready, "release": hold_end}  # these read SIGNOFF_VDD


def main(argv):
    if len(argv) < 2 or argv[1] not in {**BENCHES, **SUPPLY_BENCHES}:
        print(USAGE, file=sys.stderr)
        return 2
    folder = argv[2] if len(argv) > 2 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("no folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        if argv[1] in SUPPLY_BENCHES:
            SUPPLY_BENCHES[argv[1]](folder, float(os.environ["SIGNOFF_VDD"]))
        else:
            BENCHES[argv[1]](folder)
    except (measure.MeasureError, OSError, KeyError) as error:
        print(f"{argv[1]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
