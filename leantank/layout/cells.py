# ------------------------------------------------------------------------------
# cells.py    drawing primitives and the core's three cells
# ------------------------------------------------------------------------------
import klayout.db as db

LAYER = {
    "Activ": (1, 0),  "GatPoly": (5, 0), "Cont": (6, 0),  "pSD": (14, 0), "NWell": (31, 0),
    "M1":    (8, 0),  "M2":      (10, 0), "M3":  (30, 0), "M4":  (50, 0), "M5":    (67, 0),
    "V1":    (19, 0), "V2":      (29, 0), "V3":  (49, 0), "V4":  (66, 0),
}
PIN  = {1: (8, 2),  2: (10, 2),  3: (30, 2),  4: (50, 2),  5: (67, 2)}
PCELL = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
TEXT = {1: (8, 25), 2: (10, 25), 3: (30, 25), 4: (50, 25), 5: (67, 25)}

# ------------------------------------------------------------------------------
# Rules, in um
# ------------------------------------------------------------------------------
GRID           = 0.005    # 3.1 Offgrid
CONT           = 0.16     # Cnt.a
CONT_SPACE     = 0.20     # Cnt.b1, taken for arrays of every size
CONT_ENC       = 0.07     # Cnt.c, Cnt.d
VIA            = 0.19     # V1.a, Vn.a
VIA_SPACE      = 0.29     # V1.b1, Vn.b1, taken for arrays of every size
VIA_ENC        = 0.05     # V1.c1, Vn.c1
PSD_ENC        = 0.03     # pSD.c1
NWELL_ENC      = 0.31     # NW.c
NWELL_TIE_ENC  = 0.24     # NW.e
WIDE_METAL     = 10.0     # Mn.f, line width above which WIDE_SPACE holds
WIDE_SPACE     = 0.60     # Mn.f
LU_B           = 20.0     # LU.b, N+ active to the nearest ptap

# ------------------------------------------------------------------------------
# Drawing choices, in um
# ------------------------------------------------------------------------------
# device wiring
# The gate bar's contact row sits 0.28 to 0.44 um off the active. POLY_HIGH
# and GATE_HIGH hold Cnt.d and M1.c1 beyond it with no margin.
STRIP_W        = 0.29     # one via with its endcap on both sides
POLY_LOW       = 0.14     # overlaps the PCell's gate end caps
POLY_HIGH      = 0.51
GATE_LOW       = 0.23
GATE_HIGH      = 0.49
POLY_BAR_W     = 0.30     # one contact with its enclosure
VIA_PAD        = 0.015    # gate bus grown to STRIP_W under vias

# guard ring
RING_W         = 0.60
RING_GAP       = 1.00
TIE_SPAN       = 2 * LU_B - 2.0    # widest ptap to ptap span over the mirror's rows
TIE_CLEAR      = 0.40     # tie stripe to the gate bar below and the buses above

# pair
PAIR_BUS_W     = 3.00
PAIR_BUS_AT    = 1.20
BUS_SHORT      = 0.30     # buses stop this far inside the ring
DUMMY_REACH    = 0.10     # dummy gates run this far into the ring
TAIL_OVER      = 0.70
TAIL_STRAP     = 3.00
PORT_STRAP     = 3.00
PORT_OFFSET    = 4.00

# mirror
MIRROR_BUS_W   = 1.20
MIRROR_BUS_GAP = 0.40
MIRROR_BUS_AT  = 0.60
UNIT_GAP       = 0.60
ROW_GAP        = 0.80
STRAP_W        = 3.00
NBIAS_W        = 1.00
STRAP_STEP     = 4.00
NBIAS_CLEAR    = 0.50     # NBIAS strap margin inside the gate bus
PITCH_SLACK    = 0.01
B1_GAP         = 0.60     # segment switch to its gate pad
B1_PAD_W       = 0.40

