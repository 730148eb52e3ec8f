import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
from numpy.polynomial import Polynomial

from wbq import measure

ROOT = Path(__file__).resolve().parent.parent
BIQUAD = ROOT / "spice" / "biquad.spice"
R1_VALUES = (2e3, 4e3, 6e3, 10e3)
NOISE_BAND = (10e3, 10e6)
BOLTZMANN = 1.380649e-23
RUN_TIMEOUT_S = 900
CZ_SEARCH = 1e6
CZ_FLOOR = 1e-15
S = Polynomial([0.0, 1.0])


class ModelError(ValueError):
    """A block figure that is missing, garbled or unusable."""


# BLOCK FIGURES
# One conveyor, at the frequency the model is solved at. alpha holds the
# loaded y-to-x gain of each port (port 2 near -1), rx the x output
# resistance, beta the x-to-z current gain, cx the capacitance at x whose
# current reaches z (compensation, wires, the next stage and the x resistor's
# own), gz and cz the z output admittance, and gy and cy each y input's.

CONVEYOR_KEYS = ("alpha", "rx", "beta", "cx", "gz", "cz", "gy", "cy")
FILTER_KEYS = ("r1", "r2", "r3", "r4", "c1", "c2", "cw_a", "cw_lp", "cw_d", "cy_next", "f_hz")


def check_figures(figures):
    """Every figure the model needs, finite and of the right kind."""
    for key in FILTER_KEYS:
        value = figures.get(key)
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelError(f"filter figure {key} is missing or not a finite number: {value!r}")
    for key in ("r1", "r2", "r3", "r4", "c1", "c2", "f_hz"):
        if figures[key] <= 0:
            raise ModelError(f"filter figure {key} must be positive, not {figures[key]}")
    conveyors = figures.get("conveyors")
    if not isinstance(conveyors, (list, tuple)) or len(conveyors) != 3:
        raise ModelError("three conveyors' figures are needed")
    for number, conveyor in enumerate(conveyors, start=1):
        for key in CONVEYOR_KEYS:
            if key not in conveyor:
                raise ModelError(f"conveyor {number} has no figure {key}")
        for key in ("alpha", "gy", "cy"):
            ports = conveyor[key]
            if not isinstance(ports, (list, tuple)) or len(ports) != 3:
                raise ModelError(f"conveyor {number}: {key} needs one value a y port")
            for value in ports:
                if not isinstance(value, (int, float, complex)) or not np.isfinite(value):
                    raise ModelError(f"conveyor {number}: {key} holds {value!r}")
        for key in ("rx", "beta", "cx", "gz", "cz"):
            value = conveyor[key]
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ModelError(f"conveyor {number}: {key} is {value!r}")


def lag(value, w):
    """A complex gain at w as a one-pole lag (or a zero, for a lead).

    Returns the numerator and denominator polynomials of g0 / (1 + s tau),
    with g0 and tau chosen to give exactly value at s = jw.
    """
    tau = -math.tan(np.angle(value)) / w if abs(np.angle(value)) < math.pi / 2 else None
    if tau is None:
        # a gain near -1: the lag of its negative
        numerator, denominator = lag(-value, w)
        return -numerator, denominator
    gain = abs(value) * math.hypot(1.0, w * tau)
    if tau >= 0:
        return Polynomial([gain]), Polynomial([1.0, tau])
    # a lead, which a pole in the right half-plane must not stand for
    gain = abs(value) / math.hypot(1.0, w * tau)
    return Polynomial([gain, -gain * tau]), Polynomial([1.0])


