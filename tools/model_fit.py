#!/usr/bin/env python3
"""Fit the parameters of rtl/boota_model.sv to the data of the decks in bench/model."""

import cmath
import math
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

CS_UNITS = 2
CF_UNITS = 1

# the stage's gain curve is fitted from well above the dominant pole up to where the kit's
# capacitors and the extracted wiring stop looking lumped
FIT_BAND_HZ = (1e5, 1e9)
CIN_BAND_HZ = (1e6, 3e7)
UNIT_BAND_HZ = (1e5, 1e7)
FIT_RMS_LIMIT = 0.03
MAX_ITERATIONS = 200
SWING_POINTS = 7
SLEW_SHARE = (0.1, 0.4)

FITTED = (("dc_gain_db",) + tuple(f"level_{i}" for i in range(SWING_POINTS))
          + tuple(f"inv_gain_{i}" for i in range(SWING_POINTS))
          + ("gm_ms", "c_out_pf", "doublet_zero_mhz", "doublet_pole_mhz", "second_pole_mhz",
             "slew_v_per_us", "c_unit_pf", "c_in_pf"))
PARAMETERS = FITTED + ("offset_sigma_mv",)

# the offset comes from mismatch, which the fit's decks leave out, so its sigma is kept as a figure of its own
OFFSET_SIGMA = ROOT / "model" / "offset_sigma.txt"
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
NAME = re.compile(r"[a-z][a-z0-9_]*")


class FitError(Exception):
    pass


def read_columns(text, columns, label, min_rows=10, increasing=True):
    """A wrdata table with one scale column and a header: the scale under 'scale', then each column."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines:
        raise FitError(f"{label} is empty")
    header = [name.lower() for name in lines[0]]
    if header[1:] != [name.lower() for name in columns]:
        raise FitError(f"{label} has columns {' '.join(lines[0])}, expected a scale and {' '.join(columns)}")
    rows = []
    for number, words in enumerate(lines[1:], 2):
        if len(words) != len(header):
            raise FitError(f"{label} line {number} has {len(words)} fields")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise FitError(f"{label} line {number} is not numeric") from None
        if not all(math.isfinite(value) for value in values):
            raise FitError(f"{label} line {number} is not finite")
        rows.append(values)
    if len(rows) < min_rows:
        raise FitError(f"{label} holds {len(rows)} rows, fewer than {min_rows}")
    scale = [row[0] for row in rows]
    if increasing and any(later <= earlier for earlier, later in zip(scale, scale[1:])):
        raise FitError(f"{label}: the scale column is not increasing")
    table = {"scale": scale}
    for index, name in enumerate(columns, 1):
        table[name] = [row[index] for row in rows]
    return table


def compile_model(testbench, build):
    """Compile a testbench of tb/ with the model and the sequencer in Icarus."""
    sources = [ROOT / "tb" / testbench, ROOT / "rtl" / "boota_model.sv", ROOT / "rtl" / "boota_sequencer.sv"]
    result = subprocess.run(["iverilog", "-g2012", "-o", str(build)] + [str(path) for path in sources],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise FitError(f"iverilog failed: {result.stderr.strip()}")


def echoed(text, name, label):
    """The value of a 'name = number' line of a log."""
    match = re.search(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.M)
    if not match:
        raise FitError(f"{label} prints no {name}")
    try:
        value = float(match.group(1))
    except ValueError:
        raise FitError(f"{label}: {name} is not a number") from None
    if not math.isfinite(value):
        raise FitError(f"{label}: {name} is not finite")
    return value


def solve(matrix, vector):
    """Gaussian elimination with partial pivoting."""
    size = len(vector)
    rows = [list(matrix[i]) + [vector[i]] for i in range(size)]
    for column in range(size):
        best = max(range(column, size), key=lambda row: abs(rows[row][column]))
        if rows[best][column] == 0.0:
            raise FitError("singular normal equations")
        rows[column], rows[best] = rows[best], rows[column]
        for row in range(size):
            if row != column:
                factor = rows[row][column] / rows[column][column]
                rows[row] = [a - factor * b for a, b in zip(rows[row], rows[column])]
    return [rows[i][size] / rows[i][i] for i in range(size)]


def least_squares(residuals, start, max_iterations=MAX_ITERATIONS):
    """Levenberg-Marquardt with a forward-difference Jacobian; returns the parameters and the cost."""
    params = list(start)
    current = residuals(params)
    cost = sum(r * r for r in current)
    damping = 1e-3
    for _ in range(max_iterations):
        jacobian = []
        for index in range(len(params)):
            moved = list(params)
            moved[index] += 1e-6
            jacobian.append([(a - b) / 1e-6 for a, b in zip(residuals(moved), current)])
        normal = [[sum(a * b for a, b in zip(jacobian[i], jacobian[j])) for j in range(len(params))]
                  for i in range(len(params))]
        gradient = [sum(a * b for a, b in zip(jacobian[i], current)) for i in range(len(params))]
        while True:
            damped = [[normal[i][j] * (1 + damping if i == j else 1) + (1e-12 if i == j else 0)
                       for j in range(len(params))] for i in range(len(params))]
            step = solve(damped, [-g for g in gradient])
            trial = [p + s for p, s in zip(params, step)]
            trial_residuals = residuals(trial)
            trial_cost = sum(r * r for r in trial_residuals)
            if math.isfinite(trial_cost) and trial_cost < cost:
                damping /= 3
                break
            damping *= 4
            if damping > 1e12:
                return params, cost
        converged = cost - trial_cost < 1e-12 * cost
        params, current, cost = trial, trial_residuals, trial_cost
        if converged:
            return params, cost
    raise FitError(f"the fit did not converge in {max_iterations} iterations")


def stage_gain(frequency, gain_hz, share, zero_hz, pole_hz, second_hz, dc_gain):
    """vo/vx of the amplifier in the stage: its transconductance through the doublet and the second pole,
    less the feedthrough of cf, on the output node; share is cf over the output node's capacitance."""
    s = 2j * math.pi * frequency
    w_t = 2 * math.pi * gain_hz
    drive = w_t * (1 + s / (2 * math.pi * zero_hz)) / ((1 + s / (2 * math.pi * pole_hz)) * (1 + s / (2 * math.pi * second_hz)))
    return (drive - s * share) / (s + w_t / dc_gain)


