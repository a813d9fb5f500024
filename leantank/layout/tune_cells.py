# ------------------------------------------------------------------------------
# tune_cells.py    drawing blocks of the tuning cell
# ------------------------------------------------------------------------------
import math

import klayout.db as db

from leantank.layout.cells import GRID, LAYER, STRIP_W, Device, Placed, mos, snap, um

#   layer      GDS
TM1       = (126, 0)
TV1       = (125, 0)
TM2       = (134, 0)
TV2       = (133, 0)
TM2_PIN   = (134, 2)
TM2_TEXT  = (134, 25)

# ------------------------------------------------------------------------------
# Rules, in um
# ------------------------------------------------------------------------------
TV1_SIZE       = 0.42     # TV1.a
TV1_SPACE      = 0.42     # TV1.b
TV1_ENC        = 0.42     # TV1.d, also holds TV1.c
TM1_SPACE      = 1.64     # TM1.b
TV2_SIZE       = 0.90     # TV2.a
TV2_SPACE      = 1.06     # TV2.b
TV2_ENC        = 0.50     # TV2.c, TV2.d
TM2_SPACE      = 5.00     # TM2.bR, for lines over 5 um wide and 50 um long
MIM_SPACE      = 0.60     # MIM.b
PLATE          = 0.60     # MIM.c, the cmim PCell's Metal5 beyond its MIM

# ------------------------------------------------------------------------------
# Drawing choices, in um
# ------------------------------------------------------------------------------
# Metal5 plates of different nets stay PLATE_SPACE apart, which keeps Mn.f
# for wide lines and puts their MIMs 2.0 um apart, past the 1.72 um that
# their plates and TM1.b need.
PLATE_SPACE    = 0.80
PAD            = 2.00     # TopMetal1 landing, one TV1
LAND           = 1.64     # TM1.a, the TopMetal1 landing of a channel
LAND_M5        = 0.80     # Metal5 under it, one TV1 with TV1.c
STRAP_W        = 2.00     # TopMetal1 strap from a plate to its landing
STRAP_INTO     = 1.00     # strap overlap with the unit's top plate
RISE_MAX       = 20.0     # Metal5 riser of a plate to its tank bus, under Slt.c
TANK_W         = 8.00     # each tank bus, the same on Metal5, TopMetal1 and TopMetal2
# Magic's extraction counts fringe capacitance within 8 um of a shape (its
# side halo), so the tank buses start that far above the tallest plate of a
# channel or switch node and add no wiring to those nodes.
TANK_CLEAR     = 8.00

# wells
TAP_H          = 1.00
TAP_IN         = 0.30     # ntap and ptap stripes inside their well or rack
# The ntap PCell draws nBuLay 0.24 um round its active area, so the stripes
# of neighbouring wells end TAP_END short of the well to keep NBL.b (1.5 um).
TAP_END        = 1.20
TIE_W          = 1.00     # Metal1 to Metal4 stack on a tap stripe
BUS_W          = 0.80
BUS_GAP        = 0.40
BUS_CLEAR      = 0.60     # tap to the first bus, bus to the device
WELL_TOP       = 0.60
GATE_TO_BUS    = 0.90     # VCTRL bus above the active area
GATE_BUS_W     = 0.60
PAD_CLEAR      = 0.30
DEV_MARGIN     = 1.00
LANE           = 2.60     # VDD lane left of an array
HALF_GAP       = 2.40     # P to M group of one array, to cut their coupling
BLOCK_END      = 0.40
WELL_IN        = 0.40
GATE_PAD_W     = 0.80
GATE_PAD_TOP   = 0.90

# channel and drops
TRACK_W        = 0.60
TRACK_PITCH    = 1.00
DROP_W         = 0.60     # Metal4, down from the arrays and diodes
UP_W           = 0.40     # Metal2, up from the rack and the decaps
DROP_PITCH     = 1.00

# rack and bias rows
PIN_OUT        = 0.20     # Metal1 pad grown out of a resistor pin
ROW_GAP        = 1.00
BIAS_ROW_GAP   = 0.50     # past Sal.b between the rhigh rows
VSS_RISER_W    = 1.00
TURN           = 3        # R270, a resistor body along +x


def box(x0, y0, x1, y1):
    return (snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))


def level_spec(level):
    return TM1 if level == 6 else f"M{level}"


