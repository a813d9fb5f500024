#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# guard_ring.py    closed ptap ring around the pair, tied to VSS
# ------------------------------------------------------------------------------
import argparse
import itertools
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db
import numpy as np

# ------------------------------------------------------------------------------
# IHP SG13G2 layers
# ------------------------------------------------------------------------------
# GDS numbers as in the kit's layer properties and LVS layer definitions.
# Labels are read from the text and pin purposes of every metal.
#
#   layer        drawing    text       pin
LAYERS = {
    "Activ":     ((1, 0),   None,      None),
    "GatPoly":   ((5, 0),   None,      None),
    "Cont":      ((6, 0),   None,      None),
    "pSD":       ((14, 0),  None,      None),
    "NWell":     ((31, 0),  None,      None),
    "Metal1":    ((8, 0),   (8, 25),   (8, 2)),
    "Via1":      ((19, 0),  None,      None),
    "Metal2":    ((10, 0),  (10, 25),  (10, 2)),
    "Via2":      ((29, 0),  None,      None),
    "Metal3":    ((30, 0),  (30, 25),  (30, 2)),
    "Via3":      ((49, 0),  None,      None),
    "Metal4":    ((50, 0),  (50, 25),  (50, 2)),
    "Via4":      ((66, 0),  None,      None),
    "Metal5":    ((67, 0),  (67, 25),  (67, 2)),
    "TopVia1":   ((125, 0), None,      None),
    "TopMetal1": ((126, 0), (126, 25), (126, 2)),
    "TopVia2":   ((133, 0), None,      None),
    "TopMetal2": ((134, 0), (134, 25), (134, 2)),
}

STACK = ["Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4",
         "Via4", "Metal5", "TopVia1", "TopMetal1", "TopVia2", "TopMetal2"]

# SG13G2 Layout Rules, Section 7.2 (Latch-up), rule LU.b: N+ active in PWell
# must lie within this distance of a pSD-PWell tie.
LU_B_UM      = 20.0
NET          = "VSS"
TOP          = "leantank_core"
PAIR         = "leantank_pair"

# Distances come from float64 arithmetic on integer coordinates, so allow a
# rounding error far below the 1 nm grid when comparing with the limit.
ROUNDING_DBU = 1e-6


class GuardRingError(Exception):
    """The check cannot run on this layout."""


@dataclass
class Result:
    failures:    list = field(default_factory=list)
    rings:       int = 0
    net:         str = ""
    greatest_um: float = math.nan


