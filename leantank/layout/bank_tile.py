# ------------------------------------------------------------------------------
# bank_tile.py    capacitor bank blocks of the tuning cell
# ------------------------------------------------------------------------------
# Also a KLayout script that draws the 2 x 2 test tile of bank units:
#   klayout -zz -r leantank/layout/bank_tile.py -rd plan=TILE.json -rd gds=OUT.gds
import json
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent.parent))

import klayout.db as db

from leantank.layout.cells import POLY_HIGH, STRIP_W, Canvas, Placed, mos, snap
from leantank.layout.tune_cells import (
    BLOCK_END, BUS_CLEAR, BUS_GAP, BUS_W, DEV_MARGIN, DROP_PITCH, DROP_W, HALF_GAP, LANE, PLATE,
    PLATE_SPACE, RISE_MAX, STRAP_INTO, STRAP_W, TAP_END, TAP_H, TAP_IN, TIE_W, TM1, WELL_IN,
    CapGroup, VaractorBlock, cross, rise, stack, tap_stripe, tie)

GATE_PAD_W  = 0.80     # Metal1 to Metal4 stack on a gate connection
GATE_PAD_H  = 0.80
GATE_CLEAR  = 0.30     # switch gate stack inside its lane
STRIP_FOOT  = 0.50     # Metal1 past the switch's active area, under its Via1
RISER_GAP   = 0.60     # fixed units' Metal5 riser short of their top plate's strap
WELL_BELOW  = 0.30     # driver well below the PMOS gate bar
TIE_LEFT    = 0.60     # ptap tie in the first bit's lane

# tile
TILE_CELL   = "bank_tile"
TAB_W       = 2.00     # Metal5 tab from a plate to its route
TAB_OUT     = 2.00
ROUTE_W     = 2.00
ROUTE_GAP   = 2.00
TEXT_TM1    = (126, 25)
PIN_TM1     = (126, 2)


def unit_rows(units, unit):
    """Rows of a bank group, near a square."""
    return max(1, min(units, round(math.sqrt(units * unit["w_um"] / unit["l_um"]))))


def heights(finger):
    """Vertical plan of the bits from the bank's floor at y = 0, for the tallest switch finger.

    The M node bus lies under the P node bus, so the M landing's drop crosses
    the P bus on Metal4."""
    tap = (TAP_IN, snap(TAP_IN + TAP_H))
    device = snap(tap[1] + BUS_CLEAR + POLY_HIGH)
    node_m = (snap(device + finger + BUS_CLEAR), snap(device + finger + BUS_CLEAR + BUS_W))
    node_p = (snap(node_m[1] + BUS_GAP), snap(node_m[1] + BUS_GAP + BUS_W))
    return {"tap": tap, "device": device, "M": node_m, "P": node_p, "top": snap(node_p[1] + BUS_CLEAR)}


# ------------------------------------------------------------------------------
# Bits
# ------------------------------------------------------------------------------
def node_strip(canvas, row, index, bus):
    """A switch strip up to its node bus.

    Metal2 starts above the active area, where Via1 sits on a Metal1 foot,
    so that the drain and source strips run side by side on Metal1 alone.
    This keeps the coupling between the two switch nodes low."""
    x = row.strip_x(index)
    foot = (snap(row.top - STRIP_FOOT), snap(row.top + STRIP_FOOT))
    canvas.rect("M1", x - STRIP_W / 2, foot[0], x + STRIP_W / 2, foot[1])
    canvas.vias(1, x - STRIP_W / 2, row.top, x + STRIP_W / 2, foot[1])
    canvas.rect("M2", x - STRIP_W / 2, row.top, x + STRIP_W / 2, bus[1])
    canvas.vias(2, x - STRIP_W / 2, bus[0], x + STRIP_W / 2, bus[1])


