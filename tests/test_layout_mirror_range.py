# ------------------------------------------------------------------------------
# test_layout_mirror_range.py    mirror nets kept apart across the sizing range
# ------------------------------------------------------------------------------
import importlib.util
import json
from pathlib import Path

import klayout.db as db
import pytest

from leantank import cli
from leantank.layout import plan

ROOT = Path(__file__).resolve().parent.parent

# default pair and reference, with the mirror unit at half the earlier current
CORE = {
    "pair":      {"fingers": 96, "finger_um": 2.0, "length_um": 0.13},
    "mirror":    {"unit_w_um": 8.0, "unit_l_um": 1.0, "unit_ng": 4, "ref_units": 4,
                  "tail_units": 58, "segment_units": 10},
    "reference": {"rppd_w_um": 2.0, "rppd_l_um": 57.34, "switch_w_um": 12.0, "switch_l_um": 0.13,
                  "switch_ng": 6, "pulldown_w_um": 1.0, "pulldown_l_um": 0.13},
    "segment":   {"switch_w_um": 28.0, "switch_l_um": 0.13, "switch_ng": 14},
}

#        ref  tail  segment
CASES = [(4,  58,   10),
         (2,  58,   10),
         (4,  80,   12),
         (2,  30,    6),
         (4,  50,    6),
         (2,  48,    0)]

NETS    = ("NBIAS", "TAIL", "TSEG", "VSS")
LU_B_UM = 20.0

#   layer      GDS
ACTIV    = (1, 0)
GATPOLY  = (5, 0)
CONT     = (6, 0)
POLYRES  = (128, 0)
METALS   = [(8, 0), (10, 0), (30, 0), (50, 0), (67, 0)]
CUTS     = [(19, 0), (29, 0), (49, 0), (66, 0)]
M1       = (8, 0)
M4       = (50, 0)


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


build_checks = load("layout_build_checks", ROOT / "tests" / "test_layout_build.py")


class TraceError(RuntimeError):
    pass


def sizing(ref, tail, segment):
    core = json.loads(json.dumps(CORE))
    core["mirror"].update(ref_units=ref, tail_units=tail, segment_units=segment)
    return {"name": "leantank", "core": core}


def case_id(case):
    return "{}+{}+{}".format(*case)


# ------------------------------------------------------------------------------
# Connectivity trace
# ------------------------------------------------------------------------------
class Trace:
    """Flat connectivity from diffusion and poly up to Metal5, probed by point.

    Diffusion is active less poly, so a transistor never joins its source to
    its drain. Poly under the rppd's body marker is left out, so that both ends
    of the resistor stay apart.
    """

    def __init__(self, gds):
        if not Path(gds).is_file():
            raise TraceError(f"no layout at {gds}")
        self.layout = db.Layout()
        self.layout.read(str(gds))
        if self.layout.cell("leantank_core") is None:
            raise TraceError(f"{gds} holds no leantank_core")

        work = self.layout.dup()
        top = work.cell("leantank_core")
        top.flatten(-1, True)
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(work, top, []))

        drawn = {spec: self.l2n.make_layer(work.layer(*spec), f"l{spec[0]}_{spec[1]}")
                 for spec in [ACTIV, GATPOLY, CONT, POLYRES] + METALS + CUTS}
        self.poly = drawn[GATPOLY] - drawn[POLYRES]
        self.diff = drawn[ACTIV] - drawn[GATPOLY]
        self.l2n.register(self.poly, "poly")
        self.l2n.register(self.diff, "diff")
        self.metal = {spec: drawn[spec] for spec in METALS}

        chain = [self.diff, drawn[CONT], drawn[M1]]
        for cut, metal in zip(CUTS, METALS[1:]):
            chain += [drawn[cut], drawn[metal]]
        for region in chain + [self.poly]:
            self.l2n.connect(region)
        for low, high in zip(chain, chain[1:]):
            self.l2n.connect(low, high)
        self.l2n.connect(self.poly, drawn[CONT])
        self.l2n.extract_netlist()

    def net(self, region, point):
        found = self.l2n.probe_net(region, point)
        if found is None:
            raise TraceError(f"nothing to probe at {point}")
        return found.cluster_id

    def cell(self, name):
        found = self.layout.cell(name)
        if found is None:
            raise TraceError(f"the layout has no {name}")
        return found

    def placed(self, parent, name):
        """Transformations of every placement of the named child cell in the top cell."""
        top = self.cell("leantank_core")
        found = []
        for outer in top.each_inst():
            if outer.cell.name == parent:
                for inner in outer.cell.each_inst():
                    if inner.cell.name == name:
                        found.append((outer.dcplx_trans * inner.dcplx_trans, inner.cell))
        return found

    def boxes(self, cell, spec):
        region = db.Region(cell.shapes(self.layout.layer(*spec))).merged()
        return [polygon.bbox().to_dtype(self.layout.dbu) for polygon in region.each()]

    def label(self, name):
        top = self.cell("leantank_core")
        for index in self.layout.layer_indexes():
            info = self.layout.get_info(index)
            for shape in top.shapes(index).each():
                if shape.is_text() and shape.text.string == name:
                    return self.net(self.metal[(info.layer, 0)], shape.dtext.position())
        raise TraceError(f"no {name} label in leantank_core")