def fit_stage(table, c_unit, dc_gain):
    """gm, the output node, the doublet, the second pole and the summing-node capacitance from ac.dat."""
    points = []
    c_in = []
    cs, cf = CS_UNITS * c_unit, CF_UNITS * c_unit
    for index, frequency in enumerate(table["scale"]):
        vo = complex(table["real(vo)"][index], table["imag(vo)"][index])
        vx = complex(table["real(vx)"][index], table["imag(vx)"][index])
        vb = complex(table["real(vb)"][index], table["imag(vb)"][index])
        if vx == 0:
            raise FitError(f"ac.dat: no summing-node signal at {frequency:g} Hz")
        if FIT_BAND_HZ[0] <= frequency <= FIT_BAND_HZ[1]:
            points.append((frequency, vo / vx))
        if CIN_BAND_HZ[0] <= frequency <= CIN_BAND_HZ[1]:
            c_in.append((-(cs * vb + cf * vo) / vx).real - cs - cf)
    if len(points) < 20 or len(c_in) < 5:
        raise FitError("ac.dat does not cover the fitted band")

    def residuals(params):
        values = [math.exp(min(max(p, -60.0), 60.0)) for p in params]
        out = []
        for frequency, measured in points:
            ratio = stage_gain(frequency, values[0], values[1], values[2], values[3], values[4], dc_gain) / measured
            if ratio == 0:
                return [math.inf]
            error = cmath.log(ratio)
            out.extend((error.real, error.imag))
        return out

    unity = next((f * abs(a) for f, a in points if abs(a) < 100), None)
    if unity is None:
        raise FitError("ac.dat: the stage gain never falls below 100")
    best = None
    for pole in (1e6, 1e7, 3e7, 1e8):
        for ratio in (0.8, 1.25):
            start = [math.log(v) for v in (unity, 0.3, pole * ratio, pole, 4 * unity)]
            params, cost = least_squares(residuals, start)
            if best is None or cost < best[1]:
                best = (params, cost)
    gain_hz, share, zero_hz, pole_a, pole_b = (math.exp(p) for p in best[0])
    rms = math.sqrt(best[1] / (2 * len(points)))
    if rms > FIT_RMS_LIMIT:
        raise FitError(f"the stage gain does not fit a pole, a doublet and a second pole: rms log error {rms:.3f}")

    # the doublet's pole is the one of the two that lies nearer its zero
    if abs(math.log(pole_a / zero_hz)) <= abs(math.log(pole_b / zero_hz)):
        pole_hz, second_hz = pole_a, pole_b
    else:
        pole_hz, second_hz = pole_b, pole_a
    low, high = points[0][0], points[-1][0]
    for name, value in (("doublet zero", zero_hz), ("doublet pole", pole_hz), ("second pole", second_hz), ("unity gain", gain_hz)):
        if not low <= value <= 10 * high:
            raise FitError(f"the fitted {name} at {value:.3g} Hz lies outside the fitted band")
    if not 0.0 < share < 1.0:
        raise FitError(f"the fitted feedthrough share {share:.3g} is not between 0 and 1")
    c_node = cf / share
    c_input = sum(c_in) / len(c_in)
    if not 0.0 < c_input < 10e-12:
        raise FitError(f"the summing-node capacitance {c_input:.3g} F is not physical")
    return {
        "gm": 2 * math.pi * gain_hz * c_node,
        "c_out": c_node - cf,
        "zero_hz": zero_hz,
        "pole_hz": pole_hz,
        "second_hz": second_hz,
        "c_in": c_input,
        "rms": rms,
    }


