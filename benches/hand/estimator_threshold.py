#!/usr/bin/env python3
"""Estimator trip points by hand, from the extracted capacitors.

Each comparator input node keeps its charge from the end of the reset to
the decision, so its voltage moves by the sum over its capacitors of each
capacitance times the move of the far plate's net, over the node's whole
capacitance. Only the bottom plates move between those two moments (y and
x step before the reset ends), so the trip point of each split is the sum
y + x at which the two nodes of a comparator differ by its offset.

Usage: estimator_threshold.py NETLIST INPUT_AREA_UM2 OFFSET_MV [BENCH_LOG]
"""

import re
import sys

# Gate capacitance of the comparator's input device in saturation, 2/3 of
# Cox W L, with Cox from the oxide of nfet_01v8 (4.148 nm)
COX_FF_PER_UM2 = 8.32

# cap_mim_m3_1: about 2 fF/um2 over the drawn side grown by 0.15 um (the
# kit's model, as in MIM array figures, Hand comparison)
MIM_AREA_FF = 2.0
MIM_GROWTH = 0.15

VCM, VOCM, VREFN = 0.9, 0.8, 0.4

# Bottom nodes: net in phase 1 and level in phase 2
BOTTOMS = {
    "yop": ("yp", VCM), "yon": ("yn", VREFN), "yup": ("yn", VCM), "yun": ("yp", VREFN),
    "xa": ("xp", VCM), "xb": ("xn", VCM),
}

# Searches of estimator_dc: target and y = fixed + fraction s
SPLITS = [
    ("y_alone", 0.0, 1.0), ("x_alone", 0.0, 0.0), ("both_same", 0.0, 0.5), ("both_opposite", None, 0.0),
]

UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "a": 1e-18}


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpna]?)", text)
    if not match:
        raise ValueError(f"capacitance {text!r}")
    return float(match.group(1)) * UNITS.get(match.group(2), 1.0)


def capacitors(lines):
    """Capacitors of the netlist as (net, net, farad)."""
    found = []
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line.rstrip("\n"))
    for line in joined:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        name = fields[0].lower()
        if name.startswith("c") and len(fields) >= 4:
            found.append((fields[1], fields[2], value(fields[3])))
        elif name.startswith("x") and "sky130_fd_pr__cap_mim_m3_1" in fields:
            sizes = dict(f.lower().split("=", 1) for f in fields if "=" in f)
            w, l = float(sizes["w"]), float(sizes["l"])
            side = (w + MIM_GROWTH) * (l + MIM_GROWTH)
            found.append((fields[1], fields[2], MIM_AREA_FF * side * 1e-15))
    if not found:
        raise ValueError("no capacitor in the netlist")
    return found


def node_terms(caps, node, cin):
    """Whole capacitance of a node and its capacitance to each bottom node."""
    total = cin
    to_bottom = {b: 0.0 for b in BOTTOMS}
    for a, b, c in caps:
        if node not in (a, b) or a == b:
            continue
        other = b if a == node else a
        total += c
        if other in to_bottom:
            to_bottom[other] += c
    return total, to_bottom


def move(node, caps, cin, y, x):
    """Voltage move of a node from the reset to the decision."""
    total, to_bottom = node_terms(caps, node, cin)
    levels = {"yp": VOCM + y / 2, "yn": VOCM - y / 2, "xp": VCM + x / 2, "xn": VCM - x / 2}
    return sum(c * (levels[net] - level) for b, c in to_bottom.items() for net, level in [BOTTOMS[b]]) / total


def trip(caps, cin, positive, negative, target, fixed, fraction, offset):
    """Sum y + x at which v(positive) - v(negative) moves by the offset."""
    def difference(s):
        y = (-target if fixed is None else fixed) + fraction * s
        return move(positive, caps, cin, y, s - y) - move(negative, caps, cin, y, s - y)
    low, high = difference(0.0), difference(1.0)
    if high == low:
        raise ValueError(f"{positive} and {negative} do not move apart with y + x")
    return (offset - low) / (high - low)


def bench_trips(path):
    """Trip points that a signoff sim of estimator_dc printed, in mV."""
    trips = {}
    with open(path) as handle:
        for line in handle:
            for name, number in re.findall(r"trip_(\d)_mv=([-0-9.eE+]+)", line):
                trips[int(name)] = float(number)
    if len(trips) != 2 * len(SPLITS):
        raise ValueError(f"{path} holds {len(trips)} trip points, not {2 * len(SPLITS)}")
    return trips


def main():
    if len(sys.argv) not in (4, 5):
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    path = sys.argv[1]
    cin = 2 / 3 * COX_FF_PER_UM2 * float(sys.argv[2]) * 1e-15
    offset = float(sys.argv[3]) / 1000
    try:
        with open(path) as handle:
            caps = capacitors(handle)
        trips = bench_trips(sys.argv[4]) if len(sys.argv) == 5 else None
    except (OSError, ValueError, KeyError) as error:
        print(f"estimator_threshold: {error}", file=sys.stderr)
        return 1
    print(f"comparator input: {cin * 1e15:.1f} fF, offset {offset * 1000:.3f} mV")
    for node in ("op", "on", "up", "un"):
        total, to_bottom = node_terms(caps, node, cin)
        named = " ".join(f"{b} {c * 1e15:.2f}" for b, c in to_bottom.items() if c > 1e-17)
        print(f"{node}: whole {total * 1e15:.2f} fF, to {named} (fF)")
    search = 0
    for name, positive, negative, target in (("over", "op", "on", 0.5), ("under", "up", "un", -0.5)):
        for split, fixed, fraction in SPLITS:
            point = 1000 * trip(caps, cin, positive, negative, target, fixed, fraction, offset)
            line = f"{name} {split}: hand {point:.2f} mV"
            if trips is not None:
                line += f", estimator_dc {trips[search]:.2f} mV, difference {trips[search] - point:.2f} mV"
            print(line)
            search += 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
