#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# make_cases.py    test layouts for the guard-ring check
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import klayout.db as db

ACTIV    = (1, 0)
GATPOLY  = (5, 0)
CONT     = (6, 0)
METAL1   = (8, 0)
M1_TEXT  = (8, 25)
PSD      = (14, 0)
VIA1     = (19, 0)
METAL2   = (10, 0)
M2_TEXT  = (10, 25)

# pair stripes in um, (x0, y0, x1, y1)
STRIPES  = [(0, 0, 10, 2), (0, 4, 10, 6), (0, 8, 10, 10)]
FINGERS  = [2, 4, 6, 8]
BOUNDS   = (0, 0, 10, 10)


def nm(value):
    return round(value * 1000)


def box(x0, y0, x1, y1):
    return db.Box(nm(x0), nm(y0), nm(x1), nm(y1))


class Sheet:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("leantank_core")

    def shapes(self, cell, spec):
        return cell.shapes(self.layout.layer(*spec))

    def place(self, parent, child, dx=0, dy=0):
        parent.insert(db.CellInstArray(child.cell_index(), db.Trans(nm(dx), nm(dy))))

    def write(self, path):
        self.layout.write(str(path))


# ------------------------------------------------------------------------------
# Building blocks
# ------------------------------------------------------------------------------
def pair(sheet, name="leantank_pair", doped=False, stray=False):
    cell = sheet.layout.create_cell(name)
    stripes = STRIPES + [(20, 0, 24, 2)] if stray else STRIPES
    for stripe in stripes:
        sheet.shapes(cell, ACTIV).insert(box(*stripe))
        if doped:
            sheet.shapes(cell, PSD).insert(box(*stripe).enlarged(nm(0.2)))
    for x in FINGERS:
        sheet.shapes(cell, GATPOLY).insert(box(x - 0.065, -0.18, x + 0.065, 10.18))
    return cell


def ring(sheet, cell, gap, width=1.0, label="VSS", opening=False):
    """Ptap frame whose inner edge sits `gap` um outside the pair stripes."""
    x0, y0, x1, y1 = BOUNDS
    inner = box(x0 - gap, y0 - gap, x1 + gap, y1 + gap)
    outer = inner.enlarged(nm(width))
    frame = db.Region(outer) - db.Region(inner)
    cut = db.Region()
    if opening:
        middle = (y0 + y1) / 2
        cut = db.Region(box(x1 + gap - 0.5, middle - 0.5, x1 + gap + width + 0.5, middle + 0.5))

    sheet.shapes(cell, ACTIV).insert(frame - cut)
    psd = db.Region(outer.enlarged(nm(0.2))) - db.Region(inner.enlarged(nm(-0.2)))
    sheet.shapes(cell, PSD).insert(psd - cut.sized(nm(0.2)))
    sheet.shapes(cell, METAL1).insert(frame)

    # contacts along the frame centre line
    half = nm(0.08)
    for x in range(outer.left + nm(0.5), outer.right - nm(0.4), nm(2.0)):
        for y in (inner.bottom - nm(width / 2), inner.top + nm(width / 2)):
            sheet.shapes(cell, CONT).insert(db.Box(x - half, y - half, x + half, y + half))
    for y in range(outer.bottom + nm(0.5), outer.top - nm(0.4), nm(2.0)):
        for x in (inner.left - nm(width / 2), inner.right + nm(width / 2)):
            contact = db.Box(x - half, y - half, x + half, y + half)
            if cut.interacting(db.Region(contact)).is_empty():
                sheet.shapes(cell, CONT).insert(contact)

    anchor = db.Point(nm((x0 + x1) / 2), inner.bottom - nm(width / 2))
    if label:
        sheet.shapes(sheet.top, M1_TEXT).insert(db.Text(label, db.Trans(anchor)))
    return anchor


def rail(sheet, name, y):
    sheet.shapes(sheet.top, METAL1).insert(box(-30, y, 40, y + 2))
    sheet.shapes(sheet.top, M1_TEXT).insert(db.Text(name, db.Trans(nm(-29), nm(y + 1))))


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------
def clean(sheet):
    sheet.place(sheet.top, pair(sheet))
    ring(sheet, sheet.top, gap=2.0)
    rail(sheet, "VDD", 20)


def open_ring(sheet):
    sheet.place(sheet.top, pair(sheet))
    ring(sheet, sheet.top, gap=2.0, opening=True)


def wrong_net(sheet):
    sheet.place(sheet.top, pair(sheet))
    ring(sheet, sheet.top, gap=2.0, label="VDD")


def shorted(sheet):
    clean(sheet)
    sheet.shapes(sheet.top, METAL1).insert(box(-3, 10, -2, 21))