def unit_capacitance(table):
    values = [table["imag(iunit)"][i] / (2 * math.pi * f) for i, f in enumerate(table["scale"])
              if UNIT_BAND_HZ[0] <= f <= UNIT_BAND_HZ[1]]
    if len(values) < 5:
        raise FitError("ac.dat does not cover the unit capacitor's band")
    mean = sum(values) / len(values)
    if not 0.1e-12 < mean < 10e-12 or max(abs(v - mean) for v in values) > 0.01 * mean:
        raise FitError(f"the unit capacitor reads {mean:.3g} F, or spreads by more than 1%")
    return mean


def swing_table(table):
    """1/A at each output level of swing.dat, which the model interpolates linearly."""
    levels, gains = table["scale"], table["gain"]
    if len(levels) != SWING_POINTS:
        raise FitError(f"swing.dat holds {len(levels)} levels, not {SWING_POINTS}")
    if 0.0 not in levels:
        raise FitError("swing.dat holds no level at zero output")
    if min(levels) > -0.69 or max(levels) < 0.69:
        raise FitError("swing.dat does not reach the 1.4 Vpp swing")
    if any(gain <= 1.0 for gain in gains):
        raise FitError("swing.dat holds a gain of 1 or less")
    return list(levels), [1.0 / gain for gain in gains]


def fit_slew(table):
    """Average slope of the output over 10% to 40% of the last input step, which the pair cannot follow."""
    times, vod, vid = table["scale"], table["vod"], table["v(vid)"]
    edges = [i for i in range(1, len(vid)) if abs(vid[i] - vid[i - 1]) > 1e-3]
    if not edges:
        raise FitError("step.dat holds no input step")
    start = edges[-1]
    while start > 0 and abs(vid[start - 1] - vid[start]) > 1e-6:
        start -= 1
    begin = vod[start]
    end = vod[-1]
    swing = end - begin
    if abs(swing) < 0.5:
        raise FitError(f"step.dat: the output moves {swing:.3f} V on the last step, less than 0.5 V")

    def crossing(share):
        level = begin + share * swing
        for index in range(start + 1, len(times)):
            if (vod[index] - level) * (vod[index - 1] - level) <= 0 and vod[index] != vod[index - 1]:
                fraction = (level - vod[index - 1]) / (vod[index] - vod[index - 1])
                return times[index - 1] + fraction * (times[index] - times[index - 1])
        raise FitError(f"step.dat: the output never crosses {share:.0%} of its step")

    first, second = crossing(SLEW_SHARE[0]), crossing(SLEW_SHARE[1])
    if second <= first:
        raise FitError("step.dat: the output crosses its levels out of order")
    rate = abs(swing) * (SLEW_SHARE[1] - SLEW_SHARE[0]) / (second - first)
    if not 1e6 < rate < 1e11:
        raise FitError(f"the slew rate {rate:.3g} V/s is not physical")
    return rate


