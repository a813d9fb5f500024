# ------------------------------------------------------------------------------
# spiral.py    differential TopMetal2 spiral and its netlist
# ------------------------------------------------------------------------------
#   python3 -m leantank.layout.spiral SPEC.toml OUT_FOLDER
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

CELL  = "leantank_spiral"
MODEL = "inductor3"

# port order of the cell, and the net on each terminal of the kit's inductor3
PORTS     = ("VDD", "VSS", "OSCP", "OSCM")
TERMINALS = {"LA": "OSCP", "LC": "VDD", "LB": "OSCM", "B": "VSS"}

# ------------------------------------------------------------------------------
# Layers
# ------------------------------------------------------------------------------
LAYER = {
    "Activ":  (1, 0),   "pSD":    (14, 0),  "Cont":   (6, 0),   "M1":     (8, 0),
    "TM1":    (126, 0), "TV2":    (133, 0), "TM2":    (134, 0),
    "IND":    (27, 0),  "INDpin": (27, 2),  "INDtxt": (27, 25), "TEXT":   (63, 0),
    "PWellBlock": (46, 21),
}
PIN  = {"M1": (8, 2),  "TM1": (126, 2),  "TM2": (134, 2)}
TEXT = {"M1": (8, 25), "TM1": (126, 25), "TM2": (134, 25)}

# Filler is kept off the winding on every level, as the kit's own inductors do.
# GFil.i caps a GatPoly:nofill at 400 um square, so a larger marker goes
# without that one.
NOFILL        = [(1, 23), (8, 23), (10, 23), (30, 23), (50, 23), (67, 23), (126, 23), (134, 23)]
GATPOLY_NOFILL = (5, 23)
GATPOLY_NOFILL_MAX = 400000

# ------------------------------------------------------------------------------
# Rules, in nm
# ------------------------------------------------------------------------------
GRID        = 5
TM2_MIN     = 2000       # TM2.a, TM2.b
WIDTH_MAX   = 29900      # Slt.c allows 30 um unslotted, less the bends' rounding
TM1_SPACE   = 1640       # TM1.b
TV2_SIZE    = 900        # TV2.a
TV2_SPACE   = 1060       # TV2.b
TV2_ENC     = 500        # TV2.c, TV2.d
CONT_SIZE   = 160
CONT_SPACE  = 180
CONT_MARGIN = 90         # half of Cnt.b, so arrays in abutting boxes keep their space
PSD_ENC     = 30
SPEC_STEP   = 10         # outer, width and space are multiples of 0.01 um

# ------------------------------------------------------------------------------
# Floorplan, in nm
# ------------------------------------------------------------------------------
IND_MARGIN  = 5000       # IND beyond the winding
RING_GAP    = 2000       # IND bounding box to the ptap ring
RING_W      = 1000
RING_SLOT   = 4000       # opening in the ring, so that it forms no closed turn
PORT_LEN    = 2000       # pin shapes at the lead ends
IND_PIN     = 1000       # IND pin shapes reach this far either side of the marker

# The kit's LVS deck reads w, s, d and nr_r of these turn counts exactly, as
# tests/test_spiral_deck.py shows for each. Any other count is refused.
OFFERED_TURNS = (1, 2, 3, 4, 5, 6)
TAN           = math.tan(math.pi / 8)


class SpiralError(ValueError):
    pass


def _nm(value_um):
    return int(round(value_um * 1000))


def up(value):
    return int(math.ceil(value / GRID - 1e-9)) * GRID


def down(value):
    return int(math.floor(value / GRID + 1e-9)) * GRID


