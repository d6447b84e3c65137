#!/usr/bin/env python3
# Tap ring closure check

import argparse
import os
import sys

import klayout.db as db

NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
NSDM = (93, 44)
PSDM = (94, 20)


class CheckError(Exception):
    pass


def plural(count, noun):
    return f"{count} {noun}" if count == 1 else f"{count} {noun}s"


def read_top(path):
    if not os.path.isfile(path):
        raise CheckError("no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise CheckError(f"cannot read layout: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise CheckError(f"{len(tops)} top cells, expected exactly one")
    return layout, tops[0]


def read_layer(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def hole_region(polygon):
    return db.Region([db.Polygon(list(polygon.each_point_hole(n)))
                      for n in range(polygon.holes())])


def check_file(path, min_gates):
    layout, top = read_top(path)
    poly, diff, tap, nwell, nsdm, psdm = (
        read_layer(layout, top, layer)
        for layer in (POLY, DIFF, TAP, NWELL, NSDM, PSDM))

    # Tap rings of each kind
    # Corners that only touch must not close a ring, so the taps are merged
    # with minimum coherence (KLayout joins touching corners by default).
    taps = {"p-tap": (tap & psdm) - nwell, "n-tap": tap & nsdm & nwell}
    rings = []
    for kind, region in taps.items():
        region.min_coherence = True
        for polygon in region.each_merged():
            rings.append((kind, polygon, hole_region(polygon)))

    # Gates and their enclosure
    failures = []
    enclosed = 0
    gates = list((poly & diff).each_merged())
    for gate in gates:
        gate_region = db.Region(gate)
        if gate_region.inside(nwell).is_empty():
            kind, wanted = "nfet", "p-tap"
        else:
            kind, wanted = "pfet", "n-tap"
        if any(ring_kind == wanted and not gate_region.inside(holes).is_empty()
               for ring_kind, _, holes in rings):
            enclosed += 1
        else:
            centre = gate.bbox().center().to_dtype(layout.dbu)
            failures.append(f"{kind} gate at ({centre.x:.3f}, {centre.y:.3f}) um"
                            f" is not enclosed by a closed {wanted} ring")

    # Rings with a gap
    gaps = 0
    for kind, polygon, holes in rings:
        box = polygon.bbox()
        if any(gate.bbox().inside(box) and db.Region(gate).inside(holes).is_empty()
               for gate in gates):
            gaps += 1
            outline = box.to_dtype(layout.dbu)
            failures.append(f"{kind} ring with a gap, box ({outline.left:.3f},"
                            f" {outline.bottom:.3f}) to ({outline.right:.3f},"
                            f" {outline.top:.3f}) um")

    if len(gates) < min_gates:
        failures.append(f"{plural(len(gates), 'gate')} found,"
                        f" --min-gates is {min_gates}")

    for failure in failures:
        print(f"  {failure}")
    closed = sum(1 for _, polygon, _ in rings if polygon.holes() > 0)
    counts = (f"{plural(len(gates), 'gate')}, {enclosed} enclosed,"
              f" {plural(closed, 'ring')}")
    if gaps:
        counts += f", {plural(gaps, 'ring')} with a gap"
    status = "FAIL" if failures else "PASS"
    print(f"ring_closure {top.name}: {counts}, {status}")
    return not failures


def main():
    parser = argparse.ArgumentParser(
        description="Check that every gate lies inside a closed tap ring.")
    parser.add_argument("--min-gates", type=int, default=1,
                        help="fail a file with fewer gates (default 1)")
    parser.add_argument("files", nargs="+", metavar="FILE.gds")
    args = parser.parse_args()
    if args.min_gates < 0:
        parser.error("--min-gates must not be negative")

    passed = True
    for path in args.files:
        print(f"ring_closure: reading {path}")
        try:
            passed = check_file(path, args.min_gates) and passed
        except CheckError as error:
            print(f"ring_closure {path}: FAIL, {error}")
            passed = False
        except Exception as error:
            print(f"ring_closure {path}: FAIL, unexpected {type(error).__name__}: {error}")
            passed = False
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