def stack(canvas, x0, y0, x1, y1, low, high):
    """Metal from low to high over one box with vias between; level 6 is TopMetal1."""
    for level in range(low, high + 1):
        canvas.rect(level_spec(level), x0, y0, x1, y1)
    for level in range(low, min(high, 5)):
        canvas.vias(level, x0, y0, x1, y1)
    if high == 6:
        canvas.cuts(TV1, x0, y0, x1, y1, TV1_SIZE, TV1_SPACE, TV1_ENC)


def place(canvas, child, x, y, rotation=0):
    trans = db.DTrans(rotation, False, snap(x), snap(y))
    canvas.cell.insert(db.DCellInstArray(child.cell_index(), trans))


# ------------------------------------------------------------------------------
# MIM groups
# ------------------------------------------------------------------------------
class CapGroup:
    """count cmim units filled row by row from the bottom, on one Metal5 and one TopMetal1 plate."""

    def __init__(self, layout, w_um, l_um, count, rows):
        self.cell   = Device(layout, "cmim", {"w": um(w_um), "l": um(l_um)}).cell
        top = db.Region(self.cell.begin_shapes_rec(layout.layer(*TM1))).bbox().to_dtype(layout.dbu)
        self.over   = snap(max(-top.left, top.right - w_um, -top.bottom, top.top - l_um))
        self.w, self.l = w_um, l_um
        self.count  = count
        self.cols   = math.ceil(count / rows)
        self.rows   = math.ceil(count / self.cols)
        self.span_w = snap(self.cols * w_um + (self.cols - 1) * MIM_SPACE)
        self.span_h = snap(self.rows * l_um + (self.rows - 1) * MIM_SPACE)
        self.plate_w = snap(self.span_w + 2 * PLATE)
        self.plate_h = snap(self.span_h + 2 * PLATE)

    def units(self):
        return [divmod(index, self.cols) for index in range(self.count)]

    def origin(self, row, col):
        return (snap(self.x + col * (self.w + MIM_SPACE)), snap(self.y + row * (self.l + MIM_SPACE)))

    def draw(self, canvas, x, y):
        """Units with the lower left MIM corner at (x, y)."""
        self.x, self.y = snap(x), snap(y)
        placed = set(self.units())
        for row, col in placed:
            place(canvas, self.cell, *self.origin(row, col))

        # The top plate covers the gaps between neighbours, which keeps the
        # TM1.b notches clean. Its outline follows the PCell's own TopMetal1,
        # inside the MIM, so that less of its fringe falls on the Metal5 plate.
        over, gap = self.over, MIM_SPACE
        for row, col in placed:
            x0, y0 = self.origin(row, col)
            x1, y1 = x0 + self.w, y0 + self.l
            right = (row, col + 1) in placed
            above = (row + 1, col) in placed
            canvas.rect(TM1, x0 - over, y0 - over, x1 + over, y1 + over)
            if right:
                canvas.rect(TM1, x1 + over, y0 - over, x1 + gap - over, y1 + over)
            if above:
                canvas.rect(TM1, x0 - over, y1 + over, x1 + over, y1 + gap - over)
            if right and above and (row + 1, col + 1) in placed:
                canvas.rect(TM1, x1 + over, y1 + over, x1 + gap - over, y1 + gap - over)

    def plate(self):
        return (snap(self.x - PLATE), snap(self.y - PLATE),
                snap(self.x + self.span_w + PLATE), snap(self.y + self.span_h + PLATE))

    def row_span(self, row):
        cols = [col for r, col in self.units() if r == row]
        return (self.origin(row, min(cols))[0], snap(self.origin(row, max(cols))[0] + self.w))

    def tap_x(self, row, near):
        """Centre of the unit in row nearest to x = near."""
        centres = [snap(self.origin(row, col)[0] + self.w / 2) for r, col in self.units() if r == row]
        return min(centres, key=lambda centre: (abs(centre - near), centre))

    def landing(self, canvas, row, x, pad_y0, pad_y1, low):
        """TopMetal1 strap from a unit of row to a landing pad, stacked down to level low."""
        y_unit = self.origin(row, 0)[1]
        if pad_y1 <= y_unit:
            strap = (x - STRAP_W / 2, pad_y0, x + STRAP_W / 2, y_unit + STRAP_INTO)
        else:
            strap = (x - STRAP_W / 2, y_unit + self.l - STRAP_INTO, x + STRAP_W / 2, pad_y1)
        canvas.rect(TM1, *strap)
        stack(canvas, x - PAD / 2, pad_y0, x + PAD / 2, pad_y1, low, 6)


