# ------------------------------------------------------------------------------
# tune_tiler.py    draws leantank_tune from a layout plan
# ------------------------------------------------------------------------------
# KLayout runs this script, and its Python may lack numpy, so only the
# package's pure modules are imported:
#   klayout -zz -r leantank/layout/tune_tiler.py -rd plan=PLAN.json -rd gds=OUT.gds
import json
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent.parent))

import klayout.db as db

from leantank.layout.bank_tile import Bank
from leantank.layout.cells import Canvas, snap
from leantank.layout.tune import SIDES
from leantank.layout.tune_cells import (
    DROP_PITCH, PLATE_SPACE, ROW_GAP, TANK_CLEAR, TANK_W, TAP_H, TM1_SPACE, TM2, TM2_PIN,
    TM2_SPACE, TM2_TEXT, TV2_ENC, TV2_SIZE, DecapBlock, DiodeBlock, Resistor, VaractorBlock,
    channel_top, clear_shift, draw_bias_rows, draw_channel, open_spans, pack_rack, rows_height,
    tank_stack, tap_stripe, tie)

VCTRL_PAD   = 2.0
VCTRL_STRAP = 2.0
LABEL       = 2.0
DIODE_GAP   = 1.0
DECAP_GAP   = 3.0
CHANNEL_GAP = 1.0
WELL_GAP    = 0.6
RACK_FIRST  = 1.0    # the substrate tie's drop, left of every resistor pin


def coupling_rows(array):
    """Rows of a coupling group, near a square."""
    size = array["coupling"]
    return max(1, min(array["units"], round(math.sqrt(array["units"] * size["w_um"] / size["l_um"]))))


def track_order(plan):
    nets = ["VDD"]
    for level in plan["levels"]:
        nets += [level["tap"], level["net"]]
    nets.append(plan["vbs"]["net"])
    for bit in plan["bank"]["bits"]:
        nets += [bit["name"], bit["drive"]]
    return nets + ["VSS"]


def bias_rows(layout, plan):
    """The rhigh of every channel and bank node, top row first.

    Each resistor runs right from its channel pin. With the bank's rows on top,
    then the last array's, and M above P, a channel's drop passes only empty
    parts of the rows above its own."""
    rows = []
    for bit in reversed(plan["bank"]["bits"]):
        for side in ("M", "P"):
            node = bit["sides"][side]["node"]
            rows.append(((bit["name"], side),
                         Resistor(layout, "rhigh", bit["bias"], (node, bit["drive"]))))
    for array in reversed(plan["arrays"]):
        for side in ("M", "P"):
            channel = array["sides"][side]["channel"]
            rows.append(((array["index"], side),
                         Resistor(layout, "rhigh", array["bias"], (channel, array["level"]))))
    return rows


def tallest(groups):
    """Height of the highest top plate over the groups' lowest MIM edge."""
    return max(group.span_h + group.over for group in groups)


def check_pitch(xs, what):
    xs = sorted(xs)
    for a, b in zip(xs, xs[1:]):
        if b - a < DROP_PITCH - 1e-6:
            raise RuntimeError(f"{what} at x = {a} and {b} are too close")