def device_nets(trace, trans, cell):
    """Gate nets and the strip nets, left to right, of one placed transistor."""
    gates = db.Region(cell.shapes(trace.layout.layer(*GATPOLY))) & \
        db.Region(cell.shapes(trace.layout.layer(*ACTIV)))
    gate = {trace.net(trace.poly, trans * polygon.bbox().to_dtype(trace.layout.dbu).center())
            for polygon in gates.merged().each()}
    strips = sorted((trans * box.center() for box in trace.boxes(cell, M1)), key=lambda p: p.x)
    return gate, [trace.net(trace.metal[M1], point) for point in strips]


def mirror_devices(trace):
    """The mirror's unit placements, row by row from the bottom, and its segment switch."""
    names = {instance.cell.name for instance in trace.cell("leantank_mirror").each_inst()}
    groups = [trace.placed("leantank_mirror", name) for name in sorted(names)
              if name == "nmos" or name.startswith("nmos$")]
    if len(groups) != 2:
        raise TraceError(f"the mirror holds {len(groups)} transistor cells, not 2")
    array, switch = sorted(groups, key=len, reverse=True)
    if len(switch) != 1:
        raise TraceError("the segment switch cannot be told from the units")
    array.sort(key=lambda item: (round(item[0].disp.y, 3), item[0].disp.x))
    return array, switch[0]