def rise(canvas, group, side, osc):
    """Metal5 riser from the group's plate to the tank bus of side.

    osc holds the OSCM and OSCP bands, OSCM the nearer, and collects every riser."""
    top_row = group.rows - 1
    x_low, x_high = group.row_span(top_row)
    y_top = snap(group.origin(top_row, 0)[1] + group.l + PLATE)
    riser = (snap(x_low - PLATE), snap(min(x_high + PLATE, x_low - PLATE + RISE_MAX)))
    osc["risers"].append((side, *riser))
    if side == "M":
        canvas.rect("M5", riser[0], y_top, riser[1], osc["M"][0])
        return
    canvas.rect("M5", riser[0], y_top, riser[1], osc["P"][0])
    cross(canvas, riser, osc)


def on_grid(low, high):
    """low to high, one grid step shorter where that puts its middle on the grid.

    The canvas centres a cut array in its box and snaps each cut alone, so an
    array round a middle off the grid comes out with uneven spaces."""
    if abs((low + high) / 2 - snap((low + high) / 2)) > 1e-9:
        high = snap(high - GRID)
    return low, high


def cut_array(canvas, spec, x0, y0, x1, y1, size, space, margin):
    (x0, x1), (y0, y1) = on_grid(x0, x1), on_grid(y0, y1)
    canvas.cuts(spec, x0, y0, x1, y1, size, space, margin)


def cross(canvas, span, osc, low=None):
    """OSCP through the OSCM band on Metal5 and TopMetal1, its Metal5 from low up.

    The OSCM band keeps only its TopMetal2 over the crossing."""
    foot, head = osc["M"][0], osc["P"][0]
    low = foot if low is None else low
    canvas.rect("M5", span[0], low, span[1], head)
    canvas.rect(TM1, span[0], foot, span[1], head)
    cut_array(canvas, TV1, span[0], low, span[1], head, TV1_SIZE, TV1_SPACE, TV1_ENC)
    osc["crossings"].append(span)


def tank_stack(canvas, x0, y0, x1, y1, top=True):
    """Metal5 and TopMetal1 over one box with TopVia1 and TopVia2, and TopMetal2 too if top.

    Without top the box must lie under TopMetal2 drawn apart."""
    canvas.rect("M5", x0, y0, x1, y1)
    canvas.rect(TM1, x0, y0, x1, y1)
    cut_array(canvas, TV1, x0, y0, x1, y1, TV1_SIZE, TV1_SPACE, TV1_ENC)
    if top:
        canvas.rect(TM2, x0, y0, x1, y1)
    cut_array(canvas, TV2, x0, y0, x1, y1, TV2_SIZE, TV2_SPACE, TV2_ENC)


def open_spans(low, high, taken, space, least):
    """Parts of low to high at least space from every taken span, each at least least long."""
    spans, x = [], low
    for start, end in sorted(taken):
        if start - space > x:
            spans.append((x, snap(start - space)))
        x = max(x, snap(end + space))
    if high > x:
        spans.append((x, high))
    return [(a, b) for a, b in spans if b - a >= least - 1e-9]


# ------------------------------------------------------------------------------
# Wells
# ------------------------------------------------------------------------------
def tap_stripe(canvas, layout, x0, x1, y0, kind="ntap1"):
    """A tap stripe from x0 to x1 with its Metal1 span returned."""
    tap = Device(layout, kind, {"w": um(snap(x1 - x0)), "l": um(TAP_H)})
    place(canvas, tap.cell, x0, y0)
    metal = tap.strips[0]
    return (snap(x0 + metal.left), snap(y0 + metal.bottom), snap(x0 + metal.right), snap(y0 + metal.top))


def tie(canvas, metal, x, high):
    """Stack from a tap's Metal1 up to level high, centred at x."""
    stack(canvas, x - TIE_W / 2, metal[1], x + TIE_W / 2, metal[3], 1, high)