def elements(figures, r1=None, cd=None):
    """The filter's elements as polynomials in s.

    Node A carries C1' (C1, its wire, Cz of DDCC1 and the y inputs of
    DDCC2 and DDCC3), node B (LP) C2' (C2, its wire, Cz of DDCC2, y2 of DDCC1
    and the next stage), and node D R1 with Cz of DDCC3 and y3 of DDCC1.
    Each x drives R' = R + Rx, and its z carries beta (ix + s Cx vx).
    """
    check_figures(figures)
    w = 2 * math.pi * figures["f_hz"]
    first, second, third = figures["conveyors"]
    r1 = figures["r1"] if r1 is None else r1

    c1p = figures["c1"] + figures["cw_a"] + first["cz"] + second["cy"][0] + third["cy"][1]
    g_a = first["gz"] + second["gy"][0] + third["gy"][1]
    c2p = figures["c2"] + figures["cw_lp"] + second["cz"] + first["cy"][1] + figures["cy_next"]
    g_b = second["gz"] + first["gy"][1]
    c_d = figures["cw_d"] + third["cz"] + first["cy"][2] if cd is None else cd
    g_d = 1.0 / r1 + third["gz"] + first["gy"][2]

    loads = (figures["r2"], figures["r3"], figures["r4"])
    parts = {
        "y_a": c1p * S + g_a,
        "y_b": c2p * S + g_b,
        "y_d": c_d * S + g_d,
        "c1p": c1p, "c2p": c2p, "c_d": c_d,
    }
    for number, (conveyor, load) in enumerate(zip(figures["conveyors"], loads), start=1):
        rp = load + conveyor["rx"]
        # z current per unit open-circuit x voltage
        parts[f"g{number}"] = conveyor["beta"] * (1 + conveyor["cx"] * load * S) / rp
        # loaded gains back to open-circuit tracking errors
        for port in range(3):
            open_gain = conveyor["alpha"][port] * rp / load
            parts[f"a{number}{port + 1}"] = lag(open_gain, w)
        parts[f"load{number}"] = load / rp
    return parts


# DENOMINATOR
# With VIN2 and VIN3 at VCM the node equations are
#   Y_A vA = G1 (a11 VIN1 + a12 vB + a13 vD)
#   Y_B vB = G2  a21 vA
#   Y_D vD = G3  a32 vA
# Each row is cleared of its tracking errors' denominators, so the
# determinant is the filter's full denominator with the conveyors' poles.

def node_matrix(parts):
    n12, d12 = parts["a12"]
    n13, d13 = parts["a13"]
    n21, d21 = parts["a21"]
    n32, d32 = parts["a32"]
    g1, g2, g3 = parts["g1"], parts["g2"], parts["g3"]
    zero = Polynomial([0.0])
    return [
        [parts["y_a"] * d12 * d13, -g1 * n12 * d13, -g1 * n13 * d12],
        [-g2 * n21, parts["y_b"] * d21, zero],
        [-g3 * n32, zero, parts["y_d"] * d32],
    ]


def determinant(matrix):
    (a, b, c), (d, e, f), (g, h, i) = matrix
    return a * (e * i - f * h) - b * (d * i - f * g) + c * (d * h - e * g)


def denominator(figures, r1=None, cd=None):
    return determinant(node_matrix(elements(figures, r1, cd)))


def filter_poles(polynomial, f_hint):
    """fo and Q of the complex pair nearest f_hint."""
    roots = polynomial.roots()
    pairs = [root for root in roots if root.imag > 0]
    if not pairs:
        raise ModelError("the denominator has no complex pair")
    target = 2 * math.pi * f_hint
    root = min(pairs, key=lambda r: abs(math.log(abs(r) / target)))
    return abs(root) / (2 * math.pi), abs(root) / (-2 * root.real) if root.real < 0 else -math.inf


def routh_hurwitz(polynomial, w_scale):
    """True if every root lies in the left half-plane.

    The variable is scaled by w_scale first, so that the coefficients are
    of one order. A zero in the first column counts as not stable.
    """
    coefficients = np.array([c * w_scale ** k for k, c in enumerate(polynomial.coef)])[::-1]
    coefficients = np.trim_zeros(coefficients, "f")
    if coefficients.size < 2:
        raise ModelError("the denominator has no roots to test")
    coefficients = coefficients / coefficients[0]
    if coefficients.size == 2:
        return coefficients[1] > 0
    width = (coefficients.size + 1) // 2
    rows = [np.zeros(width), np.zeros(width)]
    rows[0][:len(coefficients[0::2])] = coefficients[0::2]
    rows[1][:len(coefficients[1::2])] = coefficients[1::2]
    tiny = 1e-12 * np.max(np.abs(coefficients))
    for _ in range(coefficients.size - 2):
        upper, lower = rows[-2], rows[-1]
        if abs(lower[0]) <= tiny:
            return False
        row = np.zeros(width)
        row[:-1] = (lower[0] * upper[1:] - upper[0] * lower[1:]) / lower[0]
        rows.append(row)
    first = np.array([row[0] for row in rows])
    return bool(np.all(first > tiny))