# reference
SWITCH_GAP     = 2.00     # rppd to the switch
PULLDOWN_AT    = 1.20     # above the rppd's lower pin
PULLDOWN_GAP   = 1.00     # pull-down gate bus to the VDD bus
SW_BUS_AT      = 0.80
SW_BUS_W       = 0.60
VDD_BUS_GAP    = 0.40
VDD_BUS_W      = 0.80
TAP_W          = 1.00
TAP_L_MIN      = 1.00
TAP_GAP        = 1.60
WELL_SIDE      = 0.60     # past NW.c on the switch's left
WELL_BELOW     = 0.50
WELL_PAST_TAP  = 0.20
BUS_PAST       = 0.20     # Metal3 buses past the switch
PIN_PAST       = 0.10     # metal past the rppd pins
PIN_CLEAR      = 0.40     # rppd pins to the ring gap
PD_GAP         = 0.60
PD_W           = 0.40


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def um(value):
    return f"{round(value, 4):g}u"


# ------------------------------------------------------------------------------
# Canvas
# ------------------------------------------------------------------------------
class Canvas:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell   = cell

    def layer(self, spec):
        return self.layout.layer(*(LAYER[spec] if isinstance(spec, str) else spec))

    def rect(self, spec, x0, y0, x1, y1):
        box = db.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
        self.cell.shapes(self.layer(spec)).insert(box)
        return box

    def cuts(self, spec, x0, y0, x1, y1, size, space, margin):
        """Fill a box with square cuts, centred, at least margin inside its edges."""
        pitch = size + space
        spans = []
        for low, high in ((x0, x1), (y0, y1)):
            room  = high - low - 2 * margin
            count = max(1, int((room - size) / pitch + 1e-6) + 1)
            start = (low + high) / 2 - ((count - 1) * pitch + size) / 2
            spans.append([snap(start + k * pitch) for k in range(count)])
        for x in spans[0]:
            for y in spans[1]:
                self.rect(spec, x, y, x + size, y + size)

    def contacts(self, x0, y0, x1, y1):
        self.cuts("Cont", x0, y0, x1, y1, CONT, CONT_SPACE, CONT_ENC)

    def vias(self, level, x0, y0, x1, y1):
        self.cuts(f"V{level}", x0, y0, x1, y1, VIA, VIA_SPACE, VIA_ENC)

    def stack(self, x0, y0, x1, y1, low, high):
        """Metal on every level from low to high over one box, with vias between."""
        for level in range(low, high + 1):
            self.rect(f"M{level}", x0, y0, x1, y1)
        for level in range(low, high):
            self.vias(level, x0, y0, x1, y1)

    def label(self, level, net, x0, y0, x1, y1):
        self.rect(f"M{level}", x0, y0, x1, y1)
        self.rect(PIN[level], x0, y0, x1, y1)
        text = db.DText(net, db.DTrans(snap((x0 + x1) / 2), snap((y0 + y1) / 2)))
        self.cell.shapes(self.layer(TEXT[level])).insert(text)

    def place(self, child, x, y):
        self.cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(snap(x), snap(y))))


# ------------------------------------------------------------------------------
# Kit devices
# ------------------------------------------------------------------------------
class Device:
    """A kit PCell variant with its active box, contact strips and gates."""

    def __init__(self, layout, name, params):
        self.cell = layout.create_cell(name, "SG13_dev", params)
        if self.cell is None:
            raise RuntimeError(f"SG13_dev has no PCell {name}: is KLAYOUT_PATH the kit's klayout folder?")
        dbu = layout.dbu

        def boxes(spec):
            region = db.Region(self.cell.begin_shapes_rec(layout.layer(*LAYER[spec]))).merged()
            return sorted((box.to_dtype(dbu) for box in (p.bbox() for p in region.each())),
                          key=lambda box: box.left)

        activ = boxes("Activ")
        self.activ  = activ[0] if activ else None
        self.strips = boxes("M1")
        self.gates  = boxes("GatPoly")
        self.bbox   = self.cell.dbbox()