class VaractorBlock:
    """Both varactor rows of one array in one n-well, with their coupling groups above."""

    def __init__(self, layout, array, unit, rows):
        units = array["units"]
        self.array  = array
        self.device = mos(layout, unit["model"], units * unit["w_um"], unit["l_um"],
                          units * unit["ng"])
        coupling    = array["coupling"]
        self.groups = {side: CapGroup(layout, coupling["w_um"], coupling["l_um"], units, rows)
                       for side in ("P", "M")}
        group = self.groups["P"]
        self.half   = snap(max(group.plate_w, self.device.activ.width() + 2 * DEV_MARGIN))
        self.width  = snap(LANE + 2 * self.half + HALF_GAP + BLOCK_END)
        self.finger = self.device.activ.height()

    # vertical plan shared by every array, from the well's bottom at y = 0
    @staticmethod
    def heights(finger):
        # The channel bus lies over the foot of the fingers rather than over
        # the n-well, where it would load the channel with well capacitance.
        device = snap(TAP_IN + TAP_H + BUS_CLEAR)
        bus = (device, snap(device + BUS_W))
        gate = (snap(device + finger + GATE_TO_BUS), snap(device + finger + GATE_TO_BUS + GATE_BUS_W))
        pad = (snap(gate[1] + PAD_CLEAR), snap(gate[1] + PAD_CLEAR + LAND))
        return {"bus": bus, "device": device, "gate": gate, "pad": pad,
                "plate": snap(pad[0] + (LAND + LAND_M5) / 2 + PLATE_SPACE + PLATE),
                "well": snap(device + finger + WELL_TOP)}

    @staticmethod
    def landing(canvas, group, x, pad):
        """The channel's drop up to TopMetal1 at x, strapped into the group's bottom row."""
        middle = snap((pad[0] + pad[1]) / 2)
        metal = box(x - LAND_M5 / 2, middle - LAND_M5 / 2, x + LAND_M5 / 2, middle + LAND_M5 / 2)
        canvas.rect("M4", x - DROP_W / 2, metal[1], x + DROP_W / 2, metal[3])
        canvas.rect("M5", *metal)
        canvas.vias(4, x - DROP_W / 2, metal[1], x + DROP_W / 2, metal[3])
        canvas.cuts(TV1, *metal, TV1_SIZE, TV1_SPACE, TV1_ENC)
        canvas.rect(TM1, x - LAND / 2, pad[0], x + LAND / 2, group.origin(0, 0)[1] + STRAP_INTO)
        return metal[3]

    def halves(self, x0):
        left = snap(x0 + LANE)
        return {"P": (left, snap(left + self.half)),
                "M": (snap(left + self.half + HALF_GAP), snap(left + 2 * self.half + HALF_GAP))}

    def draw(self, canvas, layout, x0, y0, mim_y, osc):
        """Draw at x0 with the well's bottom at y0.

        osc holds the OSCM and OSCP bus bands above the groups. Returns the
        VDD drop, the channel ends under each landing and the gate bus."""
        heights = self.heights(self.finger)
        halves = self.halves(x0)
        drops, ends = [], {}

        # well and ntap stripe, tied to VDD in the lane
        well = (snap(x0 + WELL_IN), y0, halves["M"][1], snap(y0 + heights["well"]))
        canvas.rect("NWell", *well)
        metal = tap_stripe(canvas, layout, well[0] + TAP_IN, well[2] - TAP_END, y0 + TAP_IN)
        vdd_x = snap(metal[0] + TIE_W / 2)
        tie(canvas, metal, vdd_x, 4)
        drops.append({"net": "VDD", "x": vdd_x, "y": metal[1], "layer": 4})

        bus = (snap(y0 + heights["bus"][0]), snap(y0 + heights["bus"][1]))
        gate_bus = (snap(y0 + heights["gate"][0]), snap(y0 + heights["gate"][1]))
        pad = (snap(y0 + heights["pad"][0]), snap(y0 + heights["pad"][1]))
        for side, (left, right) in halves.items():
            nets = self.array["sides"][side]
            centre = snap((left + right) / 2)

            # coupling group, centred in its half
            group = self.groups[side]
            group.draw(canvas, snap(centre - group.span_w / 2), mim_y)

            # Both tank buses run above the groups, so no channel strap
            # crosses tank metal
            rise(canvas, group, side, osc)

            # varactor row
            x_dev = snap(centre - self.device.activ.width() / 2 - self.device.activ.left)
            row = Placed(canvas, self.device, x_dev, y0 + heights["device"])
            tap_x = group.tap_x(0, centre)
            land_top = self.landing(canvas, group, tap_x, pad)
            span = (min(row.left, tap_x - DROP_W), max(row.right, tap_x + DROP_W))
            canvas.rect("M3", span[0], bus[0], span[1], bus[1])
            foot = snap(min(row.top, bus[1]))
            for index in range(len(self.device.strips)):
                x = row.strip_x(index)
                canvas.rect("M1", x - STRIP_W / 2, row.bottom, x + STRIP_W / 2, foot)
                canvas.rect("M2", x - STRIP_W / 2, row.bottom, x + STRIP_W / 2, foot)
                canvas.vias(1, x - STRIP_W / 2, row.bottom, x + STRIP_W / 2, foot)
                canvas.vias(2, x - STRIP_W / 2, row.bottom, x + STRIP_W / 2, foot)
            canvas.vias(3, tap_x - DROP_W / 2, bus[0], tap_x + DROP_W / 2, bus[1])
            ends[side] = {"net": nets["channel"], "x": tap_x, "y": land_top}

            # gates up to the VCTRL bus
            (g0, g1), metal = row.gate_bar(0, len(self.device.gates) - 1, "top")
            canvas.rect("M1", g0, metal[0], g1, gate_bus[1])
            stack(canvas, g0, gate_bus[0], g1, gate_bus[1], 1, 3)

        return drops, ends, gate_bus


