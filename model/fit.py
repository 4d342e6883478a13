"""Transfer fit of the anisig core model."""

import csv
import math

import numpy as np

POINTS = 121
FIRST_A = -6e-6
LAST_A = 6e-6
UNIT_A = 1e-6
COLUMNS = ("isum_a", "vout_v", "avdd_v")
SHAPE = ("slope", "knee_high", "knee_low", "level_high", "level_low")


class SweepError(ValueError):
    """A sweep or a parameter set that can't be measured."""


def logistic(isum):
    return 1.0 / (1.0 + np.exp(-np.asarray(isum, float) / UNIT_A))


def check_sweep(isum, vout, avdd):
    """Return the three columns as arrays, or raise on a sweep the fit can't read."""
    isum = np.asarray(isum, float)
    vout = np.asarray(vout, float)
    avdd = np.asarray(avdd, float)
    for name, column in (("isum", isum), ("vout", vout), ("avdd", avdd)):
        if column.ndim != 1 or column.size != POINTS:
            raise SweepError(f"{name}: {column.size} points, {POINTS} expected")
        if not np.all(np.isfinite(column)):
            raise SweepError(f"{name}: a value is not finite")
    if np.any(np.diff(isum) <= 0):
        raise SweepError("isum does not rise at every point")
    expected = np.linspace(FIRST_A, LAST_A, POINTS)
    if np.max(np.abs(isum - expected)) > 1e-9:
        raise SweepError("isum is not -6 to +6 uA in 100 nA steps")
    if np.any(avdd <= 0):
        raise SweepError("avdd is not positive")
    return isum, vout, avdd


def read_sweep(path):
    """Read a CSV with the columns isum_a, vout_v and avdd_v."""
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise SweepError(f"{path}: no rows")
    missing = [name for name in COLUMNS if name not in rows[0]]
    if missing:
        raise SweepError(f"{path}: missing column {', '.join(missing)}")
    try:
        columns = [[float(row[name]) for row in rows] for name in COLUMNS]
    except (TypeError, ValueError) as error:
        raise SweepError(f"{path}: unreadable value ({error})") from None
    return check_sweep(*columns)


def write_sweep(path, isum, vout, avdd):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for row in zip(isum, vout, avdd):
            writer.writerow([f"{value:.10g}" for value in row])


def check_shape(params):
    """Raise unless the parameters describe a curve that the model can hold."""
    missing = [name for name in ("centre",) + SHAPE if name not in params]
    if missing:
        raise SweepError(f"missing parameter {', '.join(missing)}")
    values = {name: float(params[name]) for name in ("centre",) + SHAPE}
    if not all(math.isfinite(value) for value in values.values()):
        raise SweepError("a parameter is not finite")
    if not values["slope"] > 0:
        raise SweepError("slope is not positive")
    if not values["level_low"] < values["knee_low"] <= 0.5 <= values["knee_high"] < values["level_high"]:
        raise SweepError("levels and knees out of order")
    return values


def transfer(isum, params):
    """VOUT/AVDD of the model's static transfer, as model/anisig.va computes it."""
    values = check_shape(params)
    high, low = values["level_high"], values["level_low"]
    knee_high, knee_low = values["knee_high"], values["knee_low"]
    line = 0.5 + values["slope"] * (np.asarray(isum, float) - values["centre"])

    # bend each side exponentially towards its level, with the line's slope at the knee
    upper = high - (high - knee_high) * np.exp(-(np.maximum(line, knee_high) - knee_high) / (high - knee_high))
    lower = low + (knee_low - low) * np.exp((np.minimum(line, knee_low) - knee_low) / (knee_low - low))
    return np.where(line > knee_high, upper, np.where(line < knee_low, lower, line))


def crossing(isum, frac, level=0.5):
    """Isum where frac crosses level, by linear interpolation; exactly one crossing is allowed."""
    isum = np.asarray(isum, float)
    above = np.asarray(frac, float) - level
    if isum.size < 2 or isum.size != above.size or not np.all(np.isfinite(above)):
        raise SweepError("crossing: garbled input")
    changes = np.nonzero(np.sign(above[:-1]) != np.sign(above[1:]))[0]
    exact = np.nonzero(above == 0)[0]
    if exact.size == 1 and changes.size <= 2:
        return float(isum[exact[0]])
    if changes.size != 1 or exact.size:
        raise SweepError(f"crossing: {changes.size} crossings of {level}")
    k = changes[0]
    return float(isum[k] - above[k] * (isum[k + 1] - isum[k]) / (above[k + 1] - above[k]))


def worst_error(isum, frac):
    """Largest |frac - f(Isum/1 uA)| and the Isum where it occurs (the first of equal ones)."""
    error = np.abs(np.asarray(frac, float) - logistic(isum))
    if not np.all(np.isfinite(error)):
        raise SweepError("worst_error: a value is not finite")
    k = int(np.argmax(error))
    return float(error[k]), float(np.asarray(isum, float)[k])


