# ------------------------------------------------------------------------------
# plan.py    layout plan of the core arrays from a sizing
# ------------------------------------------------------------------------------
import json
import math
import sys
from pathlib import Path

GRID_UM      = 0.005
FINGER_GRID  = 0.01
MIN_L_UM     = 0.13
MIN_W_UM     = 0.5
MIN_RPPD_UM  = 0.5
MIRROR_COLS  = 16
PAIR_UNIT_NG = 2

NMOS         = "sg13_lv_nmos"
PMOS         = "sg13_lv_pmos"
RPPD         = "rppd"
PORTS        = ["VDD", "VSS", "PD", "B1", "OSCP", "OSCM"]

KEYS = {
    "pair":      ["fingers", "finger_um", "length_um"],
    "mirror":    ["unit_w_um", "unit_l_um", "unit_ng", "ref_units", "tail_units", "segment_units"],
    "reference": ["rppd_w_um", "rppd_l_um", "switch_w_um", "switch_l_um", "switch_ng",
                  "pulldown_w_um", "pulldown_l_um"],
    "segment":   ["switch_w_um", "switch_l_um", "switch_ng"],
}
COUNTS      = {"fingers", "unit_ng", "ref_units", "tail_units", "segment_units", "switch_ng"}
MAY_BE_ZERO = {"segment_units"}


class PlanError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Sizing input
# ------------------------------------------------------------------------------
def _on_grid(value, grid):
    steps = value / grid
    return abs(steps - round(steps)) < 1e-6


def read_number(table, key, where):
    """A finite number of a record table, where naming it in the error."""
    if key not in table:
        raise PlanError(f"sizing: missing {where}")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise PlanError(f"sizing: {where} is {value!r}, not a number")
    if not math.isfinite(value):
        raise PlanError(f"sizing: {where} is {value!r}, not a finite number")
    return value


def _read(sizing):
    if not isinstance(sizing, dict) or not isinstance(sizing.get("core"), dict):
        raise PlanError("sizing: no 'core' table")
    core = sizing["core"]

    values = {}
    for group, keys in KEYS.items():
        table = core.get(group)
        if not isinstance(table, dict):
            raise PlanError(f"sizing: no 'core.{group}' table")
        for key in keys:
            where = f"core.{group}.{key}"
            value = read_number(table, key, where)
            if key in MAY_BE_ZERO and value < 0:
                raise PlanError(f"sizing: {where} is {value!r}, must be zero or more")
            if key not in MAY_BE_ZERO and value <= 0:
                raise PlanError(f"sizing: {where} is {value!r}, must be positive")
            if key in COUNTS:
                if value != int(value):
                    raise PlanError(f"sizing: {where} is {value!r}, must be a whole number")
                value = int(value)
            elif not _on_grid(value, GRID_UM):
                raise PlanError(f"sizing: {where} is {value!r}, off the {GRID_UM} um grid")
            values[where] = value
    return values


def _finger(width, fingers, where):
    finger = width / fingers
    if finger < MIN_W_UM - 1e-9:
        raise PlanError(f"sizing: {where} gives {finger:g} um fingers, under {MIN_W_UM} um")
    if not _on_grid(finger, FINGER_GRID):
        raise PlanError(f"sizing: {where} gives {finger:g} um fingers, not a multiple of 10 nm")
    return round(finger, 3)


def _length(value, where, least=MIN_L_UM):
    if value < least - 1e-9:
        raise PlanError(f"sizing: {where} is {value:g} um, under {least} um")
    return value


