# ------------------------------------------------------------------------------
# test_layout_bank.py    bank tile through the kit's DRC and LVS
# ------------------------------------------------------------------------------
import json
import shutil
import subprocess

import klayout.db as db
import pytest

from leantank import cli
from leantank.layout import bank_tile
from test_layout_tune import R9_UM, bank, bit, changed, via_faults
from test_layout_tune import tile as draw_tune

#   layer   GDS
MIM     = (36, 0)
TM1     = (126, 0)
TM1_TXT = (126, 25)

UNIT    = {"w_um": 10.0, "l_um": 10.0}
NETLIST = """\
* bank_tile    2 x 2 tile of bank units
.subckt bank_tile S0P S0M S1P S1M OSCP OSCM
XK0P S0P OSCP cap_cmim w=10u l=10u m=1
XK0M S0M OSCM cap_cmim w=10u l=10u m=1
XK1M S1M OSCM cap_cmim w=10u l=10u m=1
XK1P S1P OSCP cap_cmim w=10u l=10u m=1
.ends bank_tile
"""

CONFIG = """\
kind = "analog"
kit  = "ihp-sg13g2"
name = "tile"

[[cell]]
name      = "bank_tile"
layout    = "cells/bank_tile.gds"
schematic = "cells/bank_tile.spice"
ports     = "S0P S0M S1P S1M OSCP OSCM"
"""
ITEMS = ["drc:bank_tile", "lvs:bank_tile"]


def draw_tile(folder, netlist=NETLIST):
    cells = folder / "cells"
    cells.mkdir(parents=True, exist_ok=True)
    plan = cells / "tile.json"
    plan.write_text(json.dumps({"unit": UNIT}))
    gds = cli.tile(plan, cells / "bank_tile.gds", script="bank_tile.py")
    (cells / "bank_tile.spice").write_text(netlist)
    return gds


def signoff(folder):
    """Status of every drc and lvs item of a signoff run on the tile in folder.

    A missing tool or report fails the test rather than passing it."""
    assert shutil.which("signoff") is not None, "signoff is not on PATH"
    (folder / "signoff").mkdir(exist_ok=True)
    (folder / "signoff" / "tile.toml").write_text(CONFIG)
    done = subprocess.run(["signoff", "run", "signoff/tile.toml", "--only", "drc,lvs"], cwd=folder,
                          capture_output=True, text=True, timeout=300, stdin=subprocess.DEVNULL)
    report = folder / "build" / "signoff" / "tile" / "report.json"
    assert report.is_file(), f"signoff wrote no report:\n{done.stdout}{done.stderr}"
    checks = json.loads(report.read_text())["checks"]
    found = {f"{check}:{item['name']}": item["status"]
             for check in ("drc", "lvs") for item in checks[check]["items"]}
    return found, done.stdout


def read(gds):
    layout = db.Layout()
    layout.read(str(gds))
    return layout


# ------------------------------------------------------------------------------
# Tile
# ------------------------------------------------------------------------------
def test_tile_netlist():
    assert bank_tile.tile_netlist(UNIT) == NETLIST


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tile")
    return folder, draw_tile(folder)


def test_tile_units_alternate_on_the_diagonals(drawn):
    layout = read(drawn[1])
    top = layout.cell(bank_tile.TILE_CELL)
    units = sorted((polygon.bbox().to_dtype(layout.dbu) for polygon in
                    db.Region(top.begin_shapes_rec(layout.layer(*MIM))).merged().each()),
                   key=lambda box: (box.bottom, box.left))
    assert len(units) == 4

    # each unit's top plate label, by row and column
    texts = {}
    for shape in top.shapes(layout.layer(*TM1_TXT)).each():
        point = shape.dtext.position()
        (index,) = [k for k, box in enumerate(units) if box.contains(point)]
        texts[divmod(index, 2)] = shape.text.string
    assert texts == {place: nets[0] for place, nets in bank_tile.TILE_UNITS.items()}

    # neighbours across and above, all on other nets, exactly at the tile's gap
    gaps = [units[1].left - units[0].right, units[3].left - units[2].right,
            units[2].bottom - units[0].top, units[3].bottom - units[1].top]
    assert gaps == [pytest.approx(2.0)] * 4
    assert min(gaps) >= R9_UM