class DiodeBlock:
    """A level's diode-connected replica in its own n-well."""

    def __init__(self, layout, level, model):
        diode = level["diode"]
        self.level  = level
        self.device = mos(layout, model, diode["w_um"], diode["l_um"], diode["ng"])
        self.finger = self.device.activ.height()
        self.width  = snap(LANE + GATE_PAD_W + DEV_MARGIN + self.device.activ.width()
                           + DEV_MARGIN + DROP_W + DEV_MARGIN)

    def draw(self, canvas, layout, x0, y0):
        net, tap_net = self.level["net"], self.level["tap"]
        drops = []
        x1 = snap(x0 + self.width)
        tap_bus = (snap(y0 + TAP_IN + TAP_H + BUS_CLEAR), snap(y0 + TAP_IN + TAP_H + BUS_CLEAR + BUS_W))
        net_bus = (snap(tap_bus[1] + BUS_GAP), snap(tap_bus[1] + BUS_GAP + BUS_W))
        y_dev = snap(net_bus[1] + BUS_CLEAR)
        top = snap(y_dev + self.finger)

        well = (snap(x0 + WELL_IN), y0, snap(x1 - WELL_IN), snap(top + WELL_TOP))
        canvas.rect("NWell", *well)
        metal = tap_stripe(canvas, layout, well[0] + TAP_IN, well[2] - TAP_END, y0 + TAP_IN)
        vdd_x = snap(metal[0] + TIE_W / 2)
        tie(canvas, metal, vdd_x, 4)
        drops.append({"net": "VDD", "x": vdd_x, "y": metal[1], "layer": 4})

        # gate and drain to the tap net, through a pad left of the device
        gate_x = snap(x0 + LANE + GATE_PAD_W / 2)
        x_dev = snap(gate_x + GATE_PAD_W / 2 + DEV_MARGIN - self.device.activ.left)
        row = Placed(canvas, self.device, x_dev, y_dev)
        (g0, g1), metal = row.gate_bar(0, len(self.device.gates) - 1, "top")
        pad = (snap(gate_x - GATE_PAD_W / 2), metal[0], snap(gate_x + GATE_PAD_W / 2),
               snap(top + GATE_PAD_TOP))
        canvas.rect("M1", pad[0], metal[0], g1, metal[1])
        stack(canvas, *pad, 1, 4)
        drops.append({"net": tap_net, "x": gate_x, "y": pad[1], "layer": 4})

        # sources to the level net, drains to the tap net
        net_x = snap(row.right + DEV_MARGIN + DROP_W / 2)
        canvas.rect("M3", row.left, net_bus[0], net_x + DROP_W / 2, net_bus[1])
        canvas.rect("M3", gate_x - DROP_W / 2, tap_bus[0], row.right, tap_bus[1])
        for index in range(len(self.device.strips)):
            bus = net_bus if index % 2 == 0 else tap_bus
            row.strip_to(index, bus[0], bus)
        canvas.vias(3, gate_x - DROP_W / 2, tap_bus[0], gate_x + DROP_W / 2, tap_bus[1])
        canvas.vias(3, net_x - DROP_W / 2, net_bus[0], net_x + DROP_W / 2, net_bus[1])
        canvas.rect("M4", net_x - DROP_W / 2, net_bus[0], net_x + DROP_W / 2, net_bus[1])
        drops.append({"net": net, "x": net_x, "y": net_bus[0], "layer": 4})
        return drops