def cz_bound(figures, w_scale):
    """The node D capacitance above which the denominator turns unstable.

    Returns None when it stays stable up to CZ_SEARCH times the present one.
    """
    present = elements(figures)["c_d"]
    base = denominator(figures, cd=0.0)
    slope = denominator(figures, cd=1.0) - base

    def stable(cd):
        return routh_hurwitz(base + cd * slope, w_scale)

    start = max(present, CZ_FLOOR)
    if not stable(start):
        return start
    low, high = start, start
    while stable(high):
        low, high = high, high * 2
        if high > CZ_SEARCH * start:
            return None
    for _ in range(60):
        middle = math.sqrt(low * high)
        if stable(middle):
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


# RESPONSE

def evaluate(item, s):
    if isinstance(item, tuple):
        return item[0](s) / item[1](s)
    if isinstance(item, Polynomial):
        return item(s)
    return item


def bandpass_response(figures, frequencies, r1=None):
    """BP (the x of DDCC2) per unit VIN1."""
    parts = elements(figures, r1)
    output = []
    for f in frequencies:
        value = evaluate_parts(parts, 2j * math.pi * f)
        matrix, drive = node_system(value)
        v_a = np.linalg.solve(matrix, drive)[0]
        output.append(value["a21"] * parts["load2"] * v_a)
    return np.array(output)


def evaluate_parts(parts, s):
    return {key: evaluate(item, s) for key, item in parts.items()}


def node_system(value):
    """The node equations at one frequency, unknowns vA, vB and vD."""
    matrix = np.array([
        [value["y_a"], -value["g1"] * value["a12"], -value["g1"] * value["a13"]],
        [-value["g2"] * value["a21"], value["y_b"], 0],
        [-value["g3"] * value["a32"], 0, value["y_d"]],
    ], dtype=complex)
    drive = np.array([value["g1"] * value["a11"], 0, 0], dtype=complex)
    return matrix, drive


def fo_q_from_response(figures, r1=None):
    frequencies = np.logspace(math.log10(0.3e6), math.log10(8e6), 600)
    magnitude = np.abs(bandpass_response(figures, frequencies, r1))
    centre, _, quality = measure.bandpass(frequencies, magnitude)
    return centre, quality


# NOISE
# Each conveyor adds en at its x and its own z current in; each of R2 to
# R4 adds 4kT/R through its x, which z copies, and R1 adds 4kT/R1 at D.

def bp_noise(figures, noise, temp_c, band=NOISE_BAND):
    """BP noise in Vrms over band, from the node equations.

    Returns the total and its parts: the conveyors' x noise, their z stages'
    own current noise, and the four resistors.
    """
    parts = elements(figures)
    kt4 = 4 * BOLTZMANN * (temp_c + 273.15)
    frequencies = noise["f_hz"]
    inside = (frequencies >= band[0] * 0.999) & (frequencies <= band[1] * 1.001)
    if frequencies[0] > band[0] * 1.001 or frequencies[-1] < band[1] * 0.999 \
            or np.count_nonzero(inside) < 10:
        raise ModelError("the noise spectra do not cover the band")
    density = {"x": [], "z": [], "resistors": []}
    for f, en, iz in zip(frequencies[inside], noise["en_x"][inside], noise["in_own"][inside]):
        value = evaluate_parts(parts, 2j * math.pi * f)
        matrix, _ = node_system(value)
        bp_from_a = value["a21"] * parts["load2"]

        def at_bp(node, source):
            drive = np.zeros(3, dtype=complex)
            drive[node] = source
            return bp_from_a * np.linalg.solve(matrix, drive)[0]

        # x noise of each conveyor reaches its z through x's load
        copy = [value[f"g{k}"] / parts[f"load{k}"] * en for k in (1, 2, 3)]
        # DDCC2's own x noise lies on BP as well
        x_power = abs(at_bp(0, copy[0])) ** 2 + abs(at_bp(2, copy[2])) ** 2 \
            + abs(en + at_bp(1, copy[1])) ** 2
        z_power = sum(abs(at_bp(node, iz)) ** 2 for node in (0, 1, 2))
        resistor_power = sum(abs(at_bp(node, source)) ** 2 for node, source in (
            (0, figures["conveyors"][0]["beta"] * math.sqrt(kt4 / figures["r2"])),
            (1, figures["conveyors"][1]["beta"] * math.sqrt(kt4 / figures["r3"])),
            (2, figures["conveyors"][2]["beta"] * math.sqrt(kt4 / figures["r4"])),
            (2, math.sqrt(kt4 / figures["r1"]))))
        density["x"].append(x_power)
        density["z"].append(z_power)
        density["resistors"].append(resistor_power)
    power = {key: np.trapezoid(np.array(values), frequencies[inside]) for key, values in density.items()}
    total = math.sqrt(sum(power.values()))
    return total, {key: math.sqrt(value) for key, value in power.items()}