def mirror_faults(gds, layout_plan):
    """Mismatches between the mirror's drawn nets and its plan, as text lines."""
    trace  = Trace(gds)
    mirror = layout_plan["mirror"]
    rows   = mirror["rows"]
    cols   = len(rows[0])

    array, switch = mirror_devices(trace)
    if len(array) != len(rows) * cols:
        raise TraceError(f"{len(array)} mirror units drawn, {len(rows) * cols} planned")

    # each net is named where the plan fixes it
    nets = {"VSS": trace.label("VSS")}
    gate, strips = device_nets(trace, *switch)
    nets["TSEG"], nets["TAIL"] = strips[0], strips[1]
    for k, (trans, cell) in enumerate(array):
        if rows[k // cols][k % cols] == "R":
            nets["NBIAS"] = device_nets(trace, trans, cell)[0].pop()
            break
    if "NBIAS" not in nets:
        raise TraceError("the plan holds no reference unit")
    name_of = {}
    for net in NETS:
        name_of.setdefault(nets[net], []).append(net)

    faults = [f"{' and '.join(names)} are one net" for names in name_of.values() if len(names) > 1]
    if gate != {trace.label("B1")}:
        faults.append("the segment switch's gate is off B1")
    if strips != [nets["TSEG"] if index % 2 == 0 else nets["TAIL"] for index in range(len(strips))]:
        faults.append("the segment switch's strips alternate off TSEG and TAIL")

    for k, (trans, cell) in enumerate(array):
        label = rows[k // cols][k % cols]
        device = mirror["devices"][label]
        gate, strips = device_nets(trace, trans, cell)
        found = ([name_of.get(net, ["?"])[0] for net in gate],
                 [name_of.get(net, ["?"])[0] for net in strips])
        wanted = ([device["g"]], [device["s"] if index % 2 == 0 else device["d"]
                                  for index in range(len(strips))])
        if found != wanted:
            faults.append(f"row {k // cols} column {k % cols} {label}: gate {found[0]}, "
                          f"strips {' '.join(found[1])}")

    # the rppd's lower end carries NBIAS into the mirror
    ((trans, cell),) = trace.placed("leantank_reference", "rppd")
    low = min(trace.boxes(cell, M1), key=lambda box: box.bottom)
    if trace.net(trace.metal[M1], trans * low.center()) != nets["NBIAS"]:
        faults.append("the reference's rppd end is off NBIAS")
    return faults


# ------------------------------------------------------------------------------
# Builds
# ------------------------------------------------------------------------------
def build(data, folder):
    plan_path = folder / "plan.json"
    layout_plan = plan.core_plan(data)
    plan_path.write_text(json.dumps(layout_plan, indent=1) + "\n")
    return layout_plan, cli.tile(plan_path, folder / "leantank_core.gds")


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    done = {}

    def get(case):
        if case not in done:
            done[case] = build(sizing(*case), tmp_path_factory.mktemp(case_id(case)))
        return done[case]
    return get


def test_cases_reach_the_sizing_edges():
    heights, centred = set(), False
    for case in CASES:
        rows = [row[1:-1] for row in plan.core_plan(sizing(*case))["mirror"]["rows"]]
        heights.add(len(rows))
        if len(rows) % 2 and len(rows[0]) % 2:
            centred |= rows[len(rows) // 2][len(rows[0]) // 2] == "D"
    assert {ref for ref, _, _ in CASES} == {2, 4}
    assert heights >= {3, 4, 5, 6}
    assert centred
    assert any(segment == 0 for _, _, segment in CASES)


@pytest.mark.parametrize("case", CASES, ids=case_id)
def test_mirror_nets_stay_apart(case, built):
    layout_plan, gds = built(case)
    assert mirror_faults(gds, layout_plan) == []


@pytest.mark.parametrize("case", CASES, ids=case_id)
def test_mirror_keeps_lu_b(case, built):
    layout = db.Layout()
    layout.read(str(built(case)[1]))
    cell = layout.cell("leantank_mirror")
    assert build_checks.lu_b_greatest_um(layout, cell) <= LU_B_UM + 1e-9


# ------------------------------------------------------------------------------
# Trace on planted faults
# ------------------------------------------------------------------------------
def planted(gds, folder, shapes):
    """A copy of the layout with (layer, x0, y0, x1, y1) boxes in um added to its top cell."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell("leantank_core")
    for spec, *box in shapes:
        top.shapes(layout.layer(*spec)).insert(db.DBox(*box))
    out = folder / "planted.gds"
    layout.write(str(out))
    return out


def first_unit(gds, layout_plan, label):
    """Centre x of strip 0 and the active top of the lowest, leftmost unit of a label, in um."""
    trace = Trace(gds)
    array, _ = mirror_devices(trace)
    k = [cell for row in layout_plan["mirror"]["rows"] for cell in row].index(label)
    trans, cell = array[k]
    strip = min(trace.boxes(cell, M1), key=lambda box: box.left)
    (activ,) = trace.boxes(cell, ACTIV)
    return (trans * strip).center().x, (trans * activ).top


@pytest.mark.parametrize("case", [(4, 58, 10), (2, 30, 6)], ids=case_id)
def test_trace_finds_a_source_tied_to_the_gate_bus(case, built, tmp_path):
    layout_plan, gds = built(case)
    x, top = first_unit(gds, layout_plan, "R")
    shorted = planted(gds, tmp_path, [(M1, x - 0.08, top - 0.5, x + 0.08, top + 0.45)])
    faults = mirror_faults(shorted, layout_plan)
    assert "NBIAS and VSS are one net" in faults, faults


# Metal4 straps of the mirror, left to right: NBIAS, TAIL, VSS, TSEG
@pytest.mark.parametrize("straps, fault", [((0, 1), "NBIAS and TAIL are one net"),
                                           ((2, 3), "TSEG and VSS are one net")])
def test_trace_finds_neighbouring_straps_joined(straps, fault, built, tmp_path):
    layout_plan, gds = built(CASES[1])
    trace = Trace(gds)
    boxes = sorted(trace.boxes(trace.cell("leantank_mirror"), M4), key=lambda box: box.left)
    assert len(boxes) == 4
    left, right = boxes[straps[0]], boxes[straps[1]]
    y = (boxes[3].bottom + boxes[3].top) / 2
    shorted = planted(gds, tmp_path, [(M4, left.left, y, right.right, y + 1.0)])
    assert fault in mirror_faults(shorted, layout_plan)


def test_trace_refuses_a_missing_layout(tmp_path):
    with pytest.raises(TraceError, match="no layout"):
        mirror_faults(tmp_path / "absent.gds", plan.core_plan(sizing(*CASES[0])))


def test_trace_refuses_a_layout_without_the_core(tmp_path):
    layout = db.Layout()
    layout.create_cell("leantank_other")
    gds = tmp_path / "other.gds"
    layout.write(str(gds))
    with pytest.raises(TraceError, match="no leantank_core"):
        mirror_faults(gds, plan.core_plan(sizing(*CASES[0])))


@pytest.mark.parametrize("drawn, planned", [(0, 1), (1, 0)])
def test_trace_refuses_a_plan_of_another_size(drawn, planned, built):
    _, gds = built(CASES[drawn])
    with pytest.raises(TraceError, match="mirror units drawn"):
        mirror_faults(gds, plan.core_plan(sizing(*CASES[planned])))