# ------------------------------------------------------------------------------
# Pair
# ------------------------------------------------------------------------------
def pair_plan(values):
    fingers = values["core.pair.fingers"]
    if fingers % PAIR_UNIT_NG:
        raise PlanError(f"sizing: core.pair.fingers is {fingers}, must be even")
    finger = _finger(values["core.pair.finger_um"], 1, "core.pair.finger_um")
    length = _length(values["core.pair.length_um"], "core.pair.length_um")

    units = fingers // PAIR_UNIT_NG
    row = ["D"] + ["A", "B"] * units + ["D"]
    return {
        "cell":  "leantank_pair",
        "rows":  [row],
        "unit":  {"model": NMOS, "ng": PAIR_UNIT_NG, "w_um": round(finger * PAIR_UNIT_NG, 3),
                  "l_um": length},
        "devices": {
            "A": {"name": "MA",  "model": NMOS, "d": "OSCP", "g": "OSCM", "s": "TAIL", "b": "VSS"},
            "B": {"name": "MB",  "model": NMOS, "d": "OSCM", "g": "OSCP", "s": "TAIL", "b": "VSS"},
            "D": {"name": "MPD", "model": NMOS, "d": "TAIL", "g": "VSS",  "s": "TAIL", "b": "VSS"},
        },
    }