# ------------------------------------------------------------------------------
# Geometry
# ------------------------------------------------------------------------------
@dataclass(frozen=True)
class Winding:
    """A spiral's sizes in nm, checked, with everything the drawing derives."""
    outer:  int
    turns:  int
    width:  int
    space:  int

    @property
    def pitch(self):
        return self.width + self.space

    @property
    def inner(self):
        return self.outer - 2 * self.turns * self.width - 2 * (self.turns - 1) * self.space

    def apothem(self, ring):
        return self.outer // 2 - ring * self.pitch

    @property
    def landing(self):
        return self.width

    @property
    def bend(self):
        # half the horizontal offset of a 45 degree bend's edges, so the
        # diagonal keeps the full width
        return up(self.width * TAN / 2)

    @property
    def gap(self):
        """Half-width of the opening in both rings at a crossing."""
        corner = -self.pitch / 2 + self.bend
        return up(corner + self.width + self.space * math.sqrt(2))

    @property
    def end(self):
        """Inner edge of each lead, from the axis."""
        if self.turns >= 3:
            # clear of the TopMetal1 of the crossings at the bottom
            return self.gap + self.landing + TM1_SPACE
        return self.width // 2 + self.space

    @property
    def cut(self):
        """Half-width of the opening between the lead ends.

        One turn has no other TopMetal2 space, and the kit's deck takes its
        least space as s, so the opening is exactly s wide there.
        """
        return self.space // 2 if self.turns == 1 else self.end

    @property
    def reach(self):
        """Half-length of a flat that must hold the crossings and the lead vias."""
        need = self.end + self.landing
        if self.turns >= 2:
            need = max(need, self.gap + self.landing)
        return need

    @property
    def inner_min(self):
        # 100 nm covers the diagonals' rounding inwards, ring by ring
        least = 2 * self.reach / TAN + 100
        return int(math.ceil(least / SPEC_STEP)) * SPEC_STEP

    def diagonals(self):
        """x + y constants of every ring's outer and inner diagonal edges."""
        outer, inner = [], []
        edge = up(self.outer / 2 * math.sqrt(2))
        for _ in range(self.turns):
            outer.append(edge)
            inner.append(down(edge - self.width * math.sqrt(2)))
            edge = down(inner[-1] - self.space * math.sqrt(2))
        return outer, inner