def test_tile_passes_the_kits_drc_and_lvs(drawn):
    found, output = signoff(drawn[0])
    assert {item: found.get(item) for item in ITEMS} == {item: "pass" for item in ITEMS}, output


def test_tile_check_fails_a_netlist_with_a_swapped_plate(tmp_path):
    draw_tile(tmp_path, NETLIST.replace("XK1P S1P OSCP", "XK1P S1P OSCM"))
    found, output = signoff(tmp_path)
    assert found.get("lvs:bank_tile") == "fail", output


def test_tile_check_fails_without_a_layout(tmp_path):
    draw_tile(tmp_path).unlink()
    found, output = signoff(tmp_path)
    assert "pass" not in (found.get(item) for item in ITEMS), output


# ------------------------------------------------------------------------------
# Plates of the whole cell
# ------------------------------------------------------------------------------
def plate_faults(layout):
    """TM1.a, TM1.b, MIM.b and MIM.e on the drawn TopMetal1 and MIM, in um."""
    top = layout.top_cell()
    tm1 = db.Region(top.begin_shapes_rec(layout.layer(*TM1))).merged()
    mim = db.Region(top.begin_shapes_rec(layout.layer(*MIM))).merged()
    faults = []
    for rule, region, limit in (("TM1.a", tm1.width_check(1640), 1.64),
                                ("TM1.b", tm1.space_check(1640), 1.64),
                                ("MIM.b", mim.space_check(600), 0.60),
                                ("MIM.e", tm1.separation_check(mim, 600), 0.60)):
        faults += [f"{rule} under {limit} um at {pair.first.bbox().to_dtype(layout.dbu)}"
                   for pair in region.each()]
    return faults


# The PCell's TopMetal1 lies from 0.06 um outside to 0.55 um inside the MIM,
# depending on the unit size, so the fixed units' strap is drawn at each. Its
# width follows the unit, which also moves the middle of its TopVia1. Two
# fixed units share a top row and three leave one unit on it.
@pytest.mark.parametrize("fixed", [2, 3])
@pytest.mark.parametrize("unit", [4.0, 10.0, 15.0, 17.79, 20.0, 30.0])
def test_plates_keep_their_rules_at_every_unit_size(unit, fixed, tmp_path):
    bits = [bit(0, 1, (8.0, 4)), bit(1, 2, (16.0, 8))]
    layout = draw_tune(changed((("bank",), bank(unit, bits, fixed))), tmp_path)
    assert plate_faults(layout) == []
    assert via_faults(layout) == []


@pytest.mark.parametrize("strap_um, space_um, clear_um, count", [
    (1.64, 0.60, 0.60, 0),
    (1.635, 0.60, 0.60, 1),
    (1.64, 0.595, 0.60, 1),
    (1.64, 0.60, 0.595, 1),
])
def test_plate_check_at_its_limits(strap_um, space_um, clear_um, count):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("plates")
    top.shapes(layout.layer(*TM1)).insert(db.DBox(0, 0, 10, 10))
    top.shapes(layout.layer(*TM1)).insert(db.DBox(0, 10, strap_um, 20))
    top.shapes(layout.layer(*MIM)).insert(db.DBox(20, 0, 25, 5))
    top.shapes(layout.layer(*MIM)).insert(db.DBox(25 + space_um, 0, 30, 5))
    top.shapes(layout.layer(*MIM)).insert(db.DBox(10 + clear_um, 2, 14, 6))
    assert len(plate_faults(layout)) == count