def unlabelled(sheet):
    sheet.place(sheet.top, pair(sheet))
    ring(sheet, sheet.top, gap=2.0, label=None)
    rail(sheet, "VSS", -30)


def no_ring(sheet):
    sheet.place(sheet.top, pair(sheet))
    rail(sheet, "VSS", -30)


def double_ring(sheet):
    sheet.place(sheet.top, pair(sheet))
    ring(sheet, sheet.top, gap=2.0)
    ring(sheet, sheet.top, gap=5.0)


def partial(sheet):
    sheet.place(sheet.top, pair(sheet, stray=True))
    ring(sheet, sheet.top, gap=2.0)


def far_20000(sheet):
    sheet.place(sheet.top, pair(sheet))
    ring(sheet, sheet.top, gap=15.0)


def far_20005(sheet):
    sheet.place(sheet.top, pair(sheet))
    ring(sheet, sheet.top, gap=15.005)


def missing_pair(sheet):
    for stripe in STRIPES:
        sheet.shapes(sheet.top, ACTIV).insert(box(*stripe))
    ring(sheet, sheet.top, gap=2.0)


def no_active(sheet):
    sheet.place(sheet.top, pair(sheet, doped=True))
    ring(sheet, sheet.top, gap=2.0)


def pair_unplaced(sheet):
    pair(sheet)
    ring(sheet, sheet.top, gap=2.0)


def pair_twice(sheet):
    cell = pair(sheet)
    sheet.place(sheet.top, cell)
    sheet.place(sheet.top, cell, dx=60)
    ring(sheet, sheet.top, gap=2.0)


def outer_closed(sheet):
    sheet.place(sheet.top, pair(sheet))
    ring(sheet, sheet.top, gap=2.0, opening=True)
    ring(sheet, sheet.top, gap=5.0, label="VDD")


def inner_closed(sheet):
    sheet.place(sheet.top, pair(sheet))
    ring(sheet, sheet.top, gap=2.0)
    ring(sheet, sheet.top, gap=5.0, label="VDD", opening=True)


def ring_in_pair(sheet):
    cell = pair(sheet)
    sheet.place(sheet.top, cell, dx=3, dy=-7)
    ring(sheet, cell, gap=2.0, label=None)
    sheet.shapes(sheet.top, M1_TEXT).insert(db.Text("VSS", db.Trans(nm(8), nm(-7 - 2.5))))


def via_metal2(sheet):
    devices = sheet.layout.create_cell("leantank_devices")
    guard = sheet.layout.create_cell("leantank_guard")
    sheet.place(devices, pair(sheet), dx=1, dy=1)
    sheet.place(sheet.top, devices, dx=-1, dy=-1)
    sheet.place(sheet.top, guard)
    anchor = ring(sheet, guard, gap=2.0, label=None)

    half = nm(0.095)
    sheet.shapes(guard, VIA1).insert(db.Box(anchor.x - half, anchor.y - half,
                                            anchor.x + half, anchor.y + half))
    sheet.shapes(sheet.top, METAL2).insert(db.Box(anchor.x - nm(1), anchor.y + nm(0.3),
                                                  anchor.x + nm(1), anchor.y - nm(8)))
    sheet.shapes(sheet.top, M2_TEXT).insert(db.Text("VSS", db.Trans(anchor.x, anchor.y - nm(7))))


def shared_device(sheet):
    """The pair's stripes sit in a device cell that is also placed far outside the ring."""
    device = sheet.layout.create_cell("nmos_unit")
    for stripe in STRIPES:
        sheet.shapes(device, ACTIV).insert(box(*stripe))
    cell = sheet.layout.create_cell("leantank_pair")
    sheet.place(cell, device)
    elsewhere = sheet.layout.create_cell("leantank_mirror")
    sheet.place(elsewhere, device)
    sheet.place(sheet.top, cell)
    sheet.place(sheet.top, elsewhere, dx=60)
    ring(sheet, sheet.top, gap=2.0)


CASES = {case.__name__: case for case in (
    shared_device,
    clean, open_ring, wrong_net, shorted, unlabelled, no_ring, double_ring, partial,
    far_20000, far_20005, missing_pair, no_active, pair_unplaced, pair_twice,
    outer_closed, inner_closed, ring_in_pair, via_metal2)}


def draw(name, folder):
    sheet = Sheet()
    CASES[name](sheet)
    path = Path(folder) / f"{name}.gds"
    sheet.write(path)
    return path


def main(argv):
    if len(argv) != 2:
        print("usage: make_cases.py FOLDER", file=sys.stderr)
        return 2
    folder = Path(argv[1])
    folder.mkdir(parents=True, exist_ok=True)
    for name in CASES:
        print(draw(name, folder))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