def mos(layout, model, w_um, l_um, ng):
    device = Device(layout, PCELL[model], {"w": um(w_um), "l": um(l_um), "ng": str(ng)})
    if len(device.strips) != ng + 1 or len(device.gates) != ng:
        raise RuntimeError(f"{model} w={w_um} l={l_um} ng={ng}: PCell drew "
                           f"{len(device.strips)} strips and {len(device.gates)} gates")
    return device


class Placed:
    """A device placed at (x, y) in a canvas, in the canvas's coordinates."""

    def __init__(self, canvas, device, x, y):
        canvas.place(device.cell, x, y)
        self.canvas = canvas
        self.device = device
        self.x0     = snap(x)
        self.y0     = snap(y)
        self.bottom = snap(y + device.activ.bottom)
        self.top    = snap(y + device.activ.top)
        self.left   = snap(x + device.activ.left)
        self.right  = snap(x + device.activ.right)

    def strip_x(self, index):
        box = self.device.strips[index]
        return snap(self.x0 + (box.left + box.right) / 2)

    def gate_span(self, first, last):
        return (snap(self.x0 + self.device.gates[first].left),
                snap(self.x0 + self.device.gates[last].right))

    # strips
    def widen(self, index):
        x = self.strip_x(index)
        self.canvas.rect("M1", x - STRIP_W / 2, self.bottom, x + STRIP_W / 2, self.top)

    def strip_to(self, index, y_far, bus=None):
        """M2 from a strip to y_far, with Via1 over the active area and Via2 in the bus."""
        canvas = self.canvas
        x = self.strip_x(index)
        self.widen(index)
        low, high = (y_far, self.top) if y_far < self.bottom else (self.bottom, y_far)
        canvas.rect("M2", x - STRIP_W / 2, low, x + STRIP_W / 2, high)
        canvas.vias(1, x - STRIP_W / 2, self.bottom, x + STRIP_W / 2, self.top)
        if bus is not None:
            canvas.vias(2, x - STRIP_W / 2, bus[0], x + STRIP_W / 2, bus[1])

    # gates
    def gate_bar(self, first, last, side):
        """Poly bar with contacts joining gates first..last, above or below the active area."""
        canvas = self.canvas
        x0, x1 = self.gate_span(first, last)
        if x1 - x0 < POLY_BAR_W:
            middle = (x0 + x1) / 2
            x0, x1 = middle - POLY_BAR_W / 2, middle + POLY_BAR_W / 2
        if side == "top":
            poly = (self.top + POLY_LOW, self.top + POLY_HIGH)
            metal = (self.top + GATE_LOW, self.top + GATE_HIGH)
        else:
            poly = (self.bottom - POLY_HIGH, self.bottom - POLY_LOW)
            metal = (self.bottom - GATE_HIGH, self.bottom - GATE_LOW)
        canvas.rect("GatPoly", x0, poly[0], x1, poly[1])
        canvas.contacts(x0, metal[0], x1, metal[1])
        canvas.rect("M1", x0, metal[0], x1, metal[1])
        return (x0, x1), metal


# ------------------------------------------------------------------------------
# Guard rings
# ------------------------------------------------------------------------------
def draw_guard_ring(canvas, x0, y0, x1, y1):
    """Closed ptap ring whose inner edge is the box (x0, y0, x1, y1)."""
    outer = (x0 - RING_W, y0 - RING_W, x1 + RING_W, y1 + RING_W)
    sides = [
        (outer[0], outer[1], outer[2], y0),
        (outer[0], y1, outer[2], outer[3]),
        (outer[0], y0, x0, y1),
        (x1, y0, outer[2], y1),
    ]
    for side in sides:
        canvas.rect("Activ", *side)
        canvas.rect("M1", *side)
        canvas.rect("pSD", side[0] - PSD_ENC, side[1] - PSD_ENC, side[2] + PSD_ENC, side[3] + PSD_ENC)
        canvas.contacts(*side)
    return outer