# ------------------------------------------------------------------------------
# Mirror
# ------------------------------------------------------------------------------
def _interleaved(group):
    """Labels of one group, one for each mirrored pair, spread in proportion to their counts."""
    pairs = [(label, count // 2) for label, count in group if count // 2]
    total = sum(count for _, count in pairs)
    taken = {label: 0 for label, _ in pairs}
    queue = []
    for step in range(1, total + 1):
        label = max(pairs, key=lambda item: step * item[1] / total - taken[item[0]])[0]
        taken[label] += 1
        queue.append(label)
    return queue


def _centroid_matrix(groups, rows, cols):
    """Fill rows x cols point-symmetrically, group by group outward from the centre.

    Each group is a list of (label, count). Returns None when the counts cannot
    be placed in mirrored pairs.
    """
    counts = [item for group in groups for item in group]
    cells  = rows * cols
    centre = cells % 2
    odd    = [label for label, count in counts if count % 2]
    if len(odd) != centre or sum(count for _, count in counts) != cells:
        return None

    middle_r = (rows - 1) / 2
    middle_c = (cols - 1) / 2
    order = sorted(range(cells), key=lambda k: (
        (k // cols - middle_r) ** 2 + (k % cols - middle_c) ** 2, k))

    matrix = [[None] * cols for _ in range(rows)]
    if centre:
        matrix[rows // 2][cols // 2] = odd[0]
    queue = [label for group in groups for label in _interleaved(group)]
    for k in order:
        r, c = divmod(k, cols)
        if matrix[r][c] is not None or queue == []:
            continue
        label = queue.pop(0)
        matrix[r][c] = label
        matrix[rows - 1 - r][cols - 1 - c] = label
    return matrix


def mirror_plan(values):
    ref     = values["core.mirror.ref_units"]
    tail    = values["core.mirror.tail_units"]
    segment = values["core.mirror.segment_units"]
    ng      = values["core.mirror.unit_ng"]
    width   = values["core.mirror.unit_w_um"]
    length  = _length(values["core.mirror.unit_l_um"], "core.mirror.unit_l_um")
    _finger(width, ng, "core.mirror.unit_w_um / unit_ng")

    switch_ng = values["core.segment.switch_ng"]
    _finger(values["core.segment.switch_w_um"], switch_ng, "core.segment.switch_w_um / switch_ng")
    _length(values["core.segment.switch_l_um"], "core.segment.switch_l_um")

    # Segment units go in mirrored pairs, so that they never contend with an
    # odd reference or tail count for the centre cell.
    if segment % 2:
        raise PlanError(f"sizing: core.mirror.segment_units is {segment}, must be even")
    if ref % 2 and tail % 2:
        raise PlanError(f"sizing: core.mirror.ref_units {ref} and tail_units {tail} are both odd, "
                        "so the units have no common centroid")

    # The reference sits in the middle, tail and segment units share the ring
    # around it, and dummies fill the corners.
    total  = ref + tail + segment
    matrix = None
    for rows in [2, 1] + list(range(3, total + 2)):
        least = math.ceil(total / rows)
        for cols in range(least, least + 3):
            if cols > MIRROR_COLS and rows < total:
                break
            groups = [[("R", ref)], [("T", tail), ("S", segment)], [("D", rows * cols - total)]]
            matrix = _centroid_matrix(groups, rows, cols)
            if matrix is not None:
                break
        if matrix is not None:
            break
    if matrix is None:
        raise PlanError(f"sizing: no common-centroid mirror for {ref} + {tail} + {segment} units")

    return {
        "cell":  "leantank_mirror",
        "rows":  [["D"] + row + ["D"] for row in matrix],
        "unit":  {"model": NMOS, "ng": ng, "w_um": width, "l_um": length},
        "devices": {
            "R": {"name": "MREF",  "model": NMOS, "d": "NBIAS", "g": "NBIAS", "s": "VSS", "b": "VSS"},
            "T": {"name": "MTAIL", "model": NMOS, "d": "TAIL",  "g": "NBIAS", "s": "VSS", "b": "VSS"},
            "S": {"name": "MSEG",  "model": NMOS, "d": "TSEG",  "g": "NBIAS", "s": "VSS", "b": "VSS"},
            "D": {"name": "MMD",   "model": NMOS, "d": "VSS",   "g": "VSS",   "s": "VSS", "b": "VSS"},
        },
        "switch": {"name": "MSEGSW", "model": NMOS, "d": "TAIL", "g": "B1", "s": "TSEG", "b": "VSS",
                   "w_um": values["core.segment.switch_w_um"],
                   "l_um": values["core.segment.switch_l_um"], "ng": switch_ng},
    }


# ------------------------------------------------------------------------------
# Reference
# ------------------------------------------------------------------------------
def reference_plan(values):
    switch_ng = values["core.reference.switch_ng"]
    _finger(values["core.reference.switch_w_um"], switch_ng, "core.reference.switch_w_um / switch_ng")
    _finger(values["core.reference.pulldown_w_um"], 1, "core.reference.pulldown_w_um")
    for key in ("switch_l_um", "pulldown_l_um"):
        _length(values[f"core.reference.{key}"], f"core.reference.{key}")
    for key in ("rppd_w_um", "rppd_l_um"):
        _length(values[f"core.reference.{key}"], f"core.reference.{key}", MIN_RPPD_UM)

    return {
        "cell": "leantank_reference",
        "rows": [["S", "R", "N"]],
        "devices": {
            "S": {"name": "MSW", "model": PMOS, "d": "SW", "g": "PD", "s": "VDD", "b": "VDD",
                  "w_um": values["core.reference.switch_w_um"],
                  "l_um": values["core.reference.switch_l_um"], "ng": switch_ng},
            "R": {"name": "RREF", "model": RPPD, "a": "SW", "b": "NBIAS", "bn": "VSS",
                  "w_um": values["core.reference.rppd_w_um"],
                  "l_um": values["core.reference.rppd_l_um"]},
            "N": {"name": "MPDN", "model": NMOS, "d": "NBIAS", "g": "PD", "s": "VSS", "b": "VSS",
                  "w_um": values["core.reference.pulldown_w_um"],
                  "l_um": values["core.reference.pulldown_l_um"], "ng": 1},
        },
    }


# ------------------------------------------------------------------------------
# Whole core
# ------------------------------------------------------------------------------
def core_plan(sizing):
    """Layout plan of leantank_core, shared by the netlister and the tiler."""
    values = _read(sizing)
    return {
        "cell":      "leantank_core",
        "name":      sizing.get("name", "leantank"),
        "ports":     list(PORTS),
        "pair":      pair_plan(values),
        "mirror":    mirror_plan(values),
        "reference": reference_plan(values),
    }


def label_counts(array):
    counts = {}
    for row in array["rows"]:
        for label in row:
            counts[label] = counts.get(label, 0) + 1
    return counts


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m leantank.layout.plan SIZING.json PLAN.json", file=sys.stderr)
        return 2
    try:
        sizing = json.loads(Path(argv[0]).read_text())
        plan = core_plan(sizing)
    except (OSError, json.JSONDecodeError, PlanError) as error:
        print(f"plan: {error}", file=sys.stderr)
        return 1
    out = Path(argv[1])
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(plan, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