class BankBit:
    """One bit: its P and M groups side by side under the tank buses, the switch below them."""

    def __init__(self, layout, bit, unit):
        switch = bit["switch"]
        self.bit    = bit
        self.device = mos(layout, switch["model"], switch["w_um"], switch["l_um"], switch["ng"])
        rows        = unit_rows(bit["units"], unit)
        self.groups = {side: CapGroup(layout, unit["w_um"], unit["l_um"], bit["units"], rows)
                       for side in ("P", "M")}
        self.half   = self.groups["P"].plate_w
        self.inner  = snap(max(2 * self.half + HALF_GAP, self.device.activ.width() + 2 * DEV_MARGIN))
        self.width  = snap(LANE + self.inner + BLOCK_END)
        self.finger = self.device.activ.height()

    def gate_x(self, x0):
        return snap(x0 + LANE - GATE_PAD_W / 2 - GATE_CLEAR)

    def draw(self, canvas, x0, floor, plan, pad, mim_y, osc):
        """Draw at x0 with the bank's floor at floor.

        Returns the gate drop and the node ends under each landing."""
        bit = self.bit
        centre = snap(x0 + LANE + self.inner / 2)
        middles = {"P": snap(centre - HALF_GAP / 2 - self.half / 2),
                   "M": snap(centre + HALF_GAP / 2 + self.half / 2)}

        # switch, drains to S?P and sources to S?M
        x_dev = snap(centre - self.device.activ.width() / 2 - self.device.activ.left)
        row = Placed(canvas, self.device, x_dev, snap(floor + plan["device"] - self.device.activ.bottom))
        strips = {"M": range(0, len(self.device.strips), 2), "P": range(1, len(self.device.strips), 2)}

        ends = {}
        for side, middle in middles.items():
            group = self.groups[side]
            group.draw(canvas, snap(middle - group.span_w / 2), mim_y)
            rise(canvas, group, side, osc)

            # landing straight down onto the node bus of this side
            x = group.tap_x(0, centre)
            top = VaractorBlock.landing(canvas, group, x, pad)
            bus = (snap(floor + plan[side][0]), snap(floor + plan[side][1]))
            xs = [row.strip_x(index) for index in strips[side]]
            canvas.rect("M3", min(min(xs) - STRIP_W / 2, x - DROP_W / 2), bus[0],
                        max(max(xs) + STRIP_W / 2, x + DROP_W / 2), bus[1])
            for index in strips[side]:
                node_strip(canvas, row, index, bus)
            canvas.vias(3, x - DROP_W / 2, bus[0], x + DROP_W / 2, bus[1])
            ends[side] = {"net": bit["sides"][side]["node"], "x": x, "y": top}

        # gate bar out to the lane
        (g0, g1), metal = row.gate_bar(0, len(self.device.gates) - 1, "bottom")
        x = self.gate_x(x0)
        canvas.rect("M1", x - GATE_PAD_W / 2, metal[0], g1, metal[1])
        stack(canvas, x - GATE_PAD_W / 2, metal[0], x + GATE_PAD_W / 2, metal[0] + GATE_PAD_H, 1, 4)
        gate = {"net": bit["name"], "x": x, "y": metal[0], "layer": 4}
        return gate, ends


class FixedBlock:
    """The fixed units, top plate on OSCP and Metal5 plate on OSCM."""

    def __init__(self, layout, units, unit):
        self.group = CapGroup(layout, unit["w_um"], unit["l_um"], units, unit_rows(units, unit))
        self.width = snap(LANE + self.group.plate_w + BLOCK_END)

    def draw(self, canvas, x0, mim_y, osc):
        group = self.group
        group.draw(canvas, snap(x0 + LANE + PLATE), mim_y)
        top_row = group.rows - 1
        x_low, x_high = group.row_span(top_row)
        y_unit = snap(group.origin(top_row, 0)[1] + group.l)

        # The top plate goes up to the OSCP bus on a strap over the right half
        # of the top row, and the plate's Metal5 riser takes the rest. The
        # strap ends flush with the PCell's TopMetal1, which lies up to 0.55 um
        # inside the MIM for some unit sizes. It starts over the row's last
        # unit, because an edge in the gap before that unit would break MIM.e.
        edge = snap(x_high + group.over)
        last = snap(x_high - group.w + max(0.0, -group.over))
        strap = (max(last, snap(edge - min(max(STRAP_W, (x_high - x_low) / 2), RISE_MAX))), edge)
        riser = (snap(x_low - PLATE), snap(min(strap[0] - RISER_GAP, x_low - PLATE + RISE_MAX)))
        plate_top = snap(y_unit + PLATE)
        canvas.rect("M5", riser[0], plate_top, riser[1], osc["M"][0])
        canvas.rect(TM1, strap[0], y_unit - STRAP_INTO, strap[1], osc["M"][0])
        cross(canvas, strap, osc, max(osc["M"][0], snap(plate_top + PLATE_SPACE)))
        osc["risers"] += [("M", *riser), ("P", *strap)]