# ------------------------------------------------------------------------------
# Pair
# ------------------------------------------------------------------------------
def build_pair(layout, plan):
    """leantank_pair: one row of fingers, cross-coupled through its gate buses."""
    array  = plan["pair"]
    unit   = array["unit"]
    row    = array["rows"][0]
    labels = [label for label in row for _ in range(unit["ng"])]
    ng     = len(labels)
    finger = unit["w_um"] / unit["ng"]

    cell   = layout.create_cell(array["cell"])
    canvas = Canvas(layout, cell)
    device = mos(layout, unit["model"], finger * ng, unit["l_um"], ng)
    row_at = Placed(canvas, device, 0.0, 0.0)
    width  = row_at.right
    top    = row_at.top
    middle = snap(width / 2)

    # A row narrower than the port straps is framed out to them. The buses
    # and the ring then reach under both straps.
    reach = PORT_OFFSET + PORT_STRAP / 2
    left  = min(0.0, snap(middle - reach))
    right = max(width, snap(middle + reach))

    # buses
    upper = (snap(top + PAIR_BUS_AT), snap(top + PAIR_BUS_AT + PAIR_BUS_W))
    lower = (snap(-PAIR_BUS_AT - PAIR_BUS_W), snap(-PAIR_BUS_AT))
    span  = (left - RING_GAP + BUS_SHORT, right + RING_GAP - BUS_SHORT)
    bus   = {"OSCM": upper, "OSCP": lower}
    for net, (y0, y1) in bus.items():
        canvas.rect("M3", span[0], y0, span[1], y1)

    # A tail band taller than WIDE_METAL counts as a wide line under Mn.f and
    # is pulled in to leave WIDE_SPACE to both buses.
    over = TAIL_OVER
    if top + 2 * TAIL_OVER > WIDE_METAL:
        over = PAIR_BUS_AT - WIDE_SPACE
    tail = (snap(-over), snap(top + over))
    canvas.rect("M3", span[0], tail[0], span[1], tail[1])

    # gates: A on top (OSCM), B below (OSCP); left dummy on top, right dummy below
    devices = array["devices"]
    side_of = {"A": "top", "B": "bottom"}
    bars = {"top": [], "bottom": []}
    for first in range(0, ng, unit["ng"]):
        label = labels[first]
        last  = first + unit["ng"] - 1
        side  = side_of.get(label, "top" if first == 0 else "bottom")
        span_x, metal = row_at.gate_bar(first, last, side)
        bars[side].append((label, span_x, metal))

    drains = {"top": devices["B"]["d"], "bottom": devices["A"]["d"]}
    gate_bus = {}
    for side in bars:
        edges = [x for label, span_x, _ in bars[side] if label != "D" for x in span_x]
        edges += [row_at.strip_x(index) + sign * STRIP_W / 2
                  for index in range(1, ng, 2) if devices[labels[index]]["d"] == drains[side]
                  for sign in (-1, 1)]
        metal = bars[side][0][2]
        canvas.rect("M1", min(edges), metal[0], max(edges), metal[1])
        gate_bus[side] = metal

    # dummy gates run out to the ring
    for side in bars:
        for label, (x0, x1), metal in bars[side]:
            if label != "D":
                continue
            if x0 < middle:
                canvas.rect("M1", left - RING_GAP - DUMMY_REACH, metal[0], x1, metal[1])
            else:
                canvas.rect("M1", x0, metal[0], right + RING_GAP + DUMMY_REACH, metal[1])

    # strips: even ones are sources, odd ones the unit's drain
    source = devices["A"]["s"]
    for index in range(ng + 1):
        net = source if index % 2 == 0 else devices[labels[index]]["d"]
        x = row_at.strip_x(index)
        if net == source:
            row_at.strip_to(index, row_at.top)
            canvas.vias(2, x - STRIP_W / 2, row_at.bottom, x + STRIP_W / 2, row_at.top)
            continue
        side = "top" if net == drains["top"] else "bottom"
        if side == "top":
            row_at.strip_to(index, upper[1], upper)
        else:
            row_at.strip_to(index, lower[0], lower)
        metal = gate_bus[side]
        canvas.vias(1, x - STRIP_W / 2, metal[0], x + STRIP_W / 2, metal[1])

    # tail strap over both buses, so that OSCP and OSCM couple to it alike
    strap = (middle - TAIL_STRAP / 2, middle + TAIL_STRAP / 2)
    canvas.rect("M4", strap[0], lower[0], strap[1], upper[1])
    canvas.vias(3, strap[0], tail[0], strap[1], tail[1])

    # port straps on Metal5, both spanning both buses
    ports = {}
    inner = (left - RING_GAP, lower[0] - RING_GAP, right + RING_GAP, upper[1] + RING_GAP)
    for net, sign in (("OSCP", -1), ("OSCM", 1)):
        x = middle + sign * PORT_OFFSET
        x0, x1 = x - PORT_STRAP / 2, x + PORT_STRAP / 2
        canvas.rect("M5", x0, lower[0], x1, inner[3] + RING_W)
        y0, y1 = bus[net]
        canvas.rect("M4", x0, y0, x1, y1)
        canvas.vias(3, x0, y0, x1, y1)
        canvas.vias(4, x0, y0, x1, y1)
        ports[net] = (x0, inner[3] + RING_W - PORT_STRAP, x1, inner[3] + RING_W)

    outer = draw_guard_ring(canvas, *inner)
    canvas.label(1, "VSS", outer[0], outer[1], outer[2], inner[1])
    return cell, {"outer": outer, "middle": middle, "tail": strap, "ports": ports}


