import math
import re
from pathlib import Path

import numpy as np

LOAD = 50.0  # ohm, so an amplitude A carries A^2 / 100 ohm
MIN_POINTS = 4
NUMBER = r"^[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?$"


class ModelError(Exception):
    pass


# MODEL EQUATIONS

def rapp(drive, gain, saturation, order):
    linear = gain * np.asarray(drive, dtype=float)
    return linear / (1 + (linear / saturation) ** (2 * order)) ** (1 / (2 * order))


def rapp_drive(output, gain, saturation, order):
    """The drive at which the Rapp curve gives this output amplitude."""
    share = np.asarray(output, dtype=float) / saturation
    if np.any(share >= 1):
        raise ModelError(f"an output of {np.max(output):.4g} V is beyond the saturation amplitude {saturation:.4g} V")
    return np.asarray(output, dtype=float) / gain / (1 - share ** (2 * order)) ** (1 / (2 * order))


def current_law(output, quiescent, slope, order):
    return (quiescent ** order + (slope * np.asarray(output, dtype=float)) ** order) ** (1 / order)


def dbm(amplitude):
    return 10 * np.log10(np.asarray(amplitude, dtype=float) ** 2 / (2 * LOAD) * 1e3)


def amplitude(power_dbm):
    return np.sqrt(2 * LOAD * 1e-3 * 10 ** (np.asarray(power_dbm, dtype=float) / 10))


# FITS

def _points(x, y, what):
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    if x.shape != y.shape or x.ndim != 1:
        raise ModelError(f"{what}: the two columns differ in length")
    if len(x) < MIN_POINTS:
        raise ModelError(f"{what}: {len(x)} points, at least {MIN_POINTS} are needed for three parameters")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ModelError(f"{what}: a point is not a finite number")
    if np.any(x <= 0) or np.any(y <= 0):
        raise ModelError(f"{what}: every amplitude and current must be positive")
    if len(np.unique(x)) != len(x):
        raise ModelError(f"{what}: two points share one abscissa")
    return x, y


def _golden(cost, low, high, count=80):
    ratio = (math.sqrt(5) - 1) / 2
    a, b = low, high
    c, d = b - ratio * (b - a), a + ratio * (b - a)
    fc, fd = cost(c), cost(d)
    for _ in range(count):
        if fc < fd:
            b, d, fd = d, c, fc
            c = b - ratio * (b - a)
            fc = cost(c)
        else:
            a, c, fc = c, d, fd
            d = a + ratio * (b - a)
            fd = cost(d)
    return (a + b) / 2


def _current_at_order(output, current, order):
    """Least squares of I^n = Iq^n + k^n A^n at a fixed n, weighted for relative error."""
    weight = current ** -order
    design = np.column_stack([np.ones_like(output), output ** order]) * weight[:, None]
    solution, *_ = np.linalg.lstsq(design, current ** order * weight, rcond=None)
    if np.any(solution <= 0):
        return None, math.inf
    quiescent, slope = solution ** (1 / order)
    residual = np.log(current_law(output, quiescent, slope, order) / current)
    return (quiescent, slope), float(np.sum(residual ** 2))


def fit_current(output, current):
    """Iq, k and n of I = (Iq^n + (k A)^n)^(1/n) from the output stage's DC current against its output amplitude."""
    output, current = _points(output, current, "current fit")
    orders = np.geomspace(0.5, 12, 200)
    costs = [_current_at_order(output, current, order)[1] for order in orders]
    best = int(np.argmin(costs))
    if not math.isfinite(costs[best]):
        raise ModelError("current fit: no order gives a positive quiescent current and slope")
    low, high = orders[max(best - 1, 0)], orders[min(best + 1, len(orders) - 1)]
    order = _golden(lambda n: _current_at_order(output, current, n)[1], low, high)
    (quiescent, slope), cost = _current_at_order(output, current, order)
    if not math.isfinite(cost):
        raise ModelError("current fit: the refined order gives no positive solution")
    return {"quiescent": quiescent, "slope": slope, "order": order,
            "rms_pct": 100 * math.sqrt(cost / len(output))}


def _rapp_residual(parameters, drive, output):
    gain, saturation, order = np.exp(parameters)
    return np.log(rapp(drive, gain, saturation, order) / output)


def fit_gain(drive, output):
    """G, A_sat and p of the Rapp curve from the composed output amplitude against drive amplitude.

    Where the points do not compress, A_sat and p are not determined, and the fit ends on a curve that
    is straight over the points."""
    drive, output = _points(drive, output, "gain fit")
    order_of = np.argsort(drive)
    drive, output = drive[order_of], output[order_of]
    bounds = np.log([[output[0] / drive[0] / 100, 1.0001 * output.max(), 0.25],
                     [output[0] / drive[0] * 100, 100 * output.max(), 20.0]])

    # coarse grid, with G solved for each saturation amplitude and order
    best = (math.inf, None)
    for saturation in np.geomspace(*np.exp(bounds[:, 1]), 30):
        for order in np.geomspace(0.3, 12, 20):
            def cost(log_gain):
                return float(np.sum(_rapp_residual([log_gain, math.log(saturation), math.log(order)], drive, output) ** 2))
            log_gain = _golden(cost, *bounds[:, 0], count=50)
            value = cost(log_gain)
            if value < best[0]:
                best = (value, np.array([log_gain, math.log(saturation), math.log(order)]))

    # Levenberg-Marquardt in log parameters, held inside the bounds
    parameters, damping = best[1], 1e-3
    residual = _rapp_residual(parameters, drive, output)
    for _ in range(200):
        jacobian = np.empty((len(drive), 3))
        for index in range(3):
            step = np.zeros(3)
            step[index] = 1e-6
            jacobian[:, index] = (_rapp_residual(parameters + step, drive, output) - residual) / 1e-6
        normal = jacobian.T @ jacobian
        move = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), -jacobian.T @ residual)
        trial = np.clip(parameters + move, bounds[0], bounds[1])
        trial_residual = _rapp_residual(trial, drive, output)
        if np.sum(trial_residual ** 2) < np.sum(residual ** 2):
            parameters, residual, damping = trial, trial_residual, damping / 3
            if np.max(np.abs(move)) < 1e-12:
                break
        else:
            damping *= 4
            if damping > 1e12:
                break
    gain, saturation, order = np.exp(parameters)
    return {"gain": gain, "saturation": saturation, "order": order,
            "rms_db": 20 / math.log(10) * math.sqrt(float(np.mean(residual ** 2)))}


