#!/usr/bin/env python3
# Guard-ring continuity check

import math
import os
import re
import sys
import traceback

import klayout.db as db

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
PSD = (14, 0)
NWELL = (31, 0)

CONTACT_REACH_UM = 1.0
CLOSING_STEPS_UM = (0.25, 0.5, 1.0, 2.0)


class Report:
    def __init__(self):
        self.faults = 0

    def fault(self, text):
        self.faults += 1
        print(f"FAULT {text}", flush=True)

    def note(self, text):
        print(text, flush=True)


def where(box, dbu):
    centre = box.center()
    return f"({centre.x * dbu:.3f}, {centre.y * dbu:.3f}) um"


def hole_regions(polygon):
    return [db.Region(db.Polygon(list(polygon.each_point_hole(index))))
            for index in range(polygon.holes())]


def read_table(path, report):
    table = {}
    try:
        handle = open(path)
    except OSError as error:
        report.fault(f"{path}: cannot read the table: {error.strerror}")
        return table
    with handle:
        for number, line in enumerate(handle, 1):
            text = line.split("#", 1)[0].strip()
            if not text:
                continue
            match = re.fullmatch(r"(\S+)\s+([0-9]+)\s+([0-9]+)", text)
            if not match:
                report.fault(f"{path}: line {number} does not parse: '{line.rstrip()}'")
                continue
            cell, rings, gates = match.group(1), int(match.group(2)), int(match.group(3))
            if cell in table:
                report.fault(f"{path}: line {number} lists {cell} a second time")
                continue
            table[cell] = (rings, gates)
    report.note(f"table {path}: cells {len(table)}")
    return table


def read_top(path, report):
    if not os.path.isfile(path):
        report.fault(f"{path}: GDS missing")
        return None, None
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        report.fault(f"{path}: cannot read the GDS: {error}")
        return None, None
    tops = layout.top_cells()
    if len(tops) != 1:
        report.fault(f"{path}: {len(tops)} top cells, expected one")
        return None, None
    return layout, tops[0]


# Return whether some polygon of cover has a hole that holds all of the hole
def encircles(cover, hole):
    for polygon in cover.each():
        for inner in hole_regions(polygon):
            if (hole - inner).is_empty():
                return True
    return False


# Find where an open diffusion strip would close around a stray gate. Closing
# in steps keeps a small ring's own hole from filling in.
def find_diffusion_gap(strip, gate, dbu):
    for step in CLOSING_STEPS_UM:
        size = round(step / dbu)
        closed = strip.sized(size).sized(-size)
        for polygon in closed.each():
            if any(not gate.inside(hole).is_empty() for hole in hole_regions(polygon)):
                gaps = sorted((closed - strip).each(), key=lambda piece: piece.area())
                return gaps[-1].bbox() if gaps else None
    return None


def check_cell(layout, top, table, source, report):
    dbu = layout.dbu
    name = top.name

    def drawn(pair):
        index = layout.find_layer(*pair)
        if index is None:
            return db.Region()
        return db.Region(top.begin_shapes_rec(index)).merged()

    activ = drawn(ACTIV)
    poly = drawn(GATPOLY)
    contact = drawn(CONT)
    metal1 = drawn(METAL1)
    psd = drawn(PSD)
    nwell = drawn(NWELL)

    # sort the gates by well
    gates = (poly & activ).merged()
    nmos = gates.outside(nwell)
    pmos = gates.inside(nwell)
    across = gates.overlapping(nwell).not_inside(nwell)

    # split the tie diffusion by type
    ties = activ - poly
    kinds = [
        ("p+", ((ties & psd) - nwell).merged(), "nmos", nmos),
        ("n+", ((ties & nwell) - psd).merged(), "pmos", pmos),
    ]

    # count the closed rings
    rings = {}
    for kind, diffusion, _, _ in kinds:
        rings[kind] = [polygon for polygon in diffusion.each() if polygon.holes() > 0]
    total_rings = sum(len(found) for found in rings.values())
    report.note(f"{name}: rings {total_rings} (p+ {len(rings['p+'])}, n+ {len(rings['n+'])}), "
                f"gates {gates.count()} (nmos {nmos.count()}, pmos {pmos.count()}) in {source}")

    for gate in across.each():
        report.fault(f"{name}: gate across the NWell edge at {where(gate.bbox(), dbu)}")

    # Circumscribe the contact reach polygon, so that a point exactly 1.0 um
    # from a contact is not flagged for the polygon's flat sides.
    reach = CONTACT_REACH_UM / dbu / math.cos(math.pi / 64)
    circle = db.Polygon([db.Point(round(reach * math.cos(2 * math.pi * step / 64)),
                                  round(reach * math.sin(2 * math.pi * step / 64)))
                         for step in range(64)])

    # report gates outside every ring of their type, and open strips around them
    for kind, diffusion, device, devices in kinds:
        holes = db.Region()
        for polygon in rings[kind]:
            for hole in hole_regions(polygon):
                holes += hole
        stray = devices.not_inside(holes.merged())
        for gate in stray.each():
            report.fault(f"{name}: {device} gate outside every {kind} ring at {where(gate.bbox(), dbu)}")
        strips = [polygon for polygon in diffusion.each() if polygon.holes() == 0]
        for polygon in strips:
            strip = db.Region(polygon)
            caught = stray.inside(db.Region(polygon.bbox()))
            if caught.is_empty():
                continue
            gap = find_diffusion_gap(strip, caught, dbu)
            if gap is not None:
                report.fault(f"{name}: {kind} ring open, diffusion gap at {where(gap, dbu)}")

        # check the Metal1 and the contacts of each ring
        for polygon in rings[kind]:
            ring = db.Region(polygon)
            cover = (metal1 & ring).merged()
            outline = db.Region(db.Polygon(list(polygon.each_point_hull()))).edges()
            for hole in hole_regions(polygon):
                if encircles(cover, hole):
                    continue
                cuts = (ring - metal1).merged().interacting(outline).interacting(hole.edges())
                spots = [piece.bbox() for piece in cuts.each()] or [polygon.bbox()]
                for spot in spots:
                    report.fault(f"{name}: {kind} ring Metal1 not closed, gap at {where(spot, dbu)}")
            reached = contact.inside(cover).minkowski_sum(circle)
            for piece in (ring - reached).merged().each():
                report.fault(f"{name}: {kind} ring has no contact within {CONTACT_REACH_UM} um "
                             f"at {where(piece.bbox(), dbu)}")

    # compare the counts with the table
    if name not in table:
        report.fault(f"{name}: top cell not in the table")
        return
    listed_rings, listed_gates = table[name]
    for what, found, listed in (("rings", total_rings, listed_rings),
                                ("gates", gates.count(), listed_gates)):
        if found < listed:
            report.fault(f"{name}: fewer {what} than the table: {found} found, {listed} listed")
        elif found > listed:
            report.fault(f"{name}: more {what} than the table: {found} found, {listed} listed")


def main(arguments):
    report = Report()
    if len(arguments) < 2:
        report.fault("usage: ring_check.py TABLE GDS [GDS ...]")
        return report
    table = read_table(arguments[0], report)
    for path in arguments[1:]:
        layout, top = read_top(path, report)
        if top is not None:
            check_cell(layout, top, table, path, report)
    return report


if __name__ == "__main__":
    try:
        report = main(sys.argv[1:])
        failed = report.faults > 0
        print(f"faults {report.faults}")
    except Exception:
        traceback.print_exc(file=sys.stdout)
        failed = True
    print("RING CHECK FAIL" if failed else "RING CHECK PASS", flush=True)
    sys.exit(1 if failed else 0)
