#!/usr/bin/env python3
"""Read static noise margin of one bitcell from its two butterfly half-curves."""

import math
import os
import sys

CURVE_FILES = {"q": "snm_curve_q.txt", "qb": "snm_curve_qb.txt"}
SWEEP_COLUMN = "v-sweep"
NODE_COLUMNS = {"q": "v(xcell.q)", "qb": "v(xcell.qb)"}
MIN_POINTS = 50

# The forced node must follow its source to within this, or the forcing resistor was not switched.
FORCE_TOLERANCE = 1e-3

# Beyond each stable point the curves leave a sliver of a few microvolts, which is no lobe.
MIN_LOBE = 1e-3


class CurveError(Exception):
    pass


def read_curve(path, forced):
    """Return the (q, qb) points of one half-curve written by wrdata."""
    if not os.path.isfile(path):
        raise CurveError(f"{path}: missing")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines:
        raise CurveError(f"{path}: empty")

    header = [name.lower() for name in lines[0]]
    wanted = [SWEEP_COLUMN, NODE_COLUMNS["q"], NODE_COLUMNS["qb"]]
    if sorted(header) != sorted(wanted):
        raise CurveError(f"{path}: columns {lines[0]}, expected {wanted}")
    index = {name: header.index(name) for name in wanted}

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise CurveError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise CurveError(f"{path}:{number}: not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise CurveError(f"{path}:{number}: not finite")
        rows.append(values)
    if len(rows) < MIN_POINTS:
        raise CurveError(f"{path}: {len(rows)} points, expected at least {MIN_POINTS}")

    sweep = [row[index[SWEEP_COLUMN]] for row in rows]
    node = [row[index[NODE_COLUMNS[forced]]] for row in rows]
    if any(b <= a for a, b in zip(sweep, sweep[1:])):
        raise CurveError(f"{path}: sweep is not increasing")
    if abs(sweep[0]) > FORCE_TOLERANCE:
        raise CurveError(f"{path}: sweep starts at {sweep[0]} V, not at 0")
    worst = max(abs(s - n) for s, n in zip(sweep, node))
    if worst > FORCE_TOLERANCE:
        raise CurveError(f"{path}: {NODE_COLUMNS[forced]} is off its source by {worst:.4g} V")

    return [(row[index[NODE_COLUMNS["q"]]], row[index[NODE_COLUMNS["qb"]]]) for row in rows]


def rotated(points):
    """Rotate by 45 degrees and sort along u, which a falling transfer curve crosses once."""
    pairs = [((q - qb) / math.sqrt(2), (q + qb) / math.sqrt(2)) for q, qb in points]
    steps = [b[0] - a[0] for a, b in zip(pairs, pairs[1:])]
    if not (all(step > 0 for step in steps) or all(step < 0 for step in steps)):
        raise CurveError("half-curve does not fall monotonically")
    return sorted(pairs)


def interpolate(pairs, u):
    low, high = 0, len(pairs) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if pairs[middle][0] <= u:
            low = middle
        else:
            high = middle
    (u0, v0), (u1, v1) = pairs[low], pairs[high]
    return v0 + (v1 - v0) * (u - u0) / (u1 - u0)


def lobes(forced_q, forced_qb):
    """Largest square side in each lobe, in volts, as (positive side, negative side).

    The square's diagonal runs along the rotated v axis between the curves, so its side is
    the largest v difference on each side of the crossings divided by sqrt(2)."""
    first = rotated(forced_q)
    second = rotated(forced_qb)
    start = max(first[0][0], second[0][0])
    stop = min(first[-1][0], second[-1][0])
    if stop <= start:
        raise CurveError("half-curves do not overlap")

    # Evaluate at every sample of both curves, so the kinks of a piecewise-linear curve are kept
    grid = sorted({u for u, _ in first + second if start <= u <= stop} | {start, stop})
    difference = [interpolate(first, u) - interpolate(second, u) for u in grid]

    positive = max(difference) / math.sqrt(2)
    negative = -min(difference) / math.sqrt(2)
    if positive < MIN_LOBE or negative < MIN_LOBE:
        raise CurveError(
            f"no two lobes (largest squares {positive * 1e3:.3f} mV and {negative * 1e3:.3f} mV)")
    return positive, negative


def read_margin(folder):
    forced_q = read_curve(os.path.join(folder, CURVE_FILES["q"]), "q")
    forced_qb = read_curve(os.path.join(folder, CURVE_FILES["qb"]), "qb")
    sweep_end = (forced_q[-1][0], forced_qb[-1][1])
    if abs(sweep_end[0] - sweep_end[1]) > FORCE_TOLERANCE:
        raise CurveError(f"sweeps end at {sweep_end[0]} V and {sweep_end[1]} V")
    supply = os.environ.get("SIGNOFF_VDD")
    if supply is not None and abs(sweep_end[0] - float(supply)) > FORCE_TOLERANCE:
        raise CurveError(f"sweeps end at {sweep_end[0]} V, supply is {supply} V")
    return min(lobes(forced_q, forced_qb))


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("snm_margin: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        margin = read_margin(folder)
    except CurveError as error:
        print(f"snm_margin: {error}", file=sys.stderr)
        return 1
    print(f"read_margin_mv = {margin * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
