#!/usr/bin/env python3
"""Estimator trip points from the trials that estimator_dc wrote.

Each line of trials.txt is one trial of a bisection:

    trial SEARCH TARGET SUM Y X V_OVER V_UNDER V_DD

A search with a positive target is the over threshold, whose comparator
fires above it, and one with a negative target the under threshold, whose
comparator fires below it. Prints each threshold's worst error against
its target and the worse of the two, in mV.
"""

import math
import os
import sys

# Widest bracket a search may end with, in V
RESOLUTION = 0.004

# A decision must lie this far from the rails, as a fraction of vdd
LOGIC_MARGIN = 0.2


class TripError(Exception):
    pass


def parse(lines):
    """Trials as tuples (search, target, sum, over, under, vdd)."""
    trials = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        if fields[0] != "trial" or len(fields) != 9:
            raise TripError(f"line {number}: not a trial: {line.strip()!r}")
        try:
            search = int(fields[1])
            target, total, y, x, over, under, vdd = (float(f) for f in fields[2:])
        except ValueError:
            raise TripError(f"line {number}: a field is not a number: {line.strip()!r}")
        values = (target, total, y, x, over, under, vdd)
        if not all(math.isfinite(v) for v in values):
            raise TripError(f"line {number}: a field is not finite: {line.strip()!r}")
        if abs(y + x - total) > 1e-5:
            raise TripError(f"line {number}: y + x = {y + x:g} is not the sum {total:g}")
        if target == 0 or vdd <= 0:
            raise TripError(f"line {number}: target {target:g} or vdd {vdd:g} is not usable")
        for name, level in (("over", over), ("under", under)):
            if LOGIC_MARGIN * vdd < level < (1 - LOGIC_MARGIN) * vdd:
                raise TripError(f"line {number}: {name} = {level:g} V is no logic level at vdd = {vdd:g} V")
        trials.append((search, target, total, over, under, vdd))
    if not trials:
        raise TripError("no trials")
    return trials


def trip(trials):
    """Trip point of one search from its trials: the middle of the highest
    sum below it and the lowest sum above it."""
    targets = {t[1] for t in trials}
    if len(targets) != 1:
        raise TripError(f"search {trials[0][0]} has targets {sorted(targets)}")
    target = targets.pop()
    below, above = [], []
    for _, _, total, over, under, vdd in trials:
        if target > 0:
            is_above = over > vdd / 2
        else:
            is_above = under < vdd / 2
        (above if is_above else below).append(total)
    if not below or not above:
        side = "above" if not below else "below"
        raise TripError(f"search {trials[0][0]}: every trial lies {side} the trip point, which is outside the window")
    low, high = max(below), min(above)
    if low >= high:
        raise TripError(f"search {trials[0][0]}: decisions are not monotonic ({low:g} decided below, {high:g} above)")
    if high - low > RESOLUTION:
        raise TripError(f"search {trials[0][0]}: bracket {low:g} to {high:g} is wider than {RESOLUTION:g} V")
    return target, (low + high) / 2


def figures(trials):
    """Worst error of each threshold and of both, in mV."""
    searches = {}
    for t in trials:
        searches.setdefault(t[0], []).append(t)
    errors = {"over": [], "under": []}
    trips = {}
    for search in sorted(searches):
        target, point = trip(searches[search])
        trips[search] = point
        errors["over" if target > 0 else "under"].append(1000 * (point - target))
    for name in errors:
        if not errors[name]:
            raise TripError(f"no search of the {name} threshold")
    worst = {name: max(errors[name], key=abs) for name in errors}
    return {
        "over_error_mv": worst["over"],
        "under_error_mv": worst["under"],
        "threshold_error_mv": max(abs(worst["over"]), abs(worst["under"])),
    }, trips


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, "trials.txt")
    try:
        with open(path) as handle:
            values, trips = figures(parse(handle))
    except (OSError, TripError) as error:
        print(f"estimator_trips: {error}", file=sys.stderr)
        return 1
    for search, point in trips.items():
        print(f"trip_{search}_mv = {1000 * point:.3f}")
    for name, value in values.items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