def winding(spiral, offered=OFFERED_TURNS):
    """Checks a leantank.inductor.Spiral or spec.Inductor and returns its Winding.

    offered=None draws any turn count, for probing the kit's deck.
    """
    outer_um, turns = spiral.outer_um, spiral.turns
    width_um, space_um = spiral.width_um, spiral.space_um

    for key, value in (("outer_um", outer_um), ("width_um", width_um), ("space_um", space_um)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SpiralError(f"inductor.{key}: {value!r} is not a number")
        steps = value * 1000 / SPEC_STEP
        if abs(steps - round(steps)) > 1e-6:
            raise SpiralError(f"inductor.{key}: {value:g} um is not a multiple of {SPEC_STEP / 1000:g} um")
    if isinstance(turns, bool) or not isinstance(turns, int) or turns < 1:
        raise SpiralError(f"inductor.turns: {turns!r} is not a positive integer")

    if _nm(width_um) < TM2_MIN:
        raise SpiralError(f"inductor.width_um: {width_um:g} um is under the TopMetal2 width of "
                          f"{TM2_MIN / 1000:g} um (TM2.a)")
    if _nm(width_um) > WIDTH_MAX:
        raise SpiralError(f"inductor.width_um: {width_um:g} um is over {WIDTH_MAX / 1000:g} um, "
                          f"the widest winding whose bends stay under the unslotted 30 um (Slt.c)")
    if _nm(space_um) < TM2_MIN:
        raise SpiralError(f"inductor.space_um: {space_um:g} um is under the TopMetal2 space of "
                          f"{TM2_MIN / 1000:g} um (TM2.b)")
    if offered is not None and turns not in offered:
        counts = ", ".join(str(count) for count in offered)
        raise SpiralError(f"inductor.turns: {turns} is refused because the kit's LVS deck is "
                          f"not known to read that many turns exactly (offered: {counts})")

    shape = Winding(_nm(outer_um), turns, _nm(width_um), _nm(space_um))
    if shape.inner < shape.inner_min:
        raise SpiralError(f"inductor.outer_um: inner diameter {shape.inner / 1000:g} um is under "
                          f"{shape.inner_min / 1000:g} um, the least whose innermost flats hold "
                          f"the crossings and the lead vias at this width and space")
    return shape


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------
def octagon(apothem, diagonal):
    corner = diagonal - apothem
    points = [(corner, apothem), (apothem, corner), (apothem, -corner), (corner, -apothem),
              (-corner, -apothem), (-apothem, -corner), (-apothem, corner), (-corner, apothem)]
    return db.Polygon([db.Point(x, y) for x, y in points])


def polygon(points, side=1):
    """A polygon given for the top of the winding, mirrored to the bottom for side -1."""
    return db.Polygon([db.Point(x, side * y) for x, y in points])


def box(x0, y0, x1, y1, side=1):
    return db.Box(x0, side * y0, x1, side * y1)


def via_array(area):
    """TopVia2 cuts centred in a box, at least TV2_ENC inside its edges."""
    pitch = TV2_SIZE + TV2_SPACE
    spans = []
    for low, high in ((area.left, area.right), (area.bottom, area.top)):
        count = (high - low - 2 * TV2_ENC - TV2_SIZE) // pitch + 1
        if count < 1:
            raise SpiralError(f"no room for a TopVia2 in {(high - low) / 1000:g} um")
        start = down((low + high - (count - 1) * pitch - TV2_SIZE) / 2)
        spans.append([start + k * pitch for k in range(count)])
    return [db.Box(x, y, x + TV2_SIZE, y + TV2_SIZE) for x in spans[0] for y in spans[1]]


def contact_array(area):
    pitch = CONT_SIZE + CONT_SPACE
    spans = []
    for low, high in ((area.left, area.right), (area.bottom, area.top)):
        count = max(1, (high - low - 2 * CONT_MARGIN - CONT_SIZE) // pitch + 1)
        start = down((low + high - (count - 1) * pitch - CONT_SIZE) / 2)
        spans.append([start + k * pitch for k in range(count)])
    return [db.Box(x, y, x + CONT_SIZE, y + CONT_SIZE) for x in spans[0] for y in spans[1]]


def crossing_side(ring):
    """+1 where rings ring and ring + 1 cross at the top, -1 at the bottom."""
    return 1 if ring % 2 == 0 else -1


def ends_side(turns):
    return -1 if turns % 2 == 0 else 1


class Drawing:
    """Every shape of the spiral by layer, in nm about the winding's centre."""

    def __init__(self, shape):
        self.shape  = shape
        self.shapes = {}
        self.texts  = []

    def add(self, layer, item):
        self.shapes.setdefault(layer, db.Region()).insert(item)

    def label(self, layer, text, x, y):
        self.texts.append((layer, text, x, y))


def draw(shape):
    out = Drawing(shape)
    w, p, n = shape.width, shape.pitch, shape.turns
    gap, end, land = shape.gap, shape.end, shape.landing
    outer_diag, inner_diag = shape.diagonals()
    apothem = [shape.apothem(ring) for ring in range(n)]
    half = shape.outer // 2

    flat = inner_diag[-1] - (apothem[-1] - w)
    if flat < shape.reach:
        raise SpiralError(f"inductor.outer_um: innermost flat {flat / 1000:g} um is under "
                          f"{shape.reach / 1000:g} um")

    # rings
    metal2 = db.Region()
    for ring in range(n):
        metal2 += db.Region(octagon(apothem[ring], outer_diag[ring])) - \
            db.Region(octagon(apothem[ring] - w, inner_diag[ring]))

    # openings at the crossings and at the lead ends
    for ring in range(n - 1):
        metal2 -= db.Region(box(-gap, apothem[ring + 1] - w, gap, apothem[ring], crossing_side(ring)))
    side = ends_side(n)
    metal2 -= db.Region(box(-shape.cut, apothem[-1] - w, shape.cut, apothem[-1], side))

    # crossings: TopMetal2 from ring j's left half to ring j + 1's right half,
    # TopMetal1 under it the other way, landing under both ring ends
    high, low = shape.bend - p // 2, -shape.bend - p // 2
    reach = gap + land
    for ring in range(n - 1):
        flip, top = crossing_side(ring), apothem[ring]
        over = [(-gap, top), (high, top), (high + p, top - p), (gap, top - p),
                (gap, top - p - w), (low + p, top - p - w), (low, top - w), (-gap, top - w)]
        metal2.insert(polygon(over, flip))
        under = [(reach, top), (-high, top), (-high - p, top - p), (-reach, top - p),
                 (-reach, top - p - w), (-low - p, top - p - w), (-low, top - w), (reach, top - w)]
        out.add("TM1", polygon(under, flip))
        for area in (box(gap, top - w, reach, top, flip), box(-reach, top - p - w, -gap, top - p, flip)):
            for cut in via_array(area):
                out.add("TV2", cut)

    # Leads run on TopMetal1 from the innermost ring's ends out under the bottom
    # of the winding. An odd count ends at the top, so its leads first run down
    # through the opening.
    marker = half + IND_MARGIN
    ring_in = marker + RING_GAP
    tip = -(ring_in + RING_W)
    lead_top = -(apothem[-1] - w) if side < 0 else apothem[-1]
    for sign in (-1, 1):
        x0, x1 = sorted((sign * end, sign * (end + w)))
        out.add("TM1", db.Box(x0, tip, x1, lead_top))
        for cut in via_array(box(x0, apothem[-1] - w, x1, apothem[-1], side)):
            out.add("TV2", cut)

    # centre tap down from the outer ring
    metal2.insert(db.Box(-w // 2, tip, w // 2, -(apothem[0] - w)))
    out.add("TM2", metal2)

    # recognition: IND over the winding, its pins where the leads leave it
    ind = octagon(marker, outer_diag[0] + up(IND_MARGIN * math.sqrt(2)))
    out.add("IND", ind)
    out.add("PWellBlock", ind)
    for layer in NOFILL:
        out.add(layer, ind)
    if 2 * marker <= GATPOLY_NOFILL_MAX:
        out.add(GATPOLY_NOFILL, ind)
    out.label("TEXT", MODEL, 0, 0)
    leads = {"LA": (-end - w, -end), "LC": (-w // 2, w // 2), "LB": (end, end + w)}
    for name, (x0, x1) in leads.items():
        out.add("INDpin", db.Box(x0, -marker - IND_PIN, x1, -marker + IND_PIN))
        out.label("INDtxt", name, (x0 + x1) // 2, -marker)

    # ports at the lead tips
    for name, (x0, x1) in leads.items():
        layer = "TM2" if name == "LC" else "TM1"
        out.add(PIN[layer], db.Box(x0, tip, x1, tip + PORT_LEN))
        out.label(TEXT[layer], TERMINALS[name], (x0 + x1) // 2, tip + PORT_LEN // 2)

    # ptap ring around IND, open at the top
    outer = ring_in + RING_W
    sides = [db.Box(-outer, -outer, outer, -ring_in),
             db.Box(-outer, ring_in, -RING_SLOT // 2, outer),
             db.Box(RING_SLOT // 2, ring_in, outer, outer),
             db.Box(-outer, -ring_in, -ring_in, ring_in),
             db.Box(ring_in, -ring_in, outer, ring_in)]
    for side_box in sides:
        out.add("Activ", side_box)
        out.add("M1", side_box)
        out.add("pSD", side_box.enlarged(PSD_ENC, PSD_ENC))
        for cut in contact_array(side_box):
            out.add("Cont", cut)
    pin = db.Box(-outer, -outer, -outer + 10 * RING_W, -ring_in)
    out.add(PIN["M1"], pin)
    out.label(TEXT["M1"], TERMINALS["B"], pin.center().x, pin.center().y)
    return out


def build(shape):
    """A Layout holding the spiral as its top cell."""
    drawing = draw(shape)
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(CELL)
    for layer, region in drawing.shapes.items():
        spec = LAYER.get(layer, layer)
        cell.shapes(layout.layer(*spec)).insert(region.merged())
    for layer, text, x, y in drawing.texts:
        spec = LAYER.get(layer, layer)
        cell.shapes(layout.layer(*spec)).insert(db.Text(text, db.Trans(x, y)))
    return layout


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------
def _um(value_nm):
    return f"{value_nm / 1000:g}u"


def device_line(shape):
    nets = " ".join(TERMINALS[name] for name in ("LA", "LC", "LB", "B"))
    return (f"XL1 {nets} {MODEL} w={_um(shape.width)} s={_um(shape.space)} "
            f"d={_um(shape.inner)} nr_r={shape.turns}")


def netlist(shape, name="leantank"):
    return "\n".join([
        f"* {CELL}    centre-tapped spiral of {name}",
        "* Generated by leantank/layout/spiral.py from the specification; rebuild with make.",
        f".subckt {CELL} {' '.join(PORTS)}",
        device_line(shape),
        f".ends {CELL}",
        "",
    ])


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
def main(argv=None):
    from leantank import spec

    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m leantank.layout.spiral SPEC.toml OUT_FOLDER", file=sys.stderr)
        return 2
    try:
        tank = spec.load(argv[0])
        shape = winding(tank.inductor)
        layout = build(shape)
    except (spec.SpecError, SpiralError) as error:
        print(f"spiral: {error}", file=sys.stderr)
        return 1

    folder = Path(argv[1])
    folder.mkdir(parents=True, exist_ok=True)
    layout.write(str(folder / f"{CELL}.gds"))
    (folder / f"{CELL}.spice").write_text(netlist(shape, tank.name))
    return 0


if __name__ == "__main__":
    sys.exit(main())