# ------------------------------------------------------------------------------
# Drivers
# ------------------------------------------------------------------------------
class DriverBlock:
    """An inverter for each bit, NMOS on the bank's ptap and PMOS above it in one n-well.

    Each column holds one bit: the gate stack on the left, the devices, and
    the driver output's drop on the right. The supply and VDD drops follow
    the last column."""

    def __init__(self, layout, bank):
        self.bits    = bank["bits"]
        self.supply  = bank["supply"]
        self.devices = [{side: mos(layout, size["model"], size["w_um"], size["l_um"], size["ng"])
                         for side, size in bit["driver"].items()} for bit in self.bits]
        self.finger  = {side: max(pair[side].activ.height() for pair in self.devices)
                        for side in ("nmos", "pmos")}

        self.columns, cursor = [], DEV_MARGIN
        for pair in self.devices:
            gate = snap(cursor + GATE_PAD_W / 2)
            active = snap(gate + GATE_PAD_W / 2 + DEV_MARGIN)
            width = max(device.activ.width() for device in pair.values())
            drive = snap(active + width + DEV_MARGIN + DROP_W / 2)
            self.columns.append({"gate": gate, "active": active, "drive": drive})
            cursor = snap(drive + DROP_PITCH - GATE_PAD_W / 2)
        self.supply_x = snap(self.columns[-1]["drive"] + DROP_PITCH)
        self.vdd_x    = snap(self.supply_x + DROP_PITCH)
        self.width    = snap(self.vdd_x + TIE_W / 2 + TAP_END + TAP_IN + WELL_IN)

    def gate_xs(self, x0):
        return {bit["name"]: snap(x0 + column["gate"]) for bit, column in zip(self.bits, self.columns)}

    def draw(self, canvas, layout, x0, floor, tap_metal):
        """Draw at x0 over the bank's ptap stripe, whose Metal1 is tap_metal. Returns the drops."""
        y_n = snap(floor + TAP_IN + TAP_H + BUS_CLEAR)
        n_top = snap(y_n + self.finger["nmos"])
        drive_bus = (snap(n_top + POLY_HIGH + BUS_CLEAR), snap(n_top + POLY_HIGH + BUS_CLEAR + BUS_W))
        y_p = snap(drive_bus[1] + BUS_CLEAR + POLY_HIGH)
        p_top = snap(y_p + self.finger["pmos"])
        supply_bus = (snap(p_top + BUS_CLEAR), snap(p_top + BUS_CLEAR + BUS_W))
        drops = []

        # well and its ntap stripe on top
        tap_y = snap(supply_bus[1] + BUS_CLEAR)
        well = (snap(x0 + WELL_IN), snap(y_p - POLY_HIGH - WELL_BELOW),
                snap(x0 + self.width - WELL_IN), snap(tap_y + TAP_H + TAP_IN))
        canvas.rect("NWell", *well)
        metal = tap_stripe(canvas, layout, well[0] + TAP_IN, well[2] - TAP_END, tap_y)
        vdd_x = snap(x0 + self.vdd_x)
        tie(canvas, metal, vdd_x, 4)
        drops.append({"net": "VDD", "x": vdd_x, "y": metal[1], "layer": 4})

        sources = []
        for bit, pair, column in zip(self.bits, self.devices, self.columns):
            x_active = snap(x0 + column["active"])
            nmos, pmos = pair["nmos"], pair["pmos"]
            n_row = Placed(canvas, nmos, x_active - nmos.activ.left, y_n - nmos.activ.bottom)
            p_row = Placed(canvas, pmos, x_active - pmos.activ.left, y_p - pmos.activ.bottom)

            # NMOS sources straight down onto the ptap, drains up to the output bus
            x_drive = snap(x0 + column["drive"])
            drains = []
            for index in range(len(nmos.strips)):
                x = n_row.strip_x(index)
                if index % 2 == 0:
                    canvas.rect("M1", x - STRIP_W / 2, tap_metal[1], x + STRIP_W / 2, n_row.top)
                else:
                    n_row.strip_to(index, drive_bus[1], drive_bus)
                    drains.append(x)

            # PMOS drains down to the output bus, sources up to the supply bus
            for index in range(len(pmos.strips)):
                x = p_row.strip_x(index)
                if index % 2 == 0:
                    p_row.strip_to(index, supply_bus[1], supply_bus)
                    sources.append(x)
                else:
                    p_row.strip_to(index, drive_bus[0], drive_bus)
                    drains.append(x)
            canvas.rect("M3", min(drains) - STRIP_W / 2, drive_bus[0], x_drive + DROP_W / 2, drive_bus[1])
            canvas.rect("M4", x_drive - DROP_W / 2, drive_bus[0], x_drive + DROP_W / 2, drive_bus[1])
            canvas.vias(3, x_drive - DROP_W / 2, drive_bus[0], x_drive + DROP_W / 2, drive_bus[1])
            drops.append({"net": bit["drive"], "x": x_drive, "y": drive_bus[0], "layer": 4})

            # gates joined on Metal1 at the left, stacked to Metal4 beside the output bus
            x_gate = snap(x0 + column["gate"])
            (_, n_end), n_bar = n_row.gate_bar(0, len(nmos.gates) - 1, "top")
            (_, p_end), p_bar = p_row.gate_bar(0, len(pmos.gates) - 1, "bottom")
            canvas.rect("M1", x_gate - GATE_PAD_W / 2, n_bar[0], n_end, n_bar[1])
            canvas.rect("M1", x_gate - GATE_PAD_W / 2, p_bar[0], p_end, p_bar[1])
            canvas.rect("M1", x_gate - GATE_PAD_W / 2, n_bar[0], x_gate + GATE_PAD_W / 2, p_bar[1])
            stack(canvas, x_gate - GATE_PAD_W / 2, drive_bus[0], x_gate + GATE_PAD_W / 2, drive_bus[1], 1, 4)
            drops.append({"net": bit["name"], "x": x_gate, "y": drive_bus[0], "layer": 4})

        supply_x = snap(x0 + self.supply_x)
        canvas.rect("M3", min(sources) - STRIP_W / 2, supply_bus[0], supply_x + DROP_W / 2, supply_bus[1])
        canvas.rect("M4", supply_x - DROP_W / 2, supply_bus[0], supply_x + DROP_W / 2, supply_bus[1])
        canvas.vias(3, supply_x - DROP_W / 2, supply_bus[0], supply_x + DROP_W / 2, supply_bus[1])
        drops.append({"net": self.supply, "x": supply_x, "y": supply_bus[0], "layer": 4})
        return drops


