"""Figures read from simulated curves: unity-gain points, switching point, square-law fits and equation (1)."""

import math
from pathlib import Path

from . import StudyError


def read_table(path, columns=2):
    """Rows of numbers that ngspice's wrdata wrote with one scale column; anything else fails."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"no curve {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        words = line.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise StudyError(f"{path} line {number} is not numbers: {line.strip()!r}") from None
        if len(values) != columns:
            raise StudyError(f"{path} line {number} has {len(values)} values, not {columns}")
        if not all(math.isfinite(value) for value in values):
            raise StudyError(f"{path} line {number} holds a value that is not finite: {line.strip()!r}")
        rows.append(values)
    if len(rows) < 3:
        raise StudyError(f"{path} holds {len(rows)} points, too few for a curve")
    return [list(column) for column in zip(*rows)]


def read_sweep(path, low, high, step):
    """A DC sweep that must run from low to high; ngspice keeps the points of an interrupted sweep."""
    xs, ys = read_table(path)
    if abs(xs[0] - low) > step / 2 or abs(xs[-1] - high) > step / 2:
        raise StudyError(f"{path} runs from {xs[0]:.6g} to {xs[-1]:.6g} V, not from {low:g} to {high:g} V")
    return xs, ys


def _rising(xs):
    if any(b <= a for a, b in zip(xs, xs[1:])):
        raise StudyError("the swept input does not rise at every point")


def gains(vin, vout):
    """Slope of the curve between neighbouring points, at their midpoints."""
    _rising(vin)
    middles = [(a + b) / 2 for a, b in zip(vin, vin[1:])]
    slopes = [(d - c) / (b - a) for a, b, c, d in zip(vin, vin[1:], vout, vout[1:])]
    return middles, slopes


def unity_gain(vin, vout):
    """V_IL and V_IH of an inverting curve: the lowest and highest inputs where its slope is -1."""
    middles, slopes = gains(vin, vout)
    crossings = []
    for index in range(len(slopes) - 1):
        a, b = slopes[index] + 1, slopes[index + 1] + 1
        if a == 0:
            crossings.append(middles[index])
        elif a * b < 0:
            crossings.append(middles[index] + (middles[index + 1] - middles[index]) * a / (a - b))
    if slopes[-1] + 1 == 0:
        crossings.append(middles[-1])
    if len(crossings) < 2:
        raise StudyError(f"the curve has {len(crossings)} unity-gain point{'s' if len(crossings) != 1 else ''}, not two")
    return crossings[0], crossings[-1]


def switching_point(vin, vout):
    """The input at which the output equals the input."""
    _rising(vin)
    differences = [out - value for value, out in zip(vin, vout)]
    for index, a in enumerate(differences):
        if a == 0:
            return vin[index]
        b = differences[index + 1] if index + 1 < len(differences) else a
        if a > 0 > b:
            return vin[index] + (vin[index + 1] - vin[index]) * a / (a - b)
    raise StudyError("the curve never crosses its input")


def square_law(vgs, current):
    """Threshold and gain factor of a device in saturation, from the steepest tangent of sqrt(I) against V_GS.

    Returns (vth, beta) with I = beta / 2 * (V_GS - vth) ** 2 on that tangent.
    """
    _rising(vgs)
    if len(vgs) != len(current):
        raise StudyError("the sweep has unequal columns")
    roots = [math.sqrt(abs(value)) for value in current]
    best = None
    for index in range(len(vgs) - 1):
        slope = (roots[index + 1] - roots[index]) / (vgs[index + 1] - vgs[index])
        if best is None or slope > best[0]:
            best = (slope, index)
    slope, index = best
    if slope <= 0:
        raise StudyError("the device current never rises with its gate voltage")
    middle = (vgs[index] + vgs[index + 1]) / 2
    root = (roots[index] + roots[index + 1]) / 2
    return middle - root / slope, 2 * slope ** 2


def equation_one(vdd, vthn, vthp, k):
    """Switching point of an inverter, equation (1) of the NPCPL paper, with K = beta_p / beta_n."""
    if k <= 0:
        raise StudyError(f"K must be positive, not {k}")
    root = math.sqrt(k)
    return (root * (vdd - abs(vthp)) + vthn) / (1 + root)


def _pick(candidates, better):
    candidates = list(candidates)
    if not candidates:
        raise StudyError("nothing to choose from")
    chosen = candidates[0]
    for key, value in candidates[1:]:
        if better(value, chosen[1]):
            chosen = (key, value)
    return chosen


def least(candidates):
    """(key, value) of the least value; the first of equal values wins."""
    return _pick(candidates, lambda value, best: value < best)


def greatest(candidates):
    """(key, value) of the greatest value; the first of equal values wins."""
    return _pick(candidates, lambda value, best: value > best)