def max_deviation_pct(model_vout, transistor_vout, avdd):
    """Largest |VOUT(model) - VOUT(transistors)| as a percentage of AVDD."""
    model_vout = np.asarray(model_vout, float)
    transistor_vout = np.asarray(transistor_vout, float)
    avdd = np.broadcast_to(np.asarray(avdd, float), transistor_vout.shape)
    if model_vout.shape != transistor_vout.shape or model_vout.size == 0:
        raise SweepError("max_deviation_pct: the sweeps differ in length")
    deviation = np.abs(model_vout - transistor_vout) / avdd * 100.0
    if not np.all(np.isfinite(deviation)):
        raise SweepError("max_deviation_pct: a value is not finite")
    return float(np.max(deviation))


def min_step(values):
    """Smallest step between neighbours; negative where the curve falls."""
    values = np.asarray(values, float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise SweepError("min_step: garbled input")
    return float(np.min(np.diff(values)))


def centre_slope(isum, frac, centre):
    """Slope of frac at the centre from the two points on each side."""
    k = int(np.searchsorted(isum, centre))
    low, high = max(k - 2, 0), min(k + 2, isum.size)
    return float(np.polyfit(isum[low:high], frac[low:high], 1)[0])


def simplex(cost, start, steps, iterations):
    """Nelder-Mead search for the smallest cost; fixed iteration count, so runs repeat."""
    points = [np.array(start, float)]
    for k, step in enumerate(steps):
        point = np.array(start, float)
        point[k] += step
        points.append(point)
    values = [cost(point) for point in points]
    for _ in range(iterations):
        order = np.argsort(values, kind="stable")
        points = [points[k] for k in order]
        values = [values[k] for k in order]
        centroid = np.mean(points[:-1], axis=0)
        reflected = 2 * centroid - points[-1]
        reflected_cost = cost(reflected)
        if reflected_cost < values[0]:
            expanded = 3 * centroid - 2 * points[-1]
            expanded_cost = cost(expanded)
            if expanded_cost < reflected_cost:
                points[-1], values[-1] = expanded, expanded_cost
            else:
                points[-1], values[-1] = reflected, reflected_cost
        elif reflected_cost < values[-2]:
            points[-1], values[-1] = reflected, reflected_cost
        else:
            contracted = (centroid + points[-1]) / 2
            contracted_cost = cost(contracted)
            if contracted_cost < values[-1]:
                points[-1], values[-1] = contracted, contracted_cost
            else:
                points = [(points[0] + point) / 2 for point in points]
                values = [cost(point) for point in points]
    best = int(np.argmin(values))
    return points[best], values[best]


def fit_transfer(isum, vout, avdd, iterations=1500):
    """Fit centre, slope, knees and levels to a core sweep.

    The centre is the measured crossing of AVDD/2, so the model holds it exactly. A sweep that
    stays on one side of AVDD/2 has its centre fitted with the rest, beyond the sweep's end. The
    rest is a minimax search of the largest deviation over the sweep, with the slope in 1/uA and
    a free centre in uA.
    """
    isum, vout, avdd = check_sweep(isum, vout, avdd)
    frac = vout / avdd
    if np.all(frac < 0.5) or np.all(frac > 0.5):
        end = -1 if frac[0] < 0.5 else 0
        slope = centre_slope(isum, frac, isum[end])
        if not slope > 0:
            raise SweepError("the sweep falls at its end")
        centre = None
        reach = min((0.5 - frac[end]) / slope, 20 * UNIT_A)
        centre_start = isum[end] + reach
    else:
        centre = crossing(isum, frac)
        slope = centre_slope(isum, frac, centre)
        if not slope > 0:
            raise SweepError("the sweep falls at its centre")

    def params_of(point):
        shape = dict(zip(SHAPE, (point[0] / UNIT_A,) + tuple(point[1:5])))
        shape["centre"] = centre if centre is not None else point[5] * UNIT_A
        return shape

    def cost(point):
        try:
            return float(np.max(np.abs(transfer(isum, params_of(point)) - frac)))
        except SweepError:
            return math.inf

    # start from a plain line bent halfway to each end of the sweep
    start = [slope * UNIT_A,
             0.5 + 0.5 * max(frac[-1] - 0.5, 0.02),
             0.5 - 0.5 * max(0.5 - frac[0], 0.02),
             min(max(frac[-1], 0.52) + 0.02, 1.2),
             max(min(frac[0], 0.48) - 0.02, -0.2)]
    steps = [0.05 * start[0], 0.05, -0.05, 0.01, -0.01]
    if centre is None:
        start.append(centre_start / UNIT_A)
        steps.append(0.5)
    point, _ = simplex(cost, start, steps, iterations)

    # restart once from the result to leave a collapsed simplex
    point, worst = simplex(cost, point, [0.2 * step for step in steps], iterations)
    if not math.isfinite(worst):
        raise SweepError("the fit found no curve in range")
    params = params_of(point)
    params["fit_deviation_pct"] = worst * 100.0
    return params