# ------------------------------------------------------------------------------
# Layout access
# ------------------------------------------------------------------------------
def _read(gds_path):
    path = Path(gds_path)
    if not path.is_file():
        raise GuardRingError(f"GDS not found: {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise GuardRingError(f"GDS unreadable: {path}: {error}") from None
    return layout


def _cell(layout, name, role):
    if not layout.has_cell(name):
        raise GuardRingError(f"{role} cell {name} not found")
    return layout.cell(name)


def _flat(layout, top, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def _placements(layout, cell_index, target, memo):
    if cell_index == target:
        return 1
    if cell_index not in memo:
        memo[cell_index] = sum(
            inst.cell_inst.size() * _placements(layout, inst.cell_index, target, memo)
            for inst in layout.cell(cell_index).each_inst())
    return memo[cell_index]


def _placement(layout, cell, target, trans=None):
    """Transformation of the single placement of target under cell."""
    trans = trans or db.ICplxTrans()
    if cell.cell_index() == target.cell_index():
        return trans
    for inst in cell.each_inst():
        child = layout.cell(inst.cell_index)
        for placed in inst.cell_inst.each_cplx_trans():
            found = _placement(layout, child, target, trans * placed)
            if found is not None:
                return found
    return None


def _pair_shapes(layout, top, pair, spec):
    """Shapes of the pair and every cell below it, in top-cell coordinates.

    Selecting cells by index would also take the same device cell where it is
    placed outside the pair, so the pair is flattened from its own placement.
    """
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    trans = _placement(layout, top, pair)
    return db.Region(pair.begin_shapes_rec(index)).transformed(trans).merged()


def _top_labels(layout, top):
    labels = {}
    for name, (_, text, pin) in LAYERS.items():
        if text is None:
            continue
        found = db.Texts()
        for spec in (text, pin):
            index = layout.find_layer(*spec)
            if index is None:
                continue
            shapes = top.begin_shapes_rec(index)
            shapes.max_depth = 0
            found += db.Texts(shapes)
        labels[name] = found
    return labels


# ------------------------------------------------------------------------------
# Connectivity
# ------------------------------------------------------------------------------
def _conductors(layout, top):
    activ   = _flat(layout, top, LAYERS["Activ"][0])
    gatpoly = _flat(layout, top, LAYERS["GatPoly"][0])
    layers  = {"Diffusion": (activ - gatpoly).merged(), "GatPoly": gatpoly}
    for name in STACK:
        layers[name] = _flat(layout, top, LAYERS[name][0])
    return layers


def _neighbours():
    pairs = [("Diffusion", "Cont"), ("GatPoly", "Cont")]
    pairs += list(zip(STACK, STACK[1:]))
    links = {}
    for lower, upper in pairs:
        links.setdefault(lower, []).append(upper)
        links.setdefault(upper, []).append(lower)
    return links


def net_labels(conductors, labels, seed):
    """Label strings on the net that holds the seed diffusion."""
    links = _neighbours()
    net = {name: db.Region() for name in conductors}
    net["Diffusion"] = conductors["Diffusion"].interacting(seed)

    # Shapes are selected only when they overlap, because an abutting via edge
    # makes no contact.
    size = -1
    while size != sum(region.area() for region in net.values()):
        size = sum(region.area() for region in net.values())
        for name, region in conductors.items():
            reach = net[name].dup()
            for other in links[name]:
                reach += net[other]
            net[name] = region.overlapping(reach)

    found = set()
    for name, texts in labels.items():
        for text in texts.interacting(net[name]).each():
            found.add(text.string)
    return found


# ------------------------------------------------------------------------------
# Greatest distance to the ring
# ------------------------------------------------------------------------------
def _sq_coeffs(site, origin, direction):
    # squared distance to a site along origin + t * direction
    kind, values = site
    if kind == "line":
        a, b, c = values
        u = a * origin[0] + b * origin[1] + c
        v = a * direction[0] + b * direction[1]
        return np.array([v * v, 2 * u * v, u * u])
    offset = origin - values
    return np.array([direction @ direction, 2 * offset @ direction, offset @ offset])


def _roots(a, b, c):
    if abs(a) < 1e-12:
        if abs(b) < 1e-9:
            return []
        return [-c / b]
    disc = b * b - 4 * a * c
    if disc < 0:
        if disc < -1e-9 * b * b:
            return []
        disc = 0.0
    root = math.sqrt(disc)
    q = -0.5 * (b + math.copysign(root, b))
    found = [q / a]
    if q != 0:
        found.append(c / q)
    return found


def _ties(site_a, site_b, origin, direction):
    coeffs = _sq_coeffs(site_a, origin, direction) - _sq_coeffs(site_b, origin, direction)
    return _roots(*coeffs)


def _loci(site_a, site_b):
    # lines on which two sites of the same kind are equidistant
    if site_a[0] == "point":
        first, second = site_a[1], site_b[1]
        along = second - first
        norm = math.hypot(*along)
        if norm == 0:
            return []
        return [((first + second) / 2, np.array([-along[1], along[0]]) / norm)]
    loci = []
    for sign in (1.0, -1.0):
        a, b, c = np.array(site_a[1]) - sign * np.array(site_b[1])
        norm = math.hypot(a, b)
        if norm < 1e-12:
            continue
        loci.append((np.array([a, b]) * (-c / norm**2), np.array([-b, a]) / norm))
    return loci


def _hole_sites(hole):
    points = np.array([[p.x, p.y] for p in hole.each_point_hull()], dtype=float)
    following = np.roll(points, -1, axis=0)
    preceding = np.roll(points, 1, axis=0)
    segments = np.hstack([points, following])

    sites = []
    for start, end in zip(points, following):
        a, b = end[1] - start[1], start[0] - end[0]
        norm = math.hypot(a, b)
        sites.append(("line", (a / norm, b / norm, -(a * start[0] + b * start[1]) / norm)))

    # Only reflex corners can be the nearest ring point from inside the hole,
    # convex corners are covered by their edges.
    area = np.sum(points[:, 0] * following[:, 1] - following[:, 0] * points[:, 1])
    turn = ((points - preceding)[:, 0] * (following - points)[:, 1]
            - (points - preceding)[:, 1] * (following - points)[:, 0])
    for point, bend in zip(points, turn):
        if bend * area < 0:
            sites.append(("point", point))
    return segments, sites


def _boundary_distance(candidates, segments):
    start, end = segments[:, :2], segments[:, 2:]
    along = end - start
    length = np.maximum(np.sum(along * along, axis=1), 1e-30)
    offset = candidates[:, None, :] - start[None, :, :]
    t = np.clip(np.sum(offset * along[None, :, :], axis=2) / length, 0.0, 1.0)
    nearest = start[None, :, :] + t[:, :, None] * along[None, :, :]
    return np.min(np.linalg.norm(candidates[:, None, :] - nearest, axis=2), axis=1)


def greatest_distance(active, hole):
    """Greatest distance in dbu from any point of the active region to the
    boundary of the hole polygon that contains it."""
    segments, sites = _hole_sites(hole)
    shapes = [db.DPolygon(polygon) for polygon in active.each_merged()]
    candidates = []

    # corners of the active
    for polygon in active.each_merged():
        candidates += [(p.x, p.y) for p in polygon.each_point_hull()]
        for number in range(polygon.holes()):
            candidates += [(p.x, p.y) for p in polygon.each_point_hole(number)]

    # ties of two sites along the active edges
    for polygon in active.each_merged():
        for edge in polygon.each_edge():
            origin = np.array([edge.p1.x, edge.p1.y], dtype=float)
            along = np.array([edge.dx(), edge.dy()], dtype=float)
            length = math.hypot(*along)
            direction = along / length
            for site_a, site_b in itertools.combinations(sites, 2):
                for t in _ties(site_a, site_b, origin, direction):
                    if 0.0 <= t <= length:
                        candidates.append(tuple(origin + t * direction))

    # ties of three sites inside the active
    for site_a, site_b in itertools.combinations(sites, 2):
        if site_a[0] != site_b[0]:
            continue
        for origin, direction in _loci(site_a, site_b):
            for site_c in sites:
                if site_c is site_a or site_c is site_b:
                    continue
                for t in _ties(site_a, site_c, origin, direction):
                    point = origin + t * direction
                    spot = db.DPoint(*point)
                    if any(shape.inside(spot) for shape in shapes):
                        candidates.append(tuple(point))

    return float(np.max(_boundary_distance(np.array(candidates, dtype=float), segments)))


# ------------------------------------------------------------------------------
# Check
# ------------------------------------------------------------------------------
def _enclosing_holes(ptap, active):
    rings, partial, open_rings = [], 0, 0
    for polygon in ptap.each_merged():
        enclosing = None
        for number in range(polygon.holes()):
            hole = db.Polygon([p for p in polygon.each_point_hole(number)])
            inside = db.Region(hole)
            if (active - inside).is_empty():
                enclosing = hole
            elif not (active & inside).is_empty():
                partial += 1
        if enclosing is not None:
            rings.append((polygon, enclosing))
        elif active.bbox().inside(polygon.bbox()):
            open_rings += 1
    return rings, partial, open_rings


def inspect(gds_path, top=TOP, pair=PAIR):
    layout = _read(gds_path)
    top_cell = _cell(layout, top, "top")
    pair_cell = _cell(layout, pair, "pair")
    result = Result()

    count = _placements(layout, top_cell.cell_index(), pair_cell.cell_index(), {})
    if count != 1:
        result.failures.append(f"pair {pair} placed {count} times under {top}, expected once")
        return result

    psd   = _flat(layout, top_cell, LAYERS["pSD"][0])
    nwell = _flat(layout, top_cell, LAYERS["NWell"][0])
    activ = _flat(layout, top_cell, LAYERS["Activ"][0])
    gates = _flat(layout, top_cell, LAYERS["GatPoly"][0])
    pair_activ = _pair_shapes(layout, top_cell, pair_cell, LAYERS["Activ"][0])

    active = (pair_activ - psd - nwell).merged()
    if active.is_empty():
        raise GuardRingError(f"pair {pair} has no N+ active")

    # Gate poly over the ring cuts it, as in the kit's LVS tie derivation.
    ptap = ((activ & psd) - nwell - gates).merged()

    rings, partial, open_rings = _enclosing_holes(ptap, active)
    result.rings = len(rings)
    if not rings:
        if partial:
            result.failures.append("ring encloses only part of the pair's N+ active")
        elif open_rings:
            result.failures.append("ring is open, no closed ptap ring encloses the pair")
        else:
            result.failures.append("no ring encloses the pair")
        return result
    if len(rings) > 1:
        result.failures.append(f"{len(rings)} closed ptap rings enclose the pair, expected one")
        return result
    ring, hole = rings[0]

    labels = net_labels(_conductors(layout, top_cell), _top_labels(layout, top_cell),
                        db.Region(ring))
    others = sorted(labels - {NET})
    if not labels:
        result.failures.append(f"ring on an unlabelled net, not {NET}")
    elif NET not in labels:
        result.failures.append(f"ring on net {','.join(others)}, not {NET}")
    elif others:
        result.failures.append(f"ring net {NET} also carries {','.join(others)}")
    result.net = ",".join(sorted(labels)) or "unlabelled"

    greatest = greatest_distance(active, hole)
    limit = LU_B_UM / layout.dbu
    result.greatest_um = greatest * layout.dbu
    if greatest > limit + ROUNDING_DBU:
        result.failures.append(f"N+ active {result.greatest_um:.4f} um from the ring, "
                               f"beyond LU.b {LU_B_UM:.3f} um")
    return result


def check(gds_path, top=TOP, pair=PAIR):
    """Failures of the guard-ring check, empty when the ring holds."""
    return inspect(gds_path, top, pair).failures


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
class _Parser(argparse.ArgumentParser):
    def error(self, message):
        self.print_usage(sys.stderr)
        print(f"guard_ring: FAIL {message}")
        sys.exit(2)


def main(argv=None):
    parser = _Parser(prog="guard_ring.py")
    parser.add_argument("gds")
    parser.add_argument("--top",  default=TOP)
    parser.add_argument("--pair", default=PAIR)
    args = parser.parse_args(argv)

    try:
        result = inspect(args.gds, args.top, args.pair)
    except GuardRingError as error:
        print(f"guard_ring: FAIL {error}")
        return 2
    except Exception as error:
        print(f"guard_ring: FAIL check crashed: {type(error).__name__}: {error}")
        return 2

    for reason in result.failures:
        print(f"guard_ring: FAIL {reason}")
    if result.failures:
        return 1
    print(f"guard_ring: pass rings {result.rings}, net {result.net}, "
          f"greatest distance {result.greatest_um:.4f} um (LU.b {LU_B_UM:.3f} um)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
