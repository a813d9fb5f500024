# ------------------------------------------------------------------------------
# test_spiral.py    spiral generator rules, refusals and netlist
# ------------------------------------------------------------------------------
import re
from pathlib import Path

import klayout.db as db
import pytest

from leantank import spec
from leantank.inductor import Spiral
from leantank.layout import spiral

ROOT    = Path(__file__).resolve().parent.parent
CASES   = ROOT / "tests" / "cases" / "spiral"
DEFAULT = spec.load(ROOT / "specs" / "ism_2g4.toml").inductor

# width 2 um with a 20 um space puts the lead ends, not the crossing, at the
# end of the innermost flat
LEADS_BIND    = Spiral(300, 2, 2, 20)
CROSSING_BIND = Spiral(300, 2, 16, 3)


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------
def layout_of(inductor):
    return spiral.build(spiral.winding(inductor))


def region(layout, name):
    spec_ = spiral.LAYER.get(name, name)
    cell = layout.cell(spiral.CELL)
    return db.Region(cell.begin_shapes_rec(layout.layer(*spec_))).merged()


def texts(layout, name):
    cell = layout.cell(spiral.CELL)
    found = []
    for shape in cell.shapes(layout.layer(*name)).each():
        if shape.is_text():
            found.append((shape.text.string, shape.text.x, shape.text.y))
    return found


def mirrored(area):
    return area.transformed(db.Trans(db.Trans.M90))


def measure(layout, turns):
    """w, s, d and nr_r of the drawn winding inside IND, in nm, as the kit's deck defines them."""
    ind = region(layout, "IND")
    metal2 = region(layout, "TM2") & ind
    core = (region(layout, "TM2") + region(layout, "TM1")).merged() & ind
    projection = db.Metrics.Projection

    def least(check, limit):
        found = check(limit, False, projection)
        return min(pair.distance() for pair in found.each()) if not found.is_empty() else None

    width = least(metal2.width_check, 100000)
    space = least(metal2.space_check, 100000)
    extent = core.bbox().width()
    diameter = extent - 2 * (turns - 1) * space - 2 * turns * width
    return width, space, diameter, metal2.count()


def netlist_sizes(text):
    line = next(line for line in text.splitlines() if line.startswith("XL1 "))
    values = dict(re.findall(r"(\w+)=(\S+)", line))
    nm = {key: round(float(values[key].rstrip("u")) * 1000) for key in ("w", "s", "d")}
    return line.split()[1:5], (nm["w"], nm["s"], nm["d"], int(values["nr_r"]))


@pytest.fixture(scope="module")
def default_layout():
    return layout_of(DEFAULT)


# ------------------------------------------------------------------------------
# Rules kept by construction
# ------------------------------------------------------------------------------
def test_winding_width_and_space(default_layout):
    shape = spiral.winding(DEFAULT)
    winding = region(default_layout, "TM2") & region(default_layout, "IND")
    assert winding.width_check(shape.width).is_empty()
    assert not winding.width_check(shape.width + spiral.GRID).is_empty()
    assert winding.space_check(shape.space).is_empty()
    assert not winding.space_check(shape.space + spiral.GRID).is_empty()

    every = region(default_layout, "TM2")
    assert every.width_check(spiral.TM2_MIN).is_empty()
    assert every.space_check(spiral.TM2_MIN).is_empty()


def test_topvia2_cuts(default_layout):
    cuts = region(default_layout, "TV2")
    assert cuts.count() > 0
    for cut in cuts.each():
        box = cut.bbox()
        assert cut.is_box() and box.width() == box.height() == spiral.TV2_SIZE
    assert cuts.space_check(spiral.TV2_SPACE).is_empty()

    grown = cuts.sized(spiral.TV2_ENC)
    assert (grown - region(default_layout, "TM1")).is_empty()
    assert (grown - region(default_layout, "TM2")).is_empty()


def test_ind_covers_the_winding(default_layout):
    ind = region(default_layout, "IND")
    bottom = ind.bbox().bottom
    for name in ("TM1", "TM2"):
        outside = region(default_layout, name) - ind
        assert outside.bbox().top <= bottom
    assert (region(default_layout, "TV2") - ind).is_empty()


def test_ports_outside_ind_and_terminals_in_deck_order(default_layout):
    ind = region(default_layout, "IND")
    bottom = ind.bbox().bottom
    ports = []
    for layer in ("M1", "TM1", "TM2"):
        ports += texts(default_layout, spiral.TEXT[layer])
    assert sorted(name for name, _, _ in ports) == sorted(spiral.PORTS)
    for name, x, y in ports:
        assert not ind.interacting(db.Region(db.Box(x - 1, y - 1, x + 1, y + 1))).count(), name
        assert y < bottom, name

    terminals = texts(default_layout, spiral.LAYER["INDtxt"])
    assert {y for _, _, y in terminals} == {bottom}
    assert [name for name, _, _ in sorted(terminals, key=lambda item: item[1])] == ["LA", "LC", "LB"]