# DECKS

def expand(path):
    """A deck's text with every .include $ROOT/... put in place."""
    lines = []
    for line in Path(path).read_text().splitlines():
        match = re.match(r"\s*\.include\s+\$ROOT/(\S+)", line, re.IGNORECASE)
        if match:
            lines.extend(expand(ROOT / match.group(1)).splitlines())
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


def compose(title, body, params=None):
    """A runnable deck: title, the corner's header and cells, then body."""
    lines = [f"* {title}",
             f".include {os.environ['SIGNOFF_HEADER']}",
             f".include {os.environ['SIGNOFF_NETLIST']}"]
    for name, value in (params or {}).items():
        lines.append(f".param {name}={value:.6g}")
    return "\n".join(lines) + "\n" + body


def run_deck(name, text, folder, marker):
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                                text=True, timeout=RUN_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise ModelError(f"{name}: ngspice timed out after {RUN_TIMEOUT_S} s") from None
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or marker not in result.stdout:
        tail = "".join((result.stdout + result.stderr).splitlines(keepends=True)[-15:])
        raise ModelError(f"{name}: ngspice failed (exit {result.returncode})\n{tail}")
    if re.search(r"^\s*error", result.stdout + result.stderr, re.IGNORECASE | re.MULTILINE):
        raise ModelError(f"{name}: ngspice reported an error, see {log}")


def read_complex(path, *names):
    """Complex columns NAME_re, NAME_im of a wrdata file, with its frequency."""
    columns = [f"{name}_{part}" for name in names for part in ("re", "im")]
    table = measure.read_table(path, columns)
    values = [table[f"{name}_re"] + 1j * table[f"{name}_im"] for name in names]
    return table["frequency"], values


# PASSIVES
# Sizes and wires are read from the filter's own netlist, so the model
# follows it.

def evaluate_size(text, params):
    text = text.strip("{}")
    for name, value in params.items():
        text = re.sub(rf"\b{name}\b", repr(value), text)
    if not re.fullmatch(r"[0-9eE.+\-*/() ]+", text):
        raise ModelError(f"can't read the size {text}")
    return float(eval(text))


def biquad_netlist(path=BIQUAD):
    params = {}
    sizes = {}
    wires = {}
    for line in Path(path).read_text().splitlines():
        line = line.split(";")[0].strip()
        match = re.match(r"\.param\s+(\w+)\s*=\s*(.+)$", line, re.IGNORECASE)
        if match:
            params[match.group(1)] = evaluate_size(match.group(2), params)
        if line.lower().startswith(".subckt biquad"):
            for name, value in re.findall(r"(\w+)=(\S+)", line):
                params[name] = float(value.lower().replace("k", "e3"))
        match = re.match(r"(X[RC]\d)\s+.*?\s(sky130\S+)\s+W=(\S+)\s+L=(\S+)$", line, re.IGNORECASE)
        if match:
            sizes[match.group(1).upper()[1:]] = (match.group(2), match.group(3), match.group(4))
        match = re.match(r"Cw_(\w+)\s+\S+\s+\S+\s+(\d+(?:\.\d+)?)f$", line)
        if match:
            wires[match.group(1).lower()] = float(match.group(2)) * 1e-15
    needed = {"R1", "R2", "R3", "R4", "C1", "C2"}
    if set(sizes) != needed or not {"a", "lp", "d", "hp", "bp", "bpn"} <= set(wires) or "r1" not in params:
        raise ModelError(f"{path}: can't find every passive and wire of the filter")
    return params, sizes, wires