class DecapBlock:
    """A level's MIM decoupling to VSS, landed upward on Metal2."""

    def __init__(self, layout, net, decap):
        self.net   = net
        self.group = CapGroup(layout, decap["w_um"], decap["l_um"], decap["count"], 1)
        self.width = self.group.plate_w

    def drop_xs(self, x0):
        """x of the level's and the VSS drop with the plate's left edge at x0."""
        group = self.group
        return (snap(x0 + PLATE + group.w / 2), snap(x0 + group.plate_w - VSS_RISER_W / 2))

    def draw(self, canvas, x0, y_top):
        """Plate's left edge at x0, landing pads' top edge at y_top."""
        group = self.group
        pad = (snap(y_top - PAD), snap(y_top))
        group.draw(canvas, x0 + PLATE, pad[0] - PLATE_SPACE - PLATE - group.l)
        tap_x, vss_x = self.drop_xs(x0)
        group.landing(canvas, 0, tap_x, pad[0], pad[1], 2)

        plate = group.plate()
        riser = (snap(vss_x - VSS_RISER_W / 2), plate[3], snap(vss_x + VSS_RISER_W / 2), pad[1])
        canvas.rect("M5", *riser)
        stack(canvas, riser[0], pad[0], riser[2], pad[1], 2, 5)
        return [{"net": self.net, "x": tap_x, "y": pad[0], "layer": 2},
                {"net": "VSS", "x": vss_x, "y": pad[0], "layer": 2}]


# ------------------------------------------------------------------------------
# Resistor rack
# ------------------------------------------------------------------------------
class Resistor:
    """A kit resistor laid along x, with a Metal1 to Metal2 pad on each pin."""

    def __init__(self, layout, model, size, nets):
        self.nets = nets
        self.cell = Device(layout, model, {"w": um(size["w_um"]), "l": um(size["l_um"])}).cell
        turn = db.DTrans(TURN, False, 0.0, 0.0)
        self.bbox = self.cell.dbbox().transformed(turn)
        metal = db.Region(self.cell.begin_shapes_rec(layout.layer(*LAYER["M1"]))).merged()
        pins = sorted((polygon.bbox().to_dtype(layout.dbu).transformed(turn) for polygon in metal.each()),
                      key=lambda pin: pin.left)
        if len(pins) != 2:
            raise RuntimeError(f"{model} {size}: PCell drew {len(pins)} pins")
        left, right = pins
        self.pads = [(left.left - PIN_OUT, left.bottom, left.right, left.top),
                     (right.left, right.bottom, right.right + PIN_OUT, right.top)]

    def centres(self):
        return [(pad[0] + pad[2]) / 2 for pad in self.pads]

    def draw(self, canvas, x, y, landed=(0, 1)):
        """Pin pads at x offset, the body's top edge at y.

        Pins listed in landed get Metal2 and give a drop. Returns the drops and every pad."""
        dy = y - self.bbox.top
        place(canvas, self.cell, x, dy, TURN)
        drops, pads = [], []
        for index, (net, pad) in enumerate(zip(self.nets, self.pads)):
            pad = box(pad[0] + x, pad[1] + dy, pad[2] + x, pad[3] + dy)
            pads.append(pad)
            canvas.rect("M1", *pad)
            if index not in landed:
                continue
            canvas.rect("M2", *pad)
            canvas.vias(1, *pad)
            drops.append({"net": net, "x": snap((pad[0] + pad[2]) / 2), "y": pad[1], "layer": 2})
        return drops, pads


def clear_shift(xs, taken):
    """Least shift that puts every x at least DROP_PITCH from every taken x."""
    shift, moved = 0.0, True
    while moved:
        moved = False
        for x in xs:
            for other in taken:
                if abs(x + shift - other) < DROP_PITCH - 1e-6:
                    shift, moved = snap(other + DROP_PITCH - x), True
    return shift