# TABLES
# Every table that a block deck writes has 'name value' lines, then a header line starting with 'step',
# then one row a step numbered from 1.

def read_table(path, names, columns):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path} is missing")
    values, header, rows = {}, None, []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        where = f"{path.name} line {number}"
        if not words:
            continue
        if words[0] == "step":
            if header is not None:
                raise ModelError(f"{where}: a second header line")
            missing = [column for column in columns if column not in words]
            if missing:
                raise ModelError(f"{where}: the column {missing[0]} is missing")
            header = words
            continue
        numbers = []
        for word in words[1:] if header is None else words:
            if not re.match(NUMBER, word):
                raise ModelError(f"{where}: '{word}' is not a number")
            numbers.append(float(word))
        if header is None:
            if words[0] not in names or len(words) != 2 or words[0] in values:
                raise ModelError(f"{where}: expected one of {', '.join(names)} with one value: {line.strip()}")
            values[words[0]] = numbers[0]
        else:
            if len(numbers) != len(header):
                raise ModelError(f"{where}: {len(numbers)} fields, the header has {len(header)}")
            row = dict(zip(header, numbers))
            if row["step"] != len(rows) + 1:
                raise ModelError(f"{where}: step {words[0]} out of sequence")
            rows.append(row)
    missing = [name for name in names if name not in values]
    if missing:
        raise ModelError(f"{path.name} has no {missing[0]}")
    return values, rows


def read_points(path, count):
    """The model's table: a header 'point drive_v response_v current_a' and count numbered rows."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0] != ["point", "drive_v", "response_v", "current_a"]:
        raise ModelError(f"{path.name} has no header")
    rows = []
    for number, words in enumerate(lines[1:], 2):
        if len(words) != 4 or not all(re.match(NUMBER, word) for word in words) or float(words[0]) != len(rows) + 1:
            raise ModelError(f"{path.name} line {number} is garbled: {' '.join(words)}")
        rows.append([float(word) for word in words[1:]])
    if len(rows) != count:
        raise ModelError(f"{path.name} has {len(rows)} points, not {count}")
    return np.array(rows)


def read_sweep(path, least=50):
    """The model's DC sweep as ngspice's wrdata writes it: drive, response and current columns."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or len(lines[0]) != 3 or re.match(NUMBER, lines[0][0]):
        raise ModelError(f"{path.name} has no header of three names")
    rows = []
    for number, words in enumerate(lines[1:], 2):
        if len(words) != 3 or not all(re.match(NUMBER, word) for word in words):
            raise ModelError(f"{path.name} line {number} is garbled: {' '.join(words)}")
        rows.append([float(word) for word in words])
    if len(rows) < least:
        raise ModelError(f"{path.name} has {len(rows)} points, fewer than {least}")
    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) <= 0):
        raise ModelError(f"{path.name}: the drive does not rise")
    return table


def columns(rows, *names):
    return [np.array([row[name] for row in rows]) for name in names]


def norton_currents(rows, conductance, susceptance):
    """Norton current amplitude a side from the driver's port current and voltage phasors.

    The port current flows out of the driver, so the current of the stand-in source is that plus
    the stand-in admittance times the port voltage."""
    current = np.array([complex(row["current_cos"], -row["current_sin"]) for row in rows])
    voltage = np.array([complex(row["voltage_cos"], -row["voltage_sin"]) for row in rows])
    return np.abs(current + complex(conductance, susceptance) * voltage)


# COMPARISON POINTS

def at_powers(output, values, targets):
    """Each column of values, interpolated linearly in output amplitude at each target power in dBm."""
    output = np.asarray(output, dtype=float)
    if len(output) < 2 or not np.all(np.isfinite(output)) or np.any(np.diff(output) <= 0):
        raise ModelError("the staircase's output amplitudes do not rise step by step")
    points = []
    for target in targets:
        wanted = float(amplitude(target))
        if not output[0] <= wanted <= output[-1]:
            raise ModelError(f"the staircase ({float(dbm(output[0])):.2f} to {float(dbm(output[-1])):.2f} dBm) "
                           f"does not bracket {target:g} dBm")
        points.append([wanted] + [float(np.interp(wanted, output, column)) for column in values])
    return points


def worst_error(model, transistors):
    """Largest |model - transistors| / transistors in percent, and its index."""
    model, transistors = np.asarray(model, dtype=float), np.asarray(transistors, dtype=float)
    if model.shape != transistors.shape or model.size == 0:
        raise ModelError("model and transistor currents differ in count")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(transistors))) or np.any(transistors <= 0):
        raise ModelError("a current is not a positive finite number")
    errors = 100 * np.abs(model - transistors) / transistors
    index = int(np.argmax(errors))
    return float(errors[index]), index