# ------------------------------------------------------------------------------
# Rack and decoupling, below the channel
# ------------------------------------------------------------------------------
def draw_lower(canvas, layout, plan, taken):
    """Resistors and decaps with their top edge at y = 0, clear of the taken drops.

    Returns drops and right edge."""
    resistors = []
    for level in plan["levels"]:
        resistors.append(Resistor(layout, "rppd", level["upper"], ("VDD", level["tap"])))
        resistors.append(Resistor(layout, "rppd", level["top"], ("VDD", level["net"])))
        resistors.append(Resistor(layout, "rppd", level["bottom"], (level["tap"], "VSS")))
    vbs = plan["vbs"]
    resistors.append(Resistor(layout, "rppd", vbs["upper"], ("VDD", vbs["net"])))
    resistors.append(Resistor(layout, "rppd", vbs["bottom"], (vbs["net"], "VSS")))

    drops, y, right = [], 0.0, RACK_FIRST
    for resistor, x in zip(resistors, pack_rack(resistors, RACK_FIRST, taken)):
        drops += resistor.draw(canvas, x, y)[0]
        y = snap(y - resistor.bbox.height() - ROW_GAP)
        right = max(right, x + resistor.bbox.right)

    # substrate tie under the rack
    metal = tap_stripe(canvas, layout, 0.0, snap(right), snap(y - TAP_H + ROW_GAP / 2), "ptap1")
    tie(canvas, metal, RACK_FIRST, 2)
    drops.append({"net": "VSS", "x": RACK_FIRST, "y": metal[1], "layer": 2})

    x = snap(right + DECAP_GAP)
    for source in plan["levels"] + [vbs]:
        block = DecapBlock(layout, source["net"], source["decap"])
        x = snap(x + clear_shift(block.drop_xs(x), taken))
        drops += block.draw(canvas, x, 0.0)
        x = snap(x + block.width + PLATE_SPACE)
    return drops, x


# ------------------------------------------------------------------------------
# Bias rows, arrays, diodes and bank, above the channel
# ------------------------------------------------------------------------------
def draw_upper(canvas, layout, plan, y_rows):
    """Bias rows from y_rows up, then the varactor blocks, VCTRL bus, diodes, bank and tank buses.

    Returns drops, right edge, the x of the drops that come down on Metal2 and
    the x of each bit's driver input."""
    unit = plan["varactor"]
    blocks = [VaractorBlock(layout, array, unit, coupling_rows(array)) for array in plan["arrays"]]
    bank = Bank(layout, plan["bank"])
    resistors = bias_rows(layout, plan)
    rows_top = snap(y_rows + rows_height([resistor for _, resistor in resistors]))
    rows = VaractorBlock.heights(blocks[0].finger)

    # A switch too tall for the room under the landings lifts every block.
    lift = max(0.0, bank.plan["top"] - rows["pad"][0])
    y0 = snap(rows_top + WELL_GAP + lift)
    floor = snap(y0 + rows["pad"][0] - bank.plan["top"])

    # groups right over the channel landings, then both tank buses
    mim_y = snap(y0 + rows["plate"])
    nodes = [block.groups["P"] for block in blocks] + bank.groups(fixed=False)
    foot = max(tallest(nodes) + TANK_CLEAR, tallest(nodes + bank.groups()) + TM1_SPACE)
    osc_m = (snap(mim_y + foot), snap(mim_y + foot + TANK_W))
    osc_p = (snap(osc_m[1] + TM2_SPACE), snap(osc_m[1] + TM2_SPACE + TANK_W))
    osc = {"P": osc_p, "M": osc_m, "risers": [], "crossings": []}
    pad = (snap(y0 + rows["pad"][0]), snap(y0 + rows["pad"][1]))

    left = snap(VCTRL_PAD + VCTRL_STRAP)
    x, drops, ends = left, [], {}
    for block in blocks:
        found, block_ends, gate_bus = block.draw(canvas, layout, x, y0, mim_y, osc)
        drops += found
        ends.update({(block.array["index"], side): end for side, end in block_ends.items()})
        x = snap(x + block.width)
    right = x

    # gate bus and its port
    canvas.rect("M3", left, gate_bus[0], right, gate_bus[1])
    canvas.label(3, "VCTRL", 0.0, gate_bus[0], VCTRL_PAD, gate_bus[1])

    # This strap alone joins the VCTRL port to the gates of every array.
    canvas.rect("M3", VCTRL_PAD, gate_bus[0], left, gate_bus[1])

    x = snap(right + DIODE_GAP)
    for level in plan["levels"]:
        block = DiodeBlock(layout, level, unit["model"])
        drops += block.draw(canvas, layout, x, y0)
        x = snap(x + block.width)

    # bank past the diodes, under the same tank buses
    found, bank_ends, bank_right, x, inputs = bank.draw(canvas, layout, snap(x + DIODE_GAP), floor,
                                                        pad, mim_y, osc)
    drops += found
    ends.update(bank_ends)

    tank_buses(canvas, osc, left, bank_right)

    # Metal4 through the rows
    check_pitch([drop["x"] for drop in drops] + [end["x"] for end in ends.values()],
                "Metal4 lines through the bias rows")

    levels, rows_right = draw_bias_rows(canvas, [(resistor, ends[key]) for key, resistor in resistors],
                                        rows_top)
    return drops + levels, max(x, rows_right), [drop["x"] for drop in levels], inputs