def passives_deck(params, sizes):
    """Each passive alone, driven from its first end."""
    lines = ["vref vcm 0 {vcm}"]
    vectors = []
    items = {name: sizes[name] for name in ("R2", "R3", "R4", "C1", "C2")}
    for value in R1_VALUES:
        items[f"R1_{value / 1e3:g}k"] = sizes["R1"]
    for name, (model, width, length) in items.items():
        local = dict(params)
        if name.startswith("R1_"):
            local["r1"] = float(name[3:-1]) * 1e3
        width = evaluate_size(width, local)
        length = evaluate_size(length, local)
        tag = name.lower()
        lines.append(f"v{tag} n{tag} 0 dc {{vcm}} ac 1")
        if name.startswith("R"):
            lines.append(f"X{tag} n{tag} vcm 0 {model} W={width:.6g} L={length:.6g}")
        else:
            lines.append(f"X{tag} n{tag} 0 {model} W={width:.6g} L={length:.6g}")
        vectors.append(tag)
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "op",
              "ac lin 16 1meg 2.5meg"]
    for tag in vectors:
        lines.append(f"let {tag}_re = real(-i(v{tag}))")
        lines.append(f"let {tag}_im = imag(-i(v{tag}))")
    lines.append("wrdata passives.dat " + " ".join(f"{tag}_re {tag}_im" for tag in vectors))
    lines += ['echo "passives done"', ".endc", ".end"]
    return "\n".join(lines) + "\n", vectors


def read_passives(folder, vectors):
    frequency, values = read_complex(folder / "passives.dat", *vectors)
    return frequency, dict(zip(vectors, values))


# FILTER AC
# The ac bench's own circuit, with an ac sweep for each R1.

def filter_deck(r1_values):
    circuit = expand(ROOT / "benches" / "ac.sp")
    circuit = circuit[:circuit.lower().index(".control")]
    lines = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             "save v(bp)"]
    for value in r1_values:
        lines += [f"alterparam biquad r1 = {value:g}", "reset",
                  "op", "ac dec 200 300k 8meg", "let bp_mag = mag(v(bp))",
                  f"wrdata bp_{value / 1e3:g}k.dat bp_mag"]
    lines += ['echo "filter done"', ".endc", ".end"]
    return circuit.split("\n", 1)[1] + "\n".join(lines) + "\n"


def filter_fo_q(folder, value):
    table = measure.read_table(folder / f"bp_{value / 1e3:g}k.dat", ["frequency", "bp_mag"])
    centre, _, quality = measure.bandpass(table["frequency"], table["bp_mag"])
    return centre, quality


# FIGURES FROM THE BLOCK DECKS

def interpolate(frequency, values, at):
    if at < frequency[0] or at > frequency[-1]:
        raise ModelError(f"{at:.4g} Hz lies outside the block decks' {frequency[0]:.4g} to {frequency[-1]:.4g} Hz")
    return complex(np.interp(at, frequency, values.real), np.interp(at, frequency, values.imag))


def block_figures(folder, passives, netlist, at_hz):
    """The model's figures at one frequency, from the decks' tables."""
    _, _, wires = netlist
    frequency, passive = passives
    w = 2 * math.pi * at_hz

    def resistance(tag):
        return 1.0 / interpolate(frequency, passive[tag], at_hz).real

    def capacitance(tag):
        return interpolate(frequency, passive[tag], at_hz).imag / w

    conveyors = []
    for k in (1, 2, 3):
        alpha, gy, cy = [], [], []
        for port in (1, 2, 3):
            grid, (vx, ir, iz, iy) = read_complex(folder / f"y{k}{port}.dat", "vx", "ir", "iz", "iy")
            alpha.append(interpolate(grid, vx, at_hz))
            admittance = interpolate(grid, iy, at_hz)
            gy.append(admittance.real)
            cy.append(admittance.imag / w)
            if port == 1:
                # z per unit x voltage, beta (g + s Cx) with g the x resistor's real part
                y_zx = interpolate(grid, iz / vx, at_hz)
                g_x = interpolate(grid, ir / vx, at_hz).real
                beta = y_zx.real / g_x
                cx = y_zx.imag / (w * beta)
        grid, (vx, ir) = read_complex(folder / f"x{k}.dat", "vx", "ir")
        rx = interpolate(grid, vx / (1 - ir), at_hz).real
        grid, (yz,) = read_complex(folder / f"z{k}.dat", "iz")
        admittance = interpolate(grid, yz, at_hz)
        conveyors.append({"alpha": alpha, "rx": rx, "beta": beta, "cx": cx,
                          "gz": admittance.real, "cz": admittance.imag / w, "gy": gy, "cy": cy})
    grid, (next_input,) = read_complex(folder / "next.dat", "iy")
    figures = {
        "r1": resistance("r1_10k"), "r2": resistance("r2"), "r3": resistance("r3"),
        "r4": resistance("r4"), "c1": capacitance("c1"), "c2": capacitance("c2"),
        "cw_a": wires["a"], "cw_lp": wires["lp"], "cw_d": wires["d"],
        "cy_next": interpolate(grid, next_input, at_hz).imag / w,
        "f_hz": at_hz, "conveyors": conveyors,
    }
    # R1's own capacitance joins node D
    figures["cw_d"] += capacitance("r1_10k")
    check_figures(figures)
    return figures