# ------------------------------------------------------------------------------
# Bank
# ------------------------------------------------------------------------------
class Bank:
    """The fixed units, the bits and the drivers, left to right."""

    def __init__(self, layout, bank):
        unit = bank["unit"]
        self.bank    = bank
        fixed        = bank["fixed"]
        self.fixed   = FixedBlock(layout, fixed["count"], fixed) if fixed["count"] else None
        self.bits    = [BankBit(layout, bit, unit) for bit in bank["bits"]]
        self.drivers = DriverBlock(layout, bank)
        self.plan    = heights(max(bit.finger for bit in self.bits))

    def groups(self, fixed=True):
        found = [group for bit in self.bits for group in bit.groups.values()]
        return found + ([self.fixed.group] if self.fixed and fixed else [])

    def draw(self, canvas, layout, x0, floor, pad, mim_y, osc):
        """Draw from x0 with the bank's floor at floor.

        Returns the drops, the node ends, the right edge of the units, the
        right edge of the whole bank and the x of each bit's driver input."""
        x = x0
        if self.fixed:
            self.fixed.draw(canvas, x, mim_y, osc)
            x = snap(x + self.fixed.width)

        # ptap under the switches and the drivers, tied in the first lane
        first = x
        right = snap(x + sum(bit.width for bit in self.bits) + self.drivers.width)
        metal = tap_stripe(canvas, layout, snap(first + TAP_IN), snap(right - TAP_IN),
                           snap(floor + self.plan["tap"][0]), "ptap1")
        vss_x = snap(first + TIE_LEFT)
        tie(canvas, metal, vss_x, 4)
        drops = [{"net": "VSS", "x": vss_x, "y": metal[1], "layer": 4}]

        ends = {}
        for bit in self.bits:
            gate, found = bit.draw(canvas, x, floor, self.plan, pad, mim_y, osc)
            drops.append(gate)
            ends.update({(bit.bit["name"], side): end for side, end in found.items()})
            x = snap(x + bit.width)
        units_right = x

        drops += self.drivers.draw(canvas, layout, x, floor, metal)
        return drops, ends, units_right, right, self.drivers.gate_xs(x)


# ------------------------------------------------------------------------------
# Test tile
# ------------------------------------------------------------------------------
# Bit 0 in the lower row and bit 1 above it, P and M on the diagonals, so
# every unit's neighbours across the gap are on other nets on both plates.
TILE_UNITS = {(0, 0): ("S0P", "OSCP"), (0, 1): ("S0M", "OSCM"),
              (1, 0): ("S1M", "OSCM"), (1, 1): ("S1P", "OSCP")}
TILE_PORTS = ["S0P", "S0M", "S1P", "S1M", "OSCP", "OSCM"]