# ------------------------------------------------------------------------------
# Mirror
# ------------------------------------------------------------------------------
def _mirror_buses(nets):
    """Metal3 bus offsets below a row, the first net nearest the row."""
    offsets = {}
    for k, net in enumerate(nets):
        high = -MIRROR_BUS_AT - k * (MIRROR_BUS_W + MIRROR_BUS_GAP)
        offsets[net] = (snap(high - MIRROR_BUS_W), snap(high))
    return offsets


def _draw_buses(canvas, y, offsets, straps, width):
    buses = {net: (snap(y + low), snap(y + high)) for net, (low, high) in offsets.items()}
    for net, (y0, y1) in buses.items():
        canvas.rect("M3", 0, y0, width, y1)
        x0, x1 = straps[net]
        canvas.vias(3, x0, y0, x1, y1)
    return buses


def build_mirror(layout, plan):
    """leantank_mirror: common-centroid rows and the segment switch, joined by Metal4 straps."""
    array   = plan["mirror"]
    unit    = array["unit"]
    devices = array["devices"]
    rows    = array["rows"]
    switch  = array["switch"]
    ng      = unit["ng"]

    cell    = layout.create_cell(array["cell"])
    canvas  = Canvas(layout, cell)
    device  = mos(layout, unit["model"], unit["w_um"], unit["l_um"], ng)
    sw_mos  = mos(layout, switch["model"], switch["w_um"], switch["l_um"], switch["ng"])
    cols    = len(rows[0])
    finger  = device.activ.height()

    # Few narrow units would leave the Metal4 straps outside the gate bus, so
    # the units are spread out until the NBIAS strap lands on it.
    pitch  = snap(device.bbox.width() + UNIT_GAP)
    if cols > 2:
        least = (STRAP_STEP + NBIAS_W + NBIAS_CLEAR) / (cols / 2 - 1) + PITCH_SLACK
        pitch = max(pitch, snap(least))

    # The buses are framed out to the TSEG strap and to the switch with its
    # gate pad, and the rows are centred in that frame.
    matrix = snap(cols * pitch - UNIT_GAP)
    reach  = 2 * STRAP_STEP + STRAP_W / 2
    width  = max(matrix, snap(2 * reach),
                 snap(sw_mos.activ.width() + 2 * (B1_GAP + B1_PAD_W)))
    offset = snap((width - matrix) / 2)
    middle = snap(width / 2)
    straps = {
        "NBIAS": (middle - STRAP_STEP - NBIAS_W / 2, middle - STRAP_STEP + NBIAS_W / 2),
        "TAIL":  (middle - STRAP_W / 2, middle + STRAP_W / 2),
        "VSS":   (middle + STRAP_STEP - STRAP_W / 2, middle + STRAP_STEP + STRAP_W / 2),
        "TSEG":  (middle + 2 * STRAP_STEP - STRAP_W / 2, middle + reach),
    }

    # buses of the nets that the units use, and of the switch
    used    = {devices[label][pin] for labels in rows for label in labels for pin in ("d", "s")}
    bus_of  = _mirror_buses([net for net in ("TAIL", "TSEG", "NBIAS", "VSS") if net in used])
    sw_bus  = _mirror_buses([switch["d"], switch["s"]])
    below   = -min(low for low, _ in bus_of.values())
    above   = GATE_HIGH

    # Rows sit ROW_GAP apart. Where a row would leave N+ active farther than
    # LU.b from both the ring and the last tie, a ptap stripe is put below it.
    spans = [(below, finger + above)] * len(rows)
    spans.append((-min(low for low, _ in sw_bus.values()), sw_mos.activ.height() + above))
    levels, ties = [], []
    floor, last = -RING_GAP, None
    for depth, height in spans:
        y = depth if last is None else last + ROW_GAP + depth
        if last is not None and y + height + RING_GAP - floor > TIE_SPAN:
            tie = (snap(last + TIE_CLEAR), snap(last + TIE_CLEAR + RING_W))
            ties.append(tie)
            floor = tie[1]
            y = tie[1] + TIE_CLEAR + depth
        levels.append(snap(y))
        last = snap(y + height)
    tseg = []

    # unit rows
    for r, labels in enumerate(rows):
        y = levels[r]
        units = [Placed(canvas, device, offset + c * pitch - device.bbox.left, y) for c in range(cols)]
        buses = _draw_buses(canvas, y, bus_of, straps, width)
        tseg += buses.get("TSEG", [])

        # Dummy gates are tied to their source strip below the row, so that the
        # NBIAS gate bus can run over a dummy between two units without a short.
        gate = None
        for placed, label in zip(units, labels):
            nets = devices[label]
            if label == "D":
                span_x, metal = placed.gate_bar(0, ng - 1, "bottom")
                x = placed.strip_x(0)
                canvas.rect("M1", x - STRIP_W / 2, metal[0], x + STRIP_W / 2, placed.bottom)
                canvas.rect("M1", x - STRIP_W / 2, metal[0], span_x[1], metal[1])
            else:
                span_x, metal = placed.gate_bar(0, ng - 1, "top")
                gate = (min(gate[0], span_x[0]) if gate else span_x[0], span_x[1], metal)
            for index in range(ng + 1):
                net = nets["s"] if index % 2 == 0 else nets["d"]
                placed.strip_to(index, buses[net][0], buses[net])

        if gate is None:
            raise RuntimeError(f"mirror: row {r} holds dummies only")
        # gate bus, always reaching the NBIAS strap
        x0, x1 = straps["NBIAS"]
        canvas.rect("M1", min(gate[0], x0), gate[2][0], max(gate[1], x1), gate[2][1])
        pad = (gate[2][0] - VIA_PAD, gate[2][1] + VIA_PAD)
        canvas.stack(x0, pad[0], x1, pad[1], 2, 3)
        canvas.vias(1, x0, gate[2][0], x1, gate[2][1])
        canvas.vias(3, x0, pad[0], x1, pad[1])

    # segment switch above the rows, from TSEG into TAIL
    sw_x    = snap(middle - sw_mos.activ.width() / 2 - sw_mos.activ.left)
    sw      = Placed(canvas, sw_mos, sw_x, levels[-1])
    buses   = _draw_buses(canvas, levels[-1], sw_bus, straps, width)
    tseg   += buses[switch["s"]]
    for index in range(switch["ng"] + 1):
        net = switch["s"] if index % 2 == 0 else switch["d"]
        sw.strip_to(index, buses[net][0], buses[net])

    # switch gate out to the B1 pad
    span_x, metal = sw.gate_bar(0, switch["ng"] - 1, "top")
    pad_x = snap(sw.right + B1_GAP)
    b1    = (pad_x, metal[0] - VIA_PAD, pad_x + B1_PAD_W, metal[1] + VIA_PAD)
    canvas.rect("M1", span_x[0], metal[0], b1[2], metal[1])
    canvas.stack(*b1, 1, 2)

    inner = (-RING_GAP, -RING_GAP, width + RING_GAP, last + RING_GAP)
    outer = draw_guard_ring(canvas, *inner)

    # tie stripes across the ring
    for y0, y1 in ties:
        canvas.rect("Activ", outer[0], y0, outer[2], y1)
        canvas.rect("M1", outer[0], y0, outer[2], y1)
        canvas.rect("pSD", outer[0] - PSD_ENC, y0 - PSD_ENC, outer[2] + PSD_ENC, y1 + PSD_ENC)
        canvas.contacts(inner[0] + CONT_SPACE, y0, inner[2] - CONT_SPACE, y1)

    for net, (x0, x1) in straps.items():
        if net == "TSEG":
            canvas.rect("M4", x0, min(tseg), x1, max(tseg))
        else:
            canvas.rect("M4", x0, outer[1], x1, outer[3])
    x0, x1 = straps["VSS"]
    for y0, y1 in ((outer[1], inner[1]), (inner[3], outer[3])):
        canvas.stack(x0, y0, x1, y1, 1, 4)

    # B1 leaves on Metal2 across the ring
    canvas.rect("M2", b1[0], b1[1], outer[2], b1[3])
    return cell, {"outer": outer, "middle": middle, "straps": straps,
                  "b1": (inner[2], b1[1], outer[2], b1[3])}