# ------------------------------------------------------------------------------
# Refusals
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("inductor, key", [
    (Spiral(300, 2, 1.99, 3), "inductor.width_um"),
    (Spiral(300, 2, 29.91, 3), "inductor.width_um"),
    (Spiral(300, 2, 16, 1.99), "inductor.space_um"),
    (Spiral(300, 2, 16.005, 3), "inductor.width_um"),
    (Spiral(600, 7, 5, 2), "inductor.turns"),
])
def test_refusals(inductor, key):
    with pytest.raises(spiral.SpiralError, match=rf"^{re.escape(key)}: "):
        spiral.winding(inductor)


def test_refused_turns_give_the_reason():
    with pytest.raises(spiral.SpiralError, match="kit's LVS deck"):
        spiral.winding(Spiral(600, 7, 5, 2))


def test_widest_and_narrowest_are_drawn():
    for inductor in (Spiral(100, 2, 2, 2), Spiral(600, 2, 29.9, 2)):
        assert layout_of(inductor).cell(spiral.CELL) is not None


@pytest.mark.parametrize("bind", [LEADS_BIND, CROSSING_BIND])
def test_inner_diameter_limit(bind):
    shape = spiral.winding(bind)
    n, w, s = shape.turns, shape.width, shape.space
    rim = 2 * n * w + 2 * (n - 1) * s

    # either term may set the flat's length
    leads = shape.end + shape.landing
    crossing = shape.gap + shape.landing
    assert shape.reach == max(leads, crossing)
    assert (leads > crossing) == (bind is LEADS_BIND)

    exact = Spiral((shape.inner_min + rim) / 1000, n, w / 1000, s / 1000)
    assert layout_of(exact).cell(spiral.CELL) is not None
    short = Spiral((shape.inner_min + rim - spiral.SPEC_STEP) / 1000, n, w / 1000, s / 1000)
    with pytest.raises(spiral.SpiralError, match=r"^inductor\.outer_um: .* under"):
        spiral.winding(short)


# ------------------------------------------------------------------------------
# Symmetry and sizes
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("turns", [2, 3])
def test_halves_mirror_about_the_centre_tap(turns):
    inductor = DEFAULT if turns == 2 else Spiral(300, 3, 10, 3)
    layout = layout_of(inductor)
    shape = spiral.winding(inductor)

    footprint = (region(layout, "TM1") + region(layout, "TM2")).merged()
    assert (footprint ^ mirrored(footprint)).is_empty()
    for name in ("IND", "Activ", "Cont"):
        area = region(layout, name)
        assert (area ^ mirrored(area)).is_empty()

    # TopMetal2 differs from its mirror image only where the rings cross
    metal2 = region(layout, "TM2")
    reach = shape.gap + shape.landing
    windows = db.Region(db.Box(-reach, -shape.outer, reach, shape.outer))
    assert ((metal2 ^ mirrored(metal2)) - windows).is_empty()


@pytest.mark.parametrize("inductor", [DEFAULT, Spiral(300, 1, 16, 3), Spiral(300, 3, 10, 3),
                                      Spiral(300, 4, 10, 3)])
def test_drawn_sizes_equal_the_netlist(inductor):
    shape = spiral.winding(inductor)
    layout = spiral.build(shape)
    nets, sizes = netlist_sizes(spiral.netlist(shape))
    assert nets == ["OSCP", "VDD", "OSCM", "VSS"]
    assert measure(layout, shape.turns) == sizes
    assert sizes == (shape.width, shape.space, shape.inner, shape.turns)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
def test_command_line_writes_both_views(tmp_path):
    assert spiral.main([str(ROOT / "specs" / "ism_2g4.toml"), str(tmp_path)]) == 0
    text = (tmp_path / "leantank_spiral.spice").read_text()
    assert ".subckt leantank_spiral VDD VSS OSCP OSCM" in text
    layout = db.Layout()
    layout.read(str(tmp_path / "leantank_spiral.gds"))
    assert layout.top_cell().name == spiral.CELL


@pytest.mark.parametrize("name", ["garbled.toml", "absent.toml"])
def test_bad_spec_fails(tmp_path, capsys, name):
    assert spiral.main([str(CASES / name), str(tmp_path / "out")]) == 1
    assert capsys.readouterr().err.startswith("spiral: ")
    assert not (tmp_path / "out").exists()