# ------------------------------------------------------------------------------
# Tank buses
# ------------------------------------------------------------------------------
def label_x(osc, side):
    """Middle of the outermost risers of side, which keeps the longest path from the label least."""
    centres = [(x0 + x1) / 2 for where, x0, x1 in osc["risers"] if where == side]
    if not centres:
        raise RuntimeError(f"tank bus: no riser reaches {SIDES[side]}")
    return snap((min(centres) + max(centres)) / 2)


def tank_buses(canvas, osc, left, right):
    """Both tank buses from left to right, each labelled on TopMetal2 at label_x.

    The OSCP bus is whole on every layer. The OSCM bus is whole on TopMetal2
    only, since its Metal5 and TopMetal1 stop TM1_SPACE short of each OSCP
    crossing."""
    tank_stack(canvas, left, osc["P"][0], right, osc["P"][1])
    canvas.rect(TM2, left, osc["M"][0], right, osc["M"][1])
    for x0, x1 in open_spans(left, right, osc["crossings"], TM1_SPACE, TV2_SIZE + 2 * TV2_ENC):
        tank_stack(canvas, x0, osc["M"][0], x1, osc["M"][1], top=False)

    for side, band in (("P", osc["P"]), ("M", osc["M"])):
        x = min(max(label_x(osc, side), snap(left + LABEL / 2)), snap(right - LABEL / 2))
        canvas.rect(TM2_PIN, x - LABEL / 2, band[0], x + LABEL / 2, band[1])
        text = db.DText(SIDES[side], db.DTrans(db.DVector(x, snap((band[0] + band[1]) / 2))))
        canvas.cell.shapes(canvas.layer(TM2_TEXT)).insert(text)


def build_tune(plan):
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell(plan["cell"])
    canvas = Canvas(layout, top)

    order = track_order(plan)
    upper, upper_right, taken, inputs = draw_upper(canvas, layout, plan,
                                                   snap(channel_top(len(order), CHANNEL_GAP) + CHANNEL_GAP))
    lower, lower_right = draw_lower(canvas, layout, plan, taken)

    tracks = draw_channel(canvas, lower + upper, order, 0.0, max(lower_right, upper_right), CHANNEL_GAP)
    for net in ("VDD", "VSS"):
        canvas.label(3, net, 0.0, tracks[net][0], LABEL, tracks[net][1])

    # each bit's port on its track, under its driver's input
    for net, x in inputs.items():
        canvas.label(3, net, x - LABEL / 2, tracks[net][0], x + LABEL / 2, tracks[net][1])
    return layout, top


def main(plan_path, gds_path):
    plan = json.loads(Path(plan_path).read_text())
    layout, top = build_tune(plan)
    Path(gds_path).parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(gds_path))
    box = top.dbbox()
    print(f"tune_tiler: {top.name} {box.width():.2f} x {box.height():.2f} um -> {gds_path}")


if __name__ == "__main__":
    arguments = globals()
    if "plan" not in arguments or "gds" not in arguments:
        sys.exit("tune_tiler: run with -rd plan=PLAN.json -rd gds=OUT.gds")
    main(arguments["plan"], arguments["gds"])
