import math

import numpy as np


class MeasureError(ValueError):
    """A waveform or table that can't give the figure asked for."""


# READING

def read_table(path, names=None):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of column name to array. Every line must hold one finite
    number a column, and the first column (the scale) must rise strictly.
    """
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two rows of data")
    header = lines[0]
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {' '.join(fields)}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: the scale column does not rise")
    table = {name: data[:, column] for column, name in enumerate(header)}
    for name in names or ():
        if name not in table:
            raise MeasureError(f"{path}: no column {name}")
    return table



def read_raw(path):
    """Read a real ASCII rawfile of ngspice (write with filetype=ascii).

    Returns a dict of vector name to array. The header must give the
    variable and point counts, and every point must hold one finite number a
    variable.
    """
    with open(path) as handle:
        lines = handle.read().splitlines()
    header = {}
    index = 0
    while index < len(lines) and lines[index].strip() != "Variables:":
        key, _, value = lines[index].partition(":")
        header[key.strip()] = value.strip()
        index += 1
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: no variable or point count in the header") from None
    if "complex" in header.get("Flags", ""):
        raise MeasureError(f"{path}: complex data, a real rawfile expected")
    names = [line.split()[1] for line in lines[index + 1:index + 1 + count] if len(line.split()) >= 2]
    index += 1 + count
    if len(names) != count or index >= len(lines) or lines[index].strip() != "Values:":
        raise MeasureError(f"{path}: the variable list is not {count} lines long")
    values = []
    for line in lines[index + 1:]:
        fields = line.split()
        if not fields:
            continue
        if len(fields) not in (1, 2):
            raise MeasureError(f"{path}: can't read the value line {line.strip()!r}")
        try:
            values.append(float(fields[-1]))
        except ValueError:
            raise MeasureError(f"{path}: not a number in {line.strip()!r}") from None
    if len(values) != count * points:
        raise MeasureError(f"{path}: {len(values)} values, {count * points} expected")
    data = np.array(values).reshape(points, count)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    return {name: data[:, column] for column, name in enumerate(names)}


# AC RESPONSE

def _interp_log(freq, value, at):
    if at < freq[0] or at > freq[-1]:
        raise MeasureError(f"{at:.4g} Hz lies outside the sweep {freq[0]:.4g} to {freq[-1]:.4g} Hz")
    return float(np.interp(math.log(at), np.log(freq), value))


def _crossing(x, y, level, start, step):
    """First crossing of level by y, walking from index start by step, in log x."""
    index = start
    while 0 <= index + step < len(y):
        a, b = y[index], y[index + step]
        if (a - level) * (b - level) <= 0 and a != b:
            fraction = (level - a) / (b - a)
            lx = math.log(x[index]) + fraction * (math.log(x[index + step]) - math.log(x[index]))
            return math.exp(lx)
        index += step
    raise MeasureError(f"the response never crosses {level:.4g} on that side of the peak")


def bandpass(freq, magnitude):
    """Centre frequency, peak gain and Q of a bandpass magnitude response.

    The centre is the peak, refined by a parabola in log frequency and dB,
    and Q is the centre over the bandwidth between the -3 dB points.
    """
    freq = np.asarray(freq, float)
    magnitude = np.asarray(magnitude, float)
    if freq.size < 5 or freq.size != magnitude.size:
        raise MeasureError("a bandpass response needs at least five points")
    db = 20 * np.log10(np.maximum(magnitude, 1e-30))
    peak = int(np.argmax(db))
    if peak == 0 or peak == len(db) - 1:
        raise MeasureError("the bandpass peak lies at the edge of the sweep")
    lx = np.log(freq[peak - 1:peak + 2])
    curve = np.polyfit(lx - lx[1], db[peak - 1:peak + 2], 2)
    offset = -curve[1] / (2 * curve[0]) if curve[0] < 0 else 0.0
    centre = math.exp(lx[1] + offset)
    peak_db = float(np.polyval(curve, offset))
    low = _crossing(freq, db, peak_db - 3.0103, peak, -1)
    high = _crossing(freq, db, peak_db - 3.0103, peak, 1)
    return centre, peak_db, centre / (high - low)


def gain_db(freq, magnitude, at):
    """Gain in dB at one frequency, interpolated in log frequency."""
    db = 20 * np.log10(np.maximum(np.asarray(magnitude, float), 1e-30))
    return _interp_log(np.asarray(freq, float), db, at)


def peak_gain_db(freq, magnitude, start, stop):
    """Highest gain in dB between two frequencies, both inside the sweep."""
    freq = np.asarray(freq, float)
    if start < freq[0] or stop > freq[-1] or start >= stop:
        raise MeasureError(f"the sweep covers {freq[0]:.4g} to {freq[-1]:.4g} Hz, "
                           f"not {start:.4g} to {stop:.4g} Hz")
    db = 20 * np.log10(np.maximum(np.asarray(magnitude, float), 1e-30))
    inside = (freq >= start) & (freq <= stop)
    ends = [_interp_log(freq, db, start), _interp_log(freq, db, stop)]
    return float(max(np.max(db[inside], initial=-np.inf), *ends))


# SAMPLING

def resample(time, value, start, stop, count):
    """Values at count evenly spaced points from start (stop excluded)."""
    time = np.asarray(time, float)
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"the waveform covers {time[0]:.4g} to {time[-1]:.4g} s, "
                           f"not {start:.4g} to {stop:.4g} s")
    grid = start + (stop - start) * np.arange(count) / count
    return grid, np.interp(grid, time, np.asarray(value, float))


# DISTORTION

def thd_percent(time, value, frequency, periods, harmonics=9, per_period=128):
    """THD of the last whole periods of a tone, harmonics 2 up to harmonics."""
    period = 1.0 / frequency
    stop = float(time[-1])
    start = stop - periods * period
    if periods < 1 or start < time[0]:
        raise MeasureError("the waveform is shorter than the periods asked for")
    _, samples = resample(time, value, start, stop, periods * per_period)
    spectrum = np.abs(np.fft.rfft(samples - samples.mean()))
    fundamental = spectrum[periods]
    if fundamental <= 0:
        raise MeasureError("no fundamental")
    bins = [periods * order for order in range(2, harmonics + 1) if periods * order < len(spectrum)]
    return 100.0 * math.sqrt(sum(spectrum[b] ** 2 for b in bins)) / fundamental


def amplitude_at(amplitudes, thd, level):
    """Amplitude at which THD first rises through level, log-log between points.

    The amplitudes must rise. THD at or over level at the first amplitude, or
    under it at the last, leaves the crossing outside the sweep and fails.
    """
    amplitudes = np.asarray(amplitudes, float)
    thd = np.asarray(thd, float)
    if len(amplitudes) < 2 or len(amplitudes) != len(thd) or np.any(np.diff(amplitudes) <= 0):
        raise MeasureError("a sweep needs two or more rising amplitudes, one THD each")
    if np.any(thd <= 0) or np.any(amplitudes <= 0):
        raise MeasureError("amplitudes and THD must be positive")
    if thd[0] >= level:
        raise MeasureError(f"THD is {thd[0]:.3g}% at the lowest amplitude, over {level}%")
    for index in range(1, len(thd)):
        if thd[index] >= level:
            a0, a1 = math.log(amplitudes[index - 1]), math.log(amplitudes[index])
            t0, t1 = math.log(thd[index - 1]), math.log(thd[index])
            return math.exp(a0 + (math.log(level) - t0) * (a1 - a0) / (t1 - t0))
    raise MeasureError(f"THD stays under {level}% up to {amplitudes[-1]:.4g}")


# SETTLING

def envelope(time, value, period, step):
    """Peak-to-peak over a one-period window centred on each point of a grid."""
    time = np.asarray(time, float)
    first, last = time[0] + period / 2, time[-1] - period / 2
    if last <= first:
        raise MeasureError("the waveform is shorter than one period")
    per_period = max(16, int(round(period / step)))
    grid, samples = resample(time, value, time[0], time[-1], int((time[-1] - time[0]) / period * per_period))
    half = per_period // 2
    centres, spans = [], []
    for index in range(half, len(samples) - half):
        window = samples[index - half:index + half + 1]
        centres.append(grid[index])
        spans.append(window.max() - window.min())
    return np.array(centres), np.array(spans)


def last_outside(time, value, final, band, start=None, stop=None):
    """Last time in [start, stop] at which value lies more than band * |final| from final."""
    time = np.asarray(time, float)
    value = np.asarray(value, float)
    start = time[0] if start is None else start
    stop = time[-1] if stop is None else stop
    keep = (time >= start) & (time <= stop)
    if not np.any(keep):
        raise MeasureError("no samples in the interval")
    outside = np.abs(value[keep] - final) > band * abs(final)
    if not np.any(outside):
        return start
    return float(time[keep][np.nonzero(outside)[0][-1]])


def settle_time(time, value, release, band, final_window):
    """Delay from release until value last lies outside band of its final value.

    The final value is the mean over the last final_window seconds.
    """
    time = np.asarray(time, float)
    value = np.asarray(value, float)
    if time[-1] - final_window <= release:
        raise MeasureError("the final window reaches back past the release")
    tail = time >= time[-1] - final_window
    final = float(value[tail].mean())
    if final == 0:
        raise MeasureError("the final value is zero")
    return last_outside(time, value, final, band, release) - release, final


def smooth(time, value, width, step=1e-9):
    """Running mean over width, on an even grid of step."""
    count = int((time[-1] - time[0]) / step)
    grid, samples = resample(time, value, time[0], time[0] + count * step, count)
    points = max(1, int(round(width / step)))
    kernel = np.ones(points) / points
    return grid, np.convolve(samples, kernel, mode="same")


# READY TIMING

def crossings(time, value, level, rising):
    """Times at which value crosses level in one direction, linearly interpolated."""
    time = np.asarray(time, float)
    value = np.asarray(value, float)
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    a, b = value[index], value[index + 1]
    return time[index] + (level - a) / (b - a) * (time[index + 1] - time[index])


def ready_timing(time, pd, ready, bias, vdd, band=0.05, final_window=2e-6, aborted=(), guard=0.0,
                 faults=None):
    """READY delays and margins against the bias current, one entry a release.

    A release is PD falling through vdd/2. Its interval runs to the next PD
    rise or the end of the run. READY must be low at every release and must
    rise in every interval but those listed in aborted (indices of releases).
    The margin is the first READY rise less the last time in the whole
    interval, READY's rise included, that the bias current lies outside band
    of its final value, so an early READY gives a negative margin. The
    search for the bias stops guard seconds before the interval's end, so a
    smoothed bias that already sees the next PD rise is not counted.
    A READY that is high at a release, a missing READY rise and a READY rise
    with no release before it raise MeasureError. If faults is a list, each
    is described there first, so that the caller can print how many there were.
    Returns a list of dicts (release, end, delay or None, margin or None).
    """
    time = np.asarray(time, float)
    pd = np.asarray(pd, float)
    ready = np.asarray(ready, float)
    bias = np.asarray(bias, float)
    half = vdd / 2
    releases = crossings(time, pd, half, rising=False)
    rises = crossings(time, pd, half, rising=True)
    if len(releases) == 0:
        raise MeasureError("PD is never released")
    if pd[0] < half:
        raise MeasureError("the run must start in power-down")
    tail = time >= time[-1] - final_window
    if np.any(pd[tail] > half):
        raise MeasureError("PD is high in the final window")
    final = float(bias[tail].mean())
    ready_rises = crossings(time, ready, half, rising=True)
    results = []
    problems = []
    for number, release in enumerate(releases):
        later = rises[rises > release]
        end = float(later[0]) if len(later) else float(time[-1])
        if np.interp(release, time, ready) > half:
            problems.append(f"READY is high at release {number} ({release * 1e6:.3f} us)")
        inside = ready_rises[(ready_rises > release) & (ready_rises < end)]
        entry = {"release": float(release), "end": end, "delay": None, "margin": None}
        if len(inside):
            first = float(inside[0])
            entry["delay"] = first - release
            stop = max(first, end - guard)
            entry["margin"] = first - last_outside(time, bias, final, band, release, stop)
        elif number not in aborted:
            problems.append(f"no READY rise after release {number} ({release * 1e6:.3f} us)")
        results.append(entry)
    if len(ready_rises) > sum(r["delay"] is not None for r in results):
        problems.append("READY rises with no release before it")
    if faults is not None:
        faults.extend(problems)
    if problems:
        raise MeasureError("; ".join(problems))
    return results


# END OF THE Z HOLD

def hold_kick(time, pdb, nodes, reference, vdd, window):
    """Largest deviation of any node from reference in the window after PDB rises.

    PDB must rise once, after the start of the run and at least window
    before its end; the deviation keeps its sign (the one of larger size).
    Returns (rise time, deviation).
    """
    time = np.asarray(time, float)
    rises = crossings(time, pdb, vdd / 2, rising=True)
    if len(rises) != 1:
        raise MeasureError(f"PDB rises {len(rises)} times, once expected")
    rise = float(rises[0])
    if rise + window > time[-1]:
        raise MeasureError("the run ends inside the window after PDB rises")
    keep = (time >= rise) & (time <= rise + window)
    worst = 0.0
    for node in nodes:
        deviation = np.asarray(node, float)[keep] - np.asarray(reference, float)[keep]
        peak = float(deviation[np.argmax(np.abs(deviation))])
        if abs(peak) > abs(worst):
            worst = peak
    return rise, worst