def noise_spectra(folder, figures):
    """en at x and the z stage's own current noise of one conveyor."""
    x_table = measure.read_table(folder / "noise_x.dat", ["frequency", "en_x"])
    z_table = measure.read_table(folder / "noise_z.dat", ["frequency", "in_z"])
    if not np.allclose(x_table["frequency"], z_table["frequency"]):
        raise ModelError("the two noise runs differ in frequency")
    copy = z_copy(figures, x_table["frequency"])
    own = np.sqrt(np.maximum(z_table["in_z"] ** 2 - (copy * x_table["en_x"]) ** 2, 0.0))
    return {"f_hz": x_table["frequency"], "en_x": x_table["en_x"], "in_z": z_table["in_z"],
            "in_own": own}


def z_copy(figures, frequency):
    """Current that z copies from a unit voltage at x through its load."""
    second = figures["conveyors"][1]
    w = 2 * math.pi * frequency
    return second["beta"] * np.abs(1 / figures["r3"] + 1j * w * second["cx"])


# NOISE BY DEVICE CLASS
# The conveyor's devices are classed by the nets they join, which the
# extracted netlist keeps while it renumbers the devices. The bias blocks and
# the bench's own loads are classed whole.

NET_CLASSES = (
    ("pairs", {"Y1", "Y2", "Y3", "X"}, None),
    ("mirror", {"mir"}, None),
    ("mirror_cascodes", {"VBPC"}, None),
    ("drivers", {"out"}, None),
    ("driver_cascodes", {"VBNC"}, None),
    ("cascode_bias", {"VBP"}, None),
)
RESISTOR_CLASSES = (
    ("mirror_resistors", {"sm1", "sm2"}),
    ("cascode_bias", {"rq1", "rq2"}),
    ("standing_diode", {"srp"}),
    ("source_filter", {"preff", "sbd"}),
    ("sources", {"ssx", "ssz"}),
    ("drivers", {"sdx", "sdz"}),
    ("compensation", {"cc"}),
)
BLOCK_CLASSES = {"xref": "bias_ref", "xdist": "bias_dist"}


def subckt_devices(path, name):
    """Each device of subcircuit name in a netlist: instance to (nets, model)."""
    devices = {}
    inside = False
    for line in Path(path).read_text().splitlines():
        words = line.split(";")[0].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1].lower() == name
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if inside and words[0][0] in "Xx":
            nets = [word for word in words[1:] if "=" not in word]
            devices[words[0].lower()] = (nets[:-1], nets[-1].lower())
    if not devices:
        raise ModelError(f"{path}: no devices in subcircuit {name}")
    return devices


def device_class(nets, model):
    """The class of one conveyor device, from its nets and model."""
    if "res_high_po" in model:
        for label, group in RESISTOR_CLASSES:
            if group & set(nets):
                return label
        return "other"
    if "fet" not in model or len(nets) != 4:
        return "other"
    drain, gate, source = nets[:3]
    ends = {drain, source}
    if gate in {"pc1", "pc2"}:
        return "cascode_bias" if gate in ends else "pair_cascodes"
    if gate == "pbd" or ends & {"pbd", "nbs"}:
        return "source_filter"
    if gate == "VBN":
        return "tails" if ends & {"tail1", "tail2"} else "standing_diode"
    if gate in {"pref", "preff"}:
        return "standing_diode" if "pref" in ends else "sources"
    if ends == {"VSS"} or ends == {"VDD"}:
        return "other"
    for label, group, _ in NET_CLASSES:
        if gate in group:
            return label
    return "other"


def device_noise(raw):
    """Each device's total noise density in a rawfile of the noise1 plot.

    Keys are (block, instance), with block None for the bench's own devices.
    """
    parts = {}
    for name, value in raw.items():
        match = re.fullmatch(r"onoise[._]([mr])\.(?:(\w+)\.)?(\w+)\.(\S+)", name)
        if not match:
            continue
        kind, block, instance, rest = match.groups()
        total = "." not in rest if kind == "m" else re.fullmatch(r"(?:x0\.)?r(?:body|head)", rest)
        if not total:
            continue
        key = (block, instance)
        parts[key] = parts.get(key, 0.0) + value ** 2
    if not parts:
        raise ModelError("the noise rawfile holds no device's noise")
    return parts