def fit_all(folder):
    folder = Path(folder)

    def text(name):
        path = folder / name
        if not path.is_file():
            raise FitError(f"{path} is missing")
        return path.read_text(errors="replace")

    ac = read_columns(text("ac.dat"), ("real(vo)", "imag(vo)", "real(vx)", "imag(vx)", "real(vb)", "imag(vb)",
                                       "real(iunit)", "imag(iunit)"), "ac.dat", min_rows=100)
    swing = read_columns(text("swing.dat"), ("gain",), "swing.dat", min_rows=SWING_POINTS)
    step = read_columns(text("step.dat"), ("vod", "v(vid)"), "step.dat", min_rows=100)

    levels, inverse = swing_table(swing)
    dc_gain = 1.0 / inverse[levels.index(0.0)]
    c_unit = unit_capacitance(ac)
    stage = fit_stage(ac, c_unit, dc_gain)

    parameters = {"dc_gain_db": 20 * math.log10(dc_gain)}
    for index, (level, value) in enumerate(zip(levels, inverse)):
        parameters[f"level_{index}"] = level
        parameters[f"inv_gain_{index}"] = value
    parameters.update({
        "gm_ms": stage["gm"] * 1e3,
        "c_out_pf": stage["c_out"] * 1e12,
        "doublet_zero_mhz": stage["zero_hz"] * 1e-6,
        "doublet_pole_mhz": stage["pole_hz"] * 1e-6,
        "second_pole_mhz": stage["second_hz"] * 1e-6,
        "slew_v_per_us": fit_slew(step) * 1e-6,
        "c_unit_pf": c_unit * 1e12,
        "c_in_pf": stage["c_in"] * 1e12,
        "fit_rms": stage["rms"],
    })
    return parameters


def read_parameters(path, names=PARAMETERS):
    """The 'name = number' lines of a parameter file; any other text on a line makes it unreadable."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path} is missing")
    values = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        name, equals, value = (part.strip() for part in text.partition("="))
        if not equals or not NAME.fullmatch(name) or not NUMBER.fullmatch(value):
            raise FitError(f"{path} line {number}: unreadable line '{text}'")
        if name not in names:
            raise FitError(f"{path} line {number}: unknown parameter {name}")
        if name in values:
            raise FitError(f"{path} line {number}: {name} given twice")
        values[name] = float(value)
    missing = [name for name in names if name not in values]
    if missing:
        raise FitError(f"{path} holds no {', '.join(missing)}")
    return values


def offset_sigma(path=OFFSET_SIGMA):
    """The offset bench's sigma and the comment lines that name its run."""
    value = read_parameters(path, ("offset_sigma_mv",))["offset_sigma_mv"]
    if value <= 0:
        raise FitError(f"{path}: offset_sigma_mv must be positive")
    notes = [line for line in Path(path).read_text().splitlines() if line.startswith("#")]
    return value, notes


def format_parameters(parameters, corner, sigma_path=OFFSET_SIGMA):
    sigma, notes = offset_sigma(sigma_path)
    lines = [f"# boota_model parameters at {corner}, fitted by tools/model_bench.py"]
    lines += [f"{name} = {parameters[name]:.9g}" for name in FITTED]
    lines += notes + [f"offset_sigma_mv = {sigma:.9g}"]
    return "\n".join(lines) + "\n"


def largest_difference(fitted, committed):
    """Largest relative difference (%) between two parameter sets over the fitted names."""
    worst = 0.0
    for name in FITTED:
        a, b = fitted[name], committed[name]
        scale = max(abs(a), abs(b))
        if scale > 0:
            worst = max(worst, 100 * abs(a - b) / scale)
    return worst
