#!/usr/bin/env python3
# Generates the ring closure test layouts

import os
import sys

import klayout.db as db

NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
NSDM = (93, 44)
PSDM = (94, 20)

TAP_WIDTH = 0.29
RING_SPACE = 0.4
IMPLANT_ENCLOSURE = 0.125
WELL_ENCLOSURE = 0.18


def draw(cell, layer, box):
    cell.shapes(cell.layout().layer(*layer)).insert(db.DBox(*box))


def grow(box, amount):
    left, bottom, right, top = box
    return (left - amount, bottom - amount, right + amount, top + amount)


def draw_gate(cell, x, y, kind):
    """One-finger nfet or pfet, diffusion 1.0 x 0.42 um with its lower left at (x, y)"""
    diffusion = (x, y, x + 1.0, y + 0.42)
    draw(cell, DIFF, diffusion)
    draw(cell, NSDM if kind == "nfet" else PSDM, grow(diffusion, IMPLANT_ENCLOSURE))
    draw(cell, POLY, (x + 0.425, y - 0.13, x + 0.575, y + 0.55))
    if kind == "pfet":
        draw(cell, NWELL, grow(diffusion, WELL_ENCLOSURE))


def ring_inside(x, y):
    return (x - RING_SPACE, y - RING_SPACE, x + 1.0 + RING_SPACE, y + 0.42 + RING_SPACE)


def draw_ring(cell, x, y, kind, opening=None):
    """Tap ring around the gate drawn at (x, y); an n-tap ring sits in its own nwell ring"""
    left, bottom, right, top = ring_inside(x, y)
    w = TAP_WIDTH
    sides = [
        (left - w, bottom - w, right + w, bottom),
        (left - w, top, right + w, top + w),
        (left - w, bottom, left, top),
        (right, bottom, right + w, top),
    ]
    if opening == "gap":
        sides[3] = (right, bottom, right + w, top - 0.005)
    elif opening == "corner":
        # Top side and right side meet at one corner point only
        sides = [
            (left - w, bottom - w, right, bottom),
            (left - w, top, right, top + w),
            (left - w, bottom, left, top),
            (right, bottom - w, right + w, top),
        ]

    for side in sides:
        draw(cell, TAP, side)
        draw(cell, PSDM if kind == "p-tap" else NSDM, grow(side, IMPLANT_ENCLOSURE))
        if kind == "n-tap":
            draw(cell, NWELL, grow(side, WELL_ENCLOSURE))


def well_over_ring(cell, x, y):
    draw(cell, NWELL, grow(ring_inside(x, y), TAP_WIDTH + WELL_ENCLOSURE))


# Cases
def closed(top):
    draw_gate(top, 0, 0, "nfet")
    draw_ring(top, 0, 0, "p-tap")


def gap(top):
    draw_gate(top, 0, 0, "nfet")
    draw_ring(top, 0, 0, "p-tap", "gap")


def corner(top):
    draw_gate(top, 0, 0, "nfet")
    draw_ring(top, 0, 0, "p-tap", "corner")


def no_ring(top):
    draw_gate(top, 0, 0, "nfet")


def nfet_in_ntap(top):
    draw_gate(top, 0, 0, "nfet")
    draw_ring(top, 0, 0, "n-tap")


def enclosed_first(top):
    draw_gate(top, 0, 0, "nfet")
    draw_ring(top, 0, 0, "p-tap")
    draw_gate(top, 3, 0, "nfet")


def enclosed_second(top):
    draw_gate(top, 3, 0, "nfet")
    draw_gate(top, 0, 0, "nfet")
    draw_ring(top, 0, 0, "p-tap")


def pfet_in_ntap(top):
    draw_gate(top, 0, 0, "pfet")
    well_over_ring(top, 0, 0)
    draw_ring(top, 0, 0, "n-tap")


def pfet_in_ptap(top):
    draw_gate(top, 0, 0, "pfet")
    draw_ring(top, 0, 0, "p-tap")


def hierarchy(top):
    # Place the gate cell away from its origin so that the transformation matters
    layout = top.layout()
    device = layout.create_cell("hierarchy_nfet")
    draw_gate(device, 0, 0, "nfet")
    top.insert(db.DCellInstArray(device.cell_index(), db.DTrans(5.0, 3.0)))
    draw_ring(top, 5.0, 3.0, "p-tap")


def ring_only(top):
    draw_ring(top, 0, 0, "p-tap")


def two_tops(top):
    draw_gate(top, 0, 0, "nfet")
    draw_ring(top, 0, 0, "p-tap")
    draw_gate(top.layout().create_cell("two_tops_other"), 0, 0, "nfet")


CASES = [closed, gap, corner, no_ring, nfet_in_ntap, enclosed_first,
         enclosed_second, pfet_in_ntap, pfet_in_ptap, hierarchy, ring_only,
         two_tops]


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: ring_cases.py FOLDER")
    folder = sys.argv[1]
    os.makedirs(folder, exist_ok=True)
    for case in CASES:
        layout = db.Layout()
        layout.dbu = 0.001
        case(layout.create_cell(case.__name__))
        path = os.path.join(folder, case.__name__ + ".gds")
        layout.write(path)
        print(f"ring_cases: wrote {path}")


if __name__ == "__main__":
    main()