def class_spectra(folder, figures, netlist_path):
    """en at x and the z stage's own current noise of each device class."""
    x_raw = measure.read_raw(folder / "noise_x_parts.raw")
    z_raw = measure.read_raw(folder / "noise_z_parts.raw")
    if not np.allclose(x_raw["frequency"], z_raw["frequency"]):
        raise ModelError("the two noise rawfiles differ in frequency")
    devices = subckt_devices(netlist_path, "ddcc")
    copy = z_copy(figures, x_raw["frequency"])
    power = {}
    for plot, run in ((x_raw, "x"), (z_raw, "z")):
        for (block, instance), value in device_noise(plot).items():
            if block == "xd":
                if instance not in devices:
                    raise ModelError(f"no conveyor device {instance} in the netlist")
                label = device_class(*devices[instance])
            else:
                label = BLOCK_CLASSES.get(block, "bench")
            entry = power.setdefault(label, {"x": 0.0, "z": 0.0})
            entry[run] = entry[run] + value
    spectra = {}
    for label, entry in power.items():
        en = np.sqrt(entry["x"])
        own = np.sqrt(np.maximum(entry["z"] - (copy * en) ** 2, 0.0))
        spectra[label] = {"f_hz": x_raw["frequency"], "en_x": en, "in_own": own}
    return spectra


# BENCH

def say(name, value):
    print(f"{name} = {value:.6g}")