def tile_netlist(unit):
    size = f"w={round(unit['w_um'], 4):g}u l={round(unit['l_um'], 4):g}u"
    names = {"S0P": "K0P", "S0M": "K0M", "S1M": "K1M", "S1P": "K1P"}
    lines = [f"* {TILE_CELL}    2 x 2 tile of bank units",
             f".subckt {TILE_CELL} {' '.join(TILE_PORTS)}"]
    lines += [f"X{names[top]} {top} {bottom} cap_cmim {size} m=1"
              for _, (top, bottom) in sorted(TILE_UNITS.items())]
    return "\n".join(lines + [f".ends {TILE_CELL}", ""])


def build_tile(unit):
    """The tile's layout, units PLATE_SPACE apart plate to plate, the least gap in the tuning cell."""
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell(TILE_CELL)
    canvas = Canvas(layout, top)

    w, l = unit["w_um"], unit["l_um"]
    pitch = (snap(w + 2 * PLATE + PLATE_SPACE), snap(l + 2 * PLATE + PLATE_SPACE))
    plates = {}
    for (row, col), (net, _) in TILE_UNITS.items():
        group = CapGroup(layout, w, l, 1, 1)
        x, y = snap(col * pitch[0]), snap(row * pitch[1])
        group.draw(canvas, x, y)
        plates[(row, col)] = group.plate()
        middle = (snap(x + w / 2), snap(y + l / 2))
        top.shapes(layout.layer(*PIN_TM1)).insert(db.DBox(middle[0] - 1, middle[1] - 1,
                                                          middle[0] + 1, middle[1] + 1))
        top.shapes(layout.layer(*TEXT_TM1)).insert(db.DText(net, db.DTrans(*middle)))

    # tabs out of the plates: OSCP from its lower left and upper right unit,
    # OSCM from its upper left and lower right unit
    def tab(plate, x_end, low, high):
        middle = snap((plate[1] + plate[3]) / 2)
        y = (snap(middle - TAB_W / 2), snap(middle + TAB_W / 2))
        edge = plate[0] if x_end < plate[0] else plate[2]
        canvas.rect("M5", edge, y[0], x_end, y[1])
        x = (snap(x_end - ROUTE_W), x_end) if x_end > edge else (x_end, snap(x_end + ROUTE_W))
        stack(canvas, x[0], y[0], x[1], y[1], low, 5)
        return x, y

    left = snap(plates[(0, 0)][0] - TAB_OUT - ROUTE_W)
    right_p = snap(plates[(1, 1)][2] + TAB_OUT + ROUTE_W)
    right_m = snap(right_p + ROUTE_GAP + ROUTE_W)
    below = snap(plates[(0, 0)][1] - ROUTE_GAP - ROUTE_W)
    above = snap(plates[(1, 0)][3] + ROUTE_GAP)

    # OSCP on Metal3 round the bottom and up the right
    (x0, _), (y_low, _) = tab(plates[(0, 0)], left, 3, 5)
    (_, x1), (_, y_high) = tab(plates[(1, 1)], right_p, 3, 5)
    canvas.rect("M3", x0, below, x0 + ROUTE_W, y_low)
    canvas.rect("M3", x0, below, x1, below + ROUTE_W)
    canvas.rect("M3", x1 - ROUTE_W, below, x1, y_high)
    canvas.label(3, "OSCP", x0, below, x0 + ROUTE_W, below + ROUTE_W)

    # OSCM on Metal4 over the top and down the far right
    (x0, _), (_, y_high) = tab(plates[(1, 0)], left, 4, 5)
    (_, x1), (y_low, _) = tab(plates[(0, 1)], right_m, 4, 5)
    canvas.rect("M4", x0, y_high, x0 + ROUTE_W, above + ROUTE_W)
    canvas.rect("M4", x0, above, x1, above + ROUTE_W)
    canvas.rect("M4", x1 - ROUTE_W, y_low, x1, above + ROUTE_W)
    canvas.label(4, "OSCM", x0, above, x0 + ROUTE_W, above + ROUTE_W)
    return layout, top


def main(plan_path, gds_path):
    plan = json.loads(Path(plan_path).read_text())
    layout, top = build_tile(plan["unit"])
    Path(gds_path).parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(gds_path))
    box = top.dbbox()
    print(f"bank_tile: {top.name} {box.width():.2f} x {box.height():.2f} um -> {gds_path}")


if __name__ == "__main__":
    arguments = globals()
    if "plan" not in arguments or "gds" not in arguments:
        sys.exit("bank_tile: run with -rd plan=TILE.json -rd gds=OUT.gds")
    main(arguments["plan"], arguments["gds"])
