#!/usr/bin/env python3
# Ring check case layouts

import os
import sys

import klayout.db as db

LAYERS = {"activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "metal1": (8, 0),
          "psd": (14, 0), "nwell": (31, 0)}
WIDTH = 0.36
CUT = 0.16
PITCH = 0.34
SIZE = 6.0


class Case:
    def __init__(self, name):
        self.name = name
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.shapes = {layer: db.Region() for layer in LAYERS}

    def box(self, layer, x1, y1, x2, y2):
        self.shapes[layer].insert(db.DBox(x1, y1, x2, y2).to_itype(self.layout.dbu))

    def cut_out(self, layers, x1, y1, x2, y2):
        hole = db.Region(db.DBox(x1, y1, x2, y2).to_itype(self.layout.dbu))
        for layer in layers:
            self.shapes[layer] = self.shapes[layer] - hole

    def drop_cuts(self, x1, y1, x2, y2):
        area = db.Region(db.DBox(x1, y1, x2, y2).to_itype(self.layout.dbu))
        self.shapes["cont"] = self.shapes["cont"].not_interacting(area)

    def write(self, folder):
        for layer, region in self.shapes.items():
            index = self.layout.layer(*LAYERS[layer])
            self.top.shapes(index).insert(region.merged())
        path = os.path.join(folder, f"{self.name}.gds")
        self.layout.write(path)
        print(f"wrote {path}")


# Draw a square ring of side SIZE with its lower left at x, y
def ring(case, x, y, kind="p", well="box", bare=None):
    x2, y2 = x + SIZE, y + SIZE
    sides = {
        "bottom": (x, y, x2, y + WIDTH),
        "top": (x, y2 - WIDTH, x2, y2),
        "left": (x, y + WIDTH, x + WIDTH, y2 - WIDTH),
        "right": (x2 - WIDTH, y + WIDTH, x2, y2 - WIDTH),
    }
    for name, (sx1, sy1, sx2, sy2) in sides.items():
        case.box("activ", sx1, sy1, sx2, sy2)
        case.box("metal1", sx1, sy1, sx2, sy2)
        if kind == "p":
            case.box("psd", sx1 - 0.03, sy1 - 0.03, sx2 + 0.03, sy2 + 0.03)
        elif well == "ring":
            case.box("nwell", sx1 - 0.31, sy1 - 0.31, sx2 + 0.31, sy2 + 0.31)
        if name == bare:
            continue

        # space contacts along the side's centre line
        inset = (WIDTH - CUT) / 2.0
        along = sx2 - sx1 > sy2 - sy1
        start, end = (sx1, sx2) if along else (sy1, sy2)
        position = start + 0.1
        while position + CUT <= end - 0.1 + 1e-9:
            if along:
                case.box("cont", position, sy1 + inset, position + CUT, sy1 + inset + CUT)
            else:
                case.box("cont", sx1 + inset, position, sx1 + inset + CUT, position + CUT)
            position += PITCH
    if kind == "n" and well == "box":
        case.box("nwell", x - 0.31, y - 0.31, x2 + 0.31, y2 + 0.31)


# Draw one transistor with its gate centred on x, y
def device(case, x, y, kind="n"):
    case.box("activ", x - 1.0, y - 0.4, x + 1.0, y + 0.4)
    case.box("gatpoly", x - 0.065, y - 0.6, x + 0.065, y + 0.6)
    if kind == "p":
        case.box("psd", x - 1.1, y - 0.5, x + 1.1, y + 0.5)


def nmos_in_ring(name):
    case = Case(name)
    ring(case, 0, 0)
    device(case, 3, 3)
    return case


def main(folder):
    os.makedirs(folder, exist_ok=True)
    cases = []

    # both types, each in its own ring
    case = nmos_in_ring("clean")
    ring(case, 10, 0, kind="n")
    device(case, 13, 3, kind="p")
    cases.append(case)

    # a 0.5 um gap through the right side's diffusion, Metal1 left whole
    case = nmos_in_ring("diffusion_gap")
    case.cut_out(["activ", "psd"], 5.6, 2.75, 6.1, 3.25)
    case.drop_cuts(5.6, 2.75, 6.1, 3.25)
    cases.append(case)

    # a 0.5 um gap through the top side's Metal1 and its contacts
    case = nmos_in_ring("metal1_gap")
    case.cut_out(["metal1"], 2.75, 5.6, 3.25, 6.1)
    case.drop_cuts(2.75, 5.6, 3.25, 6.1)
    cases.append(case)

    # no contacts on the left side
    case = Case("bare_side")
    ring(case, 0, 0, bare="left")
    device(case, 3, 3)
    cases.append(case)

    # a second nmos to the right of the ring
    case = nmos_in_ring("outside")
    device(case, 9, 3)
    cases.append(case)

    # an nmos inside an n+ ring whose n-well is only under the ring
    case = Case("wrong_type")
    ring(case, 0, 0, kind="n", well="ring")
    device(case, 3, 3)
    cases.append(case)

    # one ring and one gate, listed in the table with other counts
    for name in ("few_gates", "few_rings", "unlisted"):
        cases.append(nmos_in_ring(name))

    # two gates in one ring
    case = Case("more_gates")
    ring(case, 0, 0)
    device(case, 3, 2)
    device(case, 3, 4)
    cases.append(case)

    for case in cases:
        case.write(folder)

    # junk bytes in place of a stream
    path = os.path.join(folder, "garbled.gds")
    with open(path, "wb") as handle:
        handle.write(b"\x07\x13junk\xff\x00" * 64)
    print(f"wrote {path}")


if __name__ == "__main__":
    main(sys.argv[1])