def main():
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_TEMP"):
        if not os.environ.get(name):
            print(f"model: {name} is not set; run under signoff", file=sys.stderr)
            return 2
    folder = Path(os.environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    corner = os.environ["SIGNOFF_CORNER"]
    temp_c = float(os.environ["SIGNOFF_TEMP"])
    r1_values = R1_VALUES if corner == "tt" else (10e3,)

    try:
        netlist = biquad_netlist()
        params, sizes, wires = netlist
        text, vectors = passives_deck(params, sizes)
        run_deck("passives", compose("filter passives", text), folder, "passives done")
        passives = read_passives(folder, vectors)

        size = {}
        for name in ("R2", "R3", "R4"):
            size[f"w_{name.lower()}"] = evaluate_size(sizes[name][1], params)
            size[f"l_{name.lower()}"] = evaluate_size(sizes[name][2], params)
        for name in ("hp", "bp", "bpn"):
            size[f"cw_{name}"] = wires[name]
        run_deck("blocks", compose("conveyor figures", expand(ROOT / "benches" / "model_blocks.sp"), size),
                 folder, "blocks done")

        # solved where the model puts fo, starting from the passives alone
        frequency, passive = passives
        at_hz = 1.6e6
        r = [1 / interpolate(frequency, passive[t], at_hz).real for t in ("r2", "r3")]
        c = [interpolate(frequency, passive[t], at_hz).imag / (2 * math.pi * at_hz) for t in ("c1", "c2")]
        at_hz = 1 / (2 * math.pi * math.sqrt(r[0] * r[1] * c[0] * c[1]))
        for _ in range(4):
            figures = block_figures(folder, passives, netlist, at_hz)
            fo_model, q_model = fo_q_from_response(figures)
            at_hz = fo_model

        second = figures["conveyors"][1]
        noise_params = {"g_x": 1 / figures["r3"], "cw_x": wires["bp"]}
        run_deck("noise", compose("conveyor noise", expand(ROOT / "benches" / "model_noise.sp"),
                                  noise_params), folder, "noise done")
        noise = noise_spectra(folder, figures)
        classes = class_spectra(folder, figures, os.environ["SIGNOFF_NETLIST"])

        run_deck("filter", compose("filter ac", filter_deck(r1_values)), folder, "filter done")
        fo_filter, q_filter = filter_fo_q(folder, 10e3)
    except (ModelError, measure.MeasureError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    # BLOCK FIGURES
    for k, conveyor in enumerate(figures["conveyors"], start=1):
        for port in range(3):
            value = conveyor["alpha"][port] * (1 if port != 1 else -1)
            say(f"alpha{k}{port + 1}_mag", abs(value))
            say(f"alpha{k}{port + 1}_deg", math.degrees(np.angle(value)))
        say(f"rx{k}_ohm", conveyor["rx"])
        say(f"beta{k}", conveyor["beta"])
        say(f"cx{k}_ff", conveyor["cx"] * 1e15)
        if conveyor["gz"] > 0:
            say(f"rz{k}_kohm", 1e-3 / conveyor["gz"])
        else:
            print(f"conveyor {k}: z output conductance {conveyor['gz']:.3g} S, no Rz")
        say(f"cz{k}_ff", conveyor["cz"] * 1e15)
        say(f"cy{k}_ff", max(conveyor["cy"]) * 1e15)
    parts = elements(figures)
    say("c1p_pf", parts["c1p"] * 1e12)
    say("c2p_pf", parts["c2p"] * 1e12)
    say("r2p_kohm", (figures["r2"] + figures["conveyors"][0]["rx"]) / 1e3)
    say("r3p_kohm", (figures["r3"] + figures["conveyors"][1]["rx"]) / 1e3)
    say("r4p_kohm", (figures["r4"] + figures["conveyors"][2]["rx"]) / 1e3)

    # FO AND Q
    polynomial = denominator(figures)
    w_scale = 2 * math.pi * fo_model
    if not routh_hurwitz(polynomial, w_scale):
        print("model: the denominator is not stable as built", file=sys.stderr)
        return 1
    fo_pole, q_pole = filter_poles(polynomial, fo_model)
    say("fo_model_mhz", fo_model / 1e6)
    say("fo_pole_mhz", fo_pole / 1e6)
    say("fo_filter_mhz", fo_filter / 1e6)
    say("fo_error_pct", abs(100 * (fo_model / fo_filter - 1)))
    say("q_model", q_model)
    say("q_pole", q_pole)
    say("q_filter", q_filter)
    say("q_error_pct", abs(100 * (q_model / q_filter - 1)))

    # ROUTH-HURWITZ ON CZ
    say("denominator_order", polynomial.degree())
    bound = cz_bound(figures, w_scale)
    say("cz_node_d_ff", parts["c_d"] * 1e15)
    if bound is None:
        # no bound: the loop through A and B alone is damped
        print(f"Routh-Hurwitz: stable for every node D capacitance up to {CZ_SEARCH:g} times the present one")
        say("cz_tested_to_ff", CZ_SEARCH * parts["c_d"] * 1e15)
    else:
        say("cz_bound_ff", bound * 1e15)
        say("cz_margin", bound / parts["c_d"])

    # NOISE
    at = int(np.argmin(np.abs(noise["f_hz"] - 1e6)))
    say("en_y_nv", 1e9 * noise["en_x"][at] / abs(second["alpha"][0]))
    say("in_z_pa", 1e12 * noise["in_z"][at])
    say("in_own_pa", 1e12 * noise["in_own"][at])
    total, shares = bp_noise(figures, noise, temp_c)
    say("bp_noise_uvrms", 1e6 * total)
    for key, value in shares.items():
        say(f"bp_noise_{key}_uvrms", 1e6 * value)

    # NOISE BY DEVICE CLASS
    # Each class's x and own z noise through the same node equations; the
    # filter resistors are the resistor share above.
    sum_power = shares["resistors"] ** 2
    for label in sorted(classes):
        spectra = classes[label]
        _, class_shares = bp_noise(figures, spectra, temp_c)
        class_power = class_shares["x"] ** 2 + class_shares["z"] ** 2
        sum_power += class_power
        say(f"class_{label}_uvrms", 1e6 * math.sqrt(class_power))
        say(f"class_{label}_en_y_nv", 1e9 * spectra["en_x"][at] / abs(second["alpha"][0]))
        say(f"class_{label}_in_own_pa", 1e12 * spectra["in_own"][at])
    say("class_filter_resistors_uvrms", 1e6 * shares["resistors"])
    say("class_sum_uvrms", 1e6 * math.sqrt(sum_power))

    # Q AGAINST R1
    if corner == "tt":
        passive = passives[1]
        for value in R1_VALUES:
            tag = f"r1_{value / 1e3:g}k"
            r1 = 1 / interpolate(passives[0], passive[tag], figures["f_hz"]).real
            _, q_at = fo_q_from_response(figures, r1)
            _, q_transistors = filter_fo_q(folder, value)
            ideal = figures["r4"] / r1 * math.sqrt(figures["r2"] * figures["c1"] / (figures["r3"] * figures["c2"]))
            say(f"q_{value / 1e3:g}k_ideal", ideal)
            say(f"q_{value / 1e3:g}k_model", q_at)
            say(f"q_{value / 1e3:g}k_filter", q_transistors)
    return 0


if __name__ == "__main__":
    sys.exit(main())