# ------------------------------------------------------------------------------
# Reference
# ------------------------------------------------------------------------------
def build_reference(layout, plan):
    """leantank_reference: rppd from the PMOS switch into NBIAS, and the NMOS pull-down."""
    devices = plan["reference"]["devices"]
    switch  = devices["S"]
    resist  = devices["R"]
    pulldn  = devices["N"]

    cell   = layout.create_cell(plan["reference"]["cell"])
    canvas = Canvas(layout, cell)

    rppd = Device(layout, "rppd", {"w": um(resist["w_um"]), "l": um(resist["l_um"])})
    rppd_ends = sorted(rppd.strips, key=lambda box: box.bottom)
    canvas.place(rppd.cell, 0.0, 0.0)
    low_pin, high_pin = rppd_ends[0], rppd_ends[-1]

    # switch in its well, with the ntap beside it
    below_switch = SW_BUS_AT + SW_BUS_W + VDD_BUS_GAP + VDD_BUS_W
    pmos = mos(layout, switch["model"], switch["w_um"], switch["l_um"], switch["ng"])
    p_x = snap(rppd.bbox.right + SWITCH_GAP - pmos.bbox.left)
    nmos = mos(layout, pulldn["model"], pulldn["w_um"], pulldn["l_um"], 1)
    n_y = snap(low_pin.top + PULLDOWN_AT)
    n_top = n_y + nmos.activ.height() + GATE_HIGH
    p_y = snap(max(high_pin.top - pmos.activ.height(), n_top + PULLDOWN_GAP + below_switch))
    sw = Placed(canvas, pmos, p_x, p_y)
    (g0, g1), gate_p = sw.gate_bar(0, switch["ng"] - 1, "top")

    sw_bus  = (snap(sw.bottom - SW_BUS_AT - SW_BUS_W), snap(sw.bottom - SW_BUS_AT))
    vdd_bus = (snap(sw_bus[0] - VDD_BUS_GAP - VDD_BUS_W), snap(sw_bus[0] - VDD_BUS_GAP))
    for index in range(switch["ng"] + 1):
        net = switch["s"] if index % 2 == 0 else switch["d"]
        target = vdd_bus if net == "VDD" else sw_bus
        sw.strip_to(index, target[0], target)

    tap = Device(layout, "ntap1", {"w": um(TAP_W), "l": um(max(TAP_L_MIN, sw.top - vdd_bus[0]))})
    tap_x = snap(sw.right + TAP_GAP)
    tap_y = snap(vdd_bus[0])
    canvas.place(tap.cell, tap_x, tap_y)
    tap_box = (tap_x + tap.strips[0].left, tap_y + tap.strips[0].bottom,
               tap_x + tap.strips[0].right, tap_y + tap.strips[0].top)
    canvas.rect("M3", sw.left - BUS_PAST, vdd_bus[0], tap_box[2], vdd_bus[1])
    canvas.stack(tap_box[0], vdd_bus[0], tap_box[2], vdd_bus[1], 1, 3)
    well = (sw.left - NWELL_ENC - WELL_SIDE,
            min(vdd_bus[0], tap_y) - WELL_BELOW,
            tap_x + TAP_W + NWELL_TIE_ENC + WELL_PAST_TAP,
            max(sw.top + NWELL_ENC, tap_y + tap.activ.height() + NWELL_TIE_ENC))
    canvas.rect("NWell", *well)

    # switch drain to the top of the rppd
    canvas.rect("M3", low_pin.left, sw_bus[0], sw.right + BUS_PAST, sw_bus[1])
    pin_y = (high_pin.bottom, high_pin.top)
    canvas.rect("M3", low_pin.left, min(sw_bus[0], pin_y[0] - PIN_PAST), low_pin.right,
                max(sw_bus[1], pin_y[1] + PIN_PAST))
    canvas.rect("M2", low_pin.left, pin_y[0] - PIN_PAST, low_pin.right, pin_y[1] + PIN_PAST)
    canvas.vias(1, low_pin.left, pin_y[0], low_pin.right, pin_y[1])
    canvas.vias(2, low_pin.left, pin_y[0], low_pin.right, pin_y[1])

    # pull-down below the switch
    n_x = snap(p_x + sw.device.activ.width() / 2 - nmos.activ.width() / 2)
    pd = Placed(canvas, nmos, n_x, n_y)
    (h0, h1), gate_n = pd.gate_bar(0, 0, "top")
    floor = low_pin.bottom - PIN_CLEAR
    x = pd.strip_x(0)
    canvas.rect("M1", x - STRIP_W / 2, floor - RING_GAP, x + STRIP_W / 2, pd.top)
    x = pd.strip_x(1)
    pd.strip_to(1, low_pin.bottom)
    canvas.rect("M2", low_pin.left, low_pin.bottom, x + STRIP_W / 2, low_pin.top)
    canvas.vias(1, low_pin.left, low_pin.bottom, low_pin.right, low_pin.top)

    # PD on Metal2 beside both gates
    pd_x = snap(max(g1, h1, sw.right) + PD_GAP)
    for (x0, x1), metal in (((g0, g1), gate_p), ((h0, h1), gate_n)):
        canvas.rect("M1", x0, metal[0], pd_x + PD_W, metal[1])
        canvas.stack(pd_x, metal[0] - VIA_PAD, pd_x + PD_W, metal[1] + VIA_PAD, 1, 2)
    canvas.rect("M2", pd_x, gate_n[0] - VIA_PAD, pd_x + PD_W, gate_p[1] + VIA_PAD)

    # NBIAS leaves on Metal5 from the bottom of the rppd
    nb = (low_pin.left, low_pin.bottom - PIN_PAST, low_pin.right, low_pin.top + PIN_PAST)
    canvas.stack(nb[0], nb[1], nb[2], nb[3], 2, 5)

    right = max(well[2], pd_x + PD_W)
    inner = (rppd.bbox.left - RING_GAP, floor - RING_GAP,
             right + RING_GAP, max(well[3], gate_p[1], high_pin.top + PIN_CLEAR) + RING_GAP)
    outer = draw_guard_ring(canvas, *inner)
    return cell, {
        "outer": outer,
        "nbias": nb,
        "vdd":   (tap_box[0], vdd_bus[0], tap_box[2], vdd_bus[1]),
        "pd":    (pd_x, gate_n[1], pd_x + PD_W, gate_p[0]),
    }