def pack_rack(resistors, first, taken=()):
    """Left offsets of the resistors, with every pin at its own x at least DROP_PITCH apart."""
    used = [first, *taken]
    offsets = []
    for resistor in resistors:
        left, right = resistor.centres()
        step = 0
        while True:
            x_left = first + (step + 1) * DROP_PITCH
            x_right = x_left - left + right
            if all(abs(x - u) >= DROP_PITCH - 1e-6 for x in (x_left, x_right) for u in used):
                break
            step += 1
        used += [x_left, x_right]
        offsets.append(snap(x_left - left))
    return offsets


# ------------------------------------------------------------------------------
# Bias rows
# ------------------------------------------------------------------------------
def rows_height(resistors):
    return snap(sum(resistor.bbox.height() for resistor in resistors)
                + BIAS_ROW_GAP * (len(resistors) - 1))


def draw_bias_rows(canvas, rows, y_top):
    """One resistor a row from y_top down, its channel pin right under its channel end.

    rows holds (resistor, end) pairs, the top row first. Returns the level drops and
    the rows' right edge."""
    taken, drops, right, y = [], [], 0.0, snap(y_top)
    for resistor, end in rows:
        x = snap(end["x"] - resistor.centres()[0])
        _, (channel, level) = resistor.draw(canvas, x, y, landed=(0,))

        # channel pin
        x0, x1 = snap(end["x"] - DROP_W / 2), snap(end["x"] + DROP_W / 2)
        canvas.rect("M4", x0, channel[1], x1, end["y"])
        stack(canvas, x0, channel[1], x1, channel[3], 2, 4)

        # The level drops of the rows above cross this row on Metal2. The
        # level pin is left on Metal1 and lands on Metal2 at the first x
        # clear of them, so a pin under a drop runs out to the right.
        centre = snap((level[0] + level[2]) / 2)
        land_x = snap(centre + clear_shift([centre], taken))
        half = (level[2] - level[0]) / 2
        land = box(land_x - half, level[1], land_x + half, level[3])
        canvas.rect("M1", level[0], level[1], land[2], level[3])
        canvas.rect("M2", *land)
        canvas.vias(1, *land)
        taken.append(land_x)
        drops.append({"net": resistor.nets[1], "x": land_x, "y": level[1], "layer": 2})

        right = max(right, x + resistor.bbox.right, land[2])
        y = snap(y - resistor.bbox.height() - BIAS_ROW_GAP)
    return drops, right


# ------------------------------------------------------------------------------
# Channel
# ------------------------------------------------------------------------------
def channel_top(count, y0):
    return snap(y0 + (count - 1) * TRACK_PITCH + TRACK_W)


def draw_channel(canvas, drops, order, x0, x1, y0):
    """One Metal3 track a net, the first net on top, and every drop ended on its own track."""
    reached = {drop["net"] for drop in drops}
    if reached - set(order):
        raise RuntimeError(f"channel: no track for {sorted(reached - set(order))}")
    if set(order) - reached:
        raise RuntimeError(f"channel: nothing reaches the track of {sorted(set(order) - reached)}")

    tracks = {}
    for k, net in enumerate(reversed(order)):
        low = snap(y0 + k * TRACK_PITCH)
        tracks[net] = (low, snap(low + TRACK_W))
        canvas.rect("M3", x0, low, x1, low + TRACK_W)

    for layer in sorted({drop["layer"] for drop in drops}):
        xs = sorted(drop["x"] for drop in drops if drop["layer"] == layer)
        for a, b in zip(xs, xs[1:]):
            if b - a < DROP_PITCH - 1e-6:
                raise RuntimeError(f"channel: Metal{layer} drops at x = {a} and {b} are too close")

    for drop in drops:
        low, high = tracks[drop["net"]]
        x, layer = drop["x"], drop["layer"]
        half = (DROP_W if layer == 4 else UP_W) / 2
        if drop["y"] > high:
            canvas.rect(f"M{layer}", x - half, low, x + half, drop["y"])
        else:
            canvas.rect(f"M{layer}", x - half, drop["y"], x + half, high)
        canvas.vias(layer if layer == 2 else 3, x - half, low, x + half, high)
    return tracks
