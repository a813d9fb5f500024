# ------------------------------------------------------------------------------
# tune.py    layout plan and netlist of the tuning cell
# ------------------------------------------------------------------------------
import json
import re
import sys
from pathlib import Path

from leantank.layout.plan import PlanError, read_number

CELL  = "leantank_tune"
PORTS = ["VDD", "VSS", "VCTRL", "B0", "B1", "OSCP", "OSCM"]
PMOS  = "sg13_lv_pmos"
NMOS  = "sg13_lv_nmos"
SIDES = {"P": "OSCP", "M": "OSCM"}
BITS  = 2

GRID_UM     = 0.005
FINGER_GRID = 0.01
MIN_FINGER  = 0.5
MAX_FINGER  = 15.0    # LU.a, the ntap stripe under a row is 20 um from its far end
NET_NAME    = re.compile(r"^[A-Z][A-Z0-9_]{0,15}$")

# ------------------------------------------------------------------------------
# Ranges, in um unless a count
# ------------------------------------------------------------------------------
#   size          low     high
ARRAYS   = (2,      4)
UNITS    = (1,      24)
MOS_W    = (0.5,    20.0)
MOS_L    = (0.13,   5.0)
MOS_NG   = (1,      10)
COUPLING = (4.0,    30.0)
RES_W    = (0.5,    5.0)
RES_L    = (2.0,    150.0)
DECAP    = (4.0,    70.0)
DECAPS   = (1,      4)

#   bank             low     high
BANK_UNIT     = (4.0,    30.0)
BANK_UNITS    = (1,      16)      # units of a bit on each side
FIXED         = (0,      4)       # fixed units, each a square of up to 70 um
FIXED_SIDE    = (4.0,    70.0)
SWITCH_W      = (1.0,    200.0)
SWITCH_L      = (0.13,   1.0)
SWITCH_NG     = (1,      400)
SWITCH_FINGER = (0.5,    10.0)
DRIVER_W      = (0.5,    10.0)
DRIVER_L      = (0.13,   1.0)
DRIVER_NG     = (1,      4)
DRIVER_FINGER = (0.5,    10.0)

# The kit's deck flags more MIM than this in one layout (MIM.gR), so the
# whole tuning cell is held to it.
MIM_TOTAL_UM2 = 174800.0


# ------------------------------------------------------------------------------
# Reading the record
# ------------------------------------------------------------------------------
def _member(parent, key, where, kind, name):
    if key not in parent:
        raise PlanError(f"sizing: missing {where}")
    value = parent[key]
    if not isinstance(value, kind):
        raise PlanError(f"sizing: {where} is {value!r}, not a {name}")
    return value


def _table(parent, key, where):
    return _member(parent, key, where, dict, "table")


def _list(parent, key, where):
    return _member(parent, key, where, list, "list")


def _number(table, key, where, span, count=False):
    where = f"{where}.{key}"
    value = read_number(table, key, where)
    low, high = span
    if count:
        if value != int(value):
            raise PlanError(f"sizing: {where} is {value!r}, must be a whole number")
        value = int(value)
    elif abs(value / GRID_UM - round(value / GRID_UM)) > 1e-6:
        raise PlanError(f"sizing: {where} is {value!r}, off the {GRID_UM} um grid")
    if not low - 1e-9 <= value <= high + 1e-9:
        raise PlanError(f"sizing: {where} is {value!r}, must be {low:g} to {high:g}")
    return value if count else round(value, 4)


def _net(table, key, where):
    where = f"{where}.{key}"
    if key not in table:
        raise PlanError(f"sizing: missing {where}")
    value = table[key]
    if not isinstance(value, str) or not NET_NAME.match(value):
        raise PlanError(f"sizing: {where} is {value!r}, not a net name in capitals")
    return value


def _mos(parent, key, where, width=MOS_W, length=MOS_L, fingers=MOS_NG,
         finger_span=(MIN_FINGER, MAX_FINGER)):
    where = f"{where}.{key}"
    table = _table(parent, key, where)
    w  = _number(table, "w_um", where, width)
    l  = _number(table, "l_um", where, length)
    ng = _number(table, "ng", where, fingers, count=True)
    finger = w / ng
    if finger < finger_span[0] - 1e-9:
        raise PlanError(f"sizing: {where} gives {finger:g} um fingers, under {finger_span[0]:g} um")
    if finger > finger_span[1] + 1e-9:
        raise PlanError(f"sizing: {where} gives {finger:g} um fingers, over {finger_span[1]:g} um")
    if abs(finger / FINGER_GRID - round(finger / FINGER_GRID)) > 1e-6:
        raise PlanError(f"sizing: {where} gives {finger:g} um fingers, not a multiple of 10 nm")
    return {"w_um": w, "l_um": l, "ng": ng}


def _sized(parent, key, where, width, length):
    where = f"{where}.{key}"
    table = _table(parent, key, where)
    return {"w_um": _number(table, "w_um", where, width),
            "l_um": _number(table, "l_um", where, length)}


def _decap(parent, key, where):
    where = f"{where}.{key}"
    table = _table(parent, key, where)
    return {"w_um":  _number(table, "w_um", where, DECAP),
            "l_um":  _number(table, "l_um", where, DECAP),
            "count": _number(table, "count", where, DECAPS, count=True)}


# ------------------------------------------------------------------------------
# Plan
# ------------------------------------------------------------------------------
def tune_plan(record):
    """Layout plan of leantank_tune, shared by the netlister and the tiler."""
    if not isinstance(record, dict):
        raise PlanError("sizing: not a table")
    tune = _table(record, "tune", "tune")
    varactor = _mos(tune, "varactor", "tune")

    listed = _list(tune, "arrays", "tune.arrays")
    if not ARRAYS[0] <= len(listed) <= ARRAYS[1]:
        raise PlanError(f"sizing: tune.arrays holds {len(listed)} arrays, must be "
                        f"{ARRAYS[0]} to {ARRAYS[1]}")

    arrays = []
    for k, table in enumerate(listed, start=1):
        where = f"tune.arrays[{k - 1}]"
        if not isinstance(table, dict):
            raise PlanError(f"sizing: {where} is {table!r}, not a table")
        if table.get("name") != f"A{k}":
            raise PlanError(f"sizing: {where}.name is {table.get('name')!r}, must be 'A{k}'")
        arrays.append({
            "name":     f"A{k}",
            "index":    k,
            "units":    _number(table, "units", where, UNITS, count=True),
            "level":    _net(table, "level_net", where),
            "coupling": _sized(table, "coupling", where, COUPLING, COUPLING),
            "bias":     _sized(table, "bias", where, RES_W, RES_L),
            "sides":    {side: {"channel": f"CH{k}{side}", "tank": tank}
                         for side, tank in SIDES.items()},
        })

    generator = _table(tune, "generator", "tune.generator")
    levels = []
    for k, table in enumerate(_list(generator, "levels", "tune.generator.levels"), start=1):
        where = f"tune.generator.levels[{k - 1}]"
        if not isinstance(table, dict):
            raise PlanError(f"sizing: {where} is {table!r}, not a table")
        levels.append({
            "index":  k,
            "net":    _net(table, "net", where),
            "tap":    _net(table, "tap", where),
            "upper":  _sized(table, "upper", where, RES_W, RES_L),
            "top":    _sized(table, "top", where, RES_W, RES_L),
            "diode":  _mos(table, "diode", where),
            "bottom": _sized(table, "bottom", where, RES_W, RES_L),
            "decap":  _decap(table, "decap", where),
        })

    where = "tune.generator.vbs"
    table = _table(generator, "vbs", where)
    vbs = {
        "net":    _net(table, "net", where),
        "upper":  _sized(table, "upper", where, RES_W, RES_L),
        "bottom": _sized(table, "bottom", where, RES_W, RES_L),
        "decap":  _decap(table, "decap", where),
    }

    bank = _bank(tune, vbs["net"])
    _check_nets(arrays, levels, vbs, bank)
    _check_mim(arrays, levels, vbs, bank)
    return {
        "generated_by": "leantank/layout/tune.py from the sizing record",
        "cell":         CELL,
        "name":         record.get("name", "leantank"),
        "ports":        list(PORTS),
        "varactor":     {"model": PMOS, **varactor},
        "arrays":       arrays,
        "levels":       levels,
        "vbs":          vbs,
        "bank":         bank,
    }


def _bank(tune, supply):
    """Bits, switches, drivers and fixed units of the capacitor bank."""
    bank = _table(tune, "bank", "tune.bank")
    unit = _sized(bank, "unit", "tune.bank", BANK_UNIT, BANK_UNIT)

    listed = _list(bank, "bits", "tune.bank.bits")
    if len(listed) != BITS:
        raise PlanError(f"sizing: tune.bank.bits holds {len(listed)} bits, must be {BITS}")
    bits = []
    for k, table in enumerate(listed):
        where = f"tune.bank.bits[{k}]"
        if not isinstance(table, dict):
            raise PlanError(f"sizing: {where} is {table!r}, not a table")
        if table.get("name") != f"B{k}":
            raise PlanError(f"sizing: {where}.name is {table.get('name')!r}, must be 'B{k}'")
        driver = _table(table, "driver", f"{where}.driver")
        bits.append({
            "name":   f"B{k}",
            "index":  k,
            "units":  _number(table, "units", where, BANK_UNITS, count=True),
            "switch": {"model": NMOS, **_mos(table, "switch", where, SWITCH_W, SWITCH_L,
                                             SWITCH_NG, SWITCH_FINGER)},
            "bias":   _sized(table, "bias", where, RES_W, RES_L),
            "driver": {side: {"model": model, **_mos(driver, side, f"{where}.driver", DRIVER_W,
                                                     DRIVER_L, DRIVER_NG, DRIVER_FINGER)}
                       for side, model in (("nmos", NMOS), ("pmos", PMOS))},
            "drive":  f"D{k}",
            "sides":  {side: {"node": f"S{k}{side}", "tank": tank} for side, tank in SIDES.items()},
        })

    fixed = _table(bank, "fixed", "tune.bank.fixed")
    return {"unit":   unit,
            "bits":   bits,
            "fixed":  {"w_um":  _number(fixed, "w_um", "tune.bank.fixed", FIXED_SIDE),
                       "l_um":  _number(fixed, "l_um", "tune.bank.fixed", FIXED_SIDE),
                       "count": _number(fixed, "count", "tune.bank.fixed", FIXED, count=True)},
            "supply": supply}


def _check_nets(arrays, levels, vbs, bank):
    """Every array on a level of its own, and no net named twice."""
    used = {level["net"]: [] for level in levels}
    for array in arrays:
        if array["level"] not in used:
            raise PlanError(f"sizing: tune.arrays[{array['index'] - 1}].level_net "
                            f"{array['level']!r} is no level of tune.generator.levels")
        used[array["level"]].append(array["name"])
    wrong = [k for k, level in enumerate(levels) if len(used[level["net"]]) > 1]
    wrong += [k for k, level in enumerate(levels) if not used[level["net"]]]
    if wrong:
        net = levels[wrong[0]]["net"]
        raise PlanError(f"sizing: tune.generator.levels[{wrong[0]}].net {net!r} biases "
                        f"{len(used[net])} arrays ({', '.join(used[net]) or 'none'}), must bias one")

    seen = {net: "a port" for net in PORTS}
    for array in arrays:
        for side in array["sides"].values():
            seen[side["channel"]] = "a channel node"
    for bit in bank["bits"]:
        seen[bit["drive"]] = "a bank driver output"
        for side in bit["sides"].values():
            seen[side["node"]] = "a bank switch node"
    named = [(f"tune.generator.levels[{k}].{key}", level[key])
             for k, level in enumerate(levels) for key in ("net", "tap")]
    named.append(("tune.generator.vbs.net", vbs["net"]))
    for where, net in named:
        if net in seen:
            raise PlanError(f"sizing: {where} {net!r} is already {seen[net]}")
        seen[net] = where


def _check_mim(arrays, levels, vbs, bank):
    total = sum(2 * array["units"] * array["coupling"]["w_um"] * array["coupling"]["l_um"]
                for array in arrays)
    units = sum(2 * bit["units"] for bit in bank["bits"])
    total += units * bank["unit"]["w_um"] * bank["unit"]["l_um"]
    fixed = bank["fixed"]
    total += fixed["count"] * fixed["w_um"] * fixed["l_um"]
    total += sum(source["decap"]["count"] * source["decap"]["w_um"] * source["decap"]["l_um"]
                 for source in levels + [vbs])
    if total > MIM_TOTAL_UM2 + 1e-6:
        raise PlanError(f"sizing: tune holds {total:.1f} um2 of MIM, over the {MIM_TOTAL_UM2:g} um2 "
                        "that MIM.gR allows")


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------
def _um(value):
    return f"{round(value, 4):g}u"


def _mos_line(name, d, g, s, b, model, w_um, l_um, ng):
    return f"X{name} {d} {g} {s} {b} {model} w={_um(w_um)} l={_um(l_um)} ng={ng} m=1"


def _pmos(name, d, g, s, b, w_um, l_um, ng):
    return _mos_line(name, d, g, s, b, PMOS, w_um, l_um, ng)


def _device(name, d, g, s, b, size):
    return _mos_line(name, d, g, s, b, size["model"], size["w_um"], size["l_um"], size["ng"])


def _resistor(name, model, a, b, size):
    return f"X{name} {a} {b} VSS {model} w={_um(size['w_um'])} l={_um(size['l_um'])} b=0 m=1"


def _mim(name, plus, minus, size, count):
    return f"X{name} {plus} {minus} cap_cmim w={_um(size['w_um'])} l={_um(size['l_um'])} m={count}"


def tune_netlist(plan):
    """SPICE text of leantank_tune, written from the plan alone."""
    unit = plan["varactor"]
    body = []
    for array in plan["arrays"]:
        k, units = array["index"], array["units"]
        body.append(f"* array {array['name']}")
        for side, nets in array["sides"].items():
            body.append(_pmos(f"V{k}{side}", nets["channel"], "VCTRL", nets["channel"], "VDD",
                              units * unit["w_um"], unit["l_um"], units * unit["ng"]))
        for side, nets in array["sides"].items():
            body.append(_mim(f"C{k}{side}", nets["channel"], nets["tank"], array["coupling"], units))
        for side, nets in array["sides"].items():
            body.append(_resistor(f"R{k}{side}", "rhigh", array["level"], nets["channel"],
                                  array["bias"]))

    bank = plan["bank"]
    for bit in bank["bits"]:
        k, name, drive = bit["index"], bit["name"], bit["drive"]
        nodes = {side: nets["node"] for side, nets in bit["sides"].items()}
        body.append(f"* bank bit {name}")
        for side, nets in bit["sides"].items():
            body.append(_mim(f"K{k}{side}", nets["node"], nets["tank"], bank["unit"], bit["units"]))
        body.append(_device(f"S{k}", nodes["P"], name, nodes["M"], "VSS", bit["switch"]))
        for side in bit["sides"]:
            body.append(_resistor(f"Q{k}{side}", "rhigh", drive, nodes[side], bit["bias"]))
        body.append(_device(f"N{k}", drive, name, "VSS", "VSS", bit["driver"]["nmos"]))
        body.append(_device(f"P{k}", drive, name, bank["supply"], "VDD", bit["driver"]["pmos"]))
    if bank["fixed"]["count"]:
        body.append("* fixed")
        body.append(_mim("F", "OSCP", "OSCM", bank["fixed"], bank["fixed"]["count"]))

    for level in plan["levels"]:
        k, net, tap = level["index"], level["net"], level["tap"]
        diode = level["diode"]
        body.append(f"* level {net}")
        body.append(_resistor(f"RU{k}", "rppd", "VDD", tap, level["upper"]))
        body.append(_resistor(f"RT{k}", "rppd", "VDD", net, level["top"]))
        body.append(_pmos(f"D{k}", tap, tap, net, "VDD", diode["w_um"], diode["l_um"], diode["ng"]))
        body.append(_resistor(f"RB{k}", "rppd", tap, "VSS", level["bottom"]))
        body.append(_mim(f"CD{k}", net, "VSS", level["decap"], level["decap"]["count"]))

    vbs = plan["vbs"]
    body.append(f"* level {vbs['net']}")
    body.append(_resistor("RUS", "rppd", "VDD", vbs["net"], vbs["upper"]))
    body.append(_resistor("RBS", "rppd", vbs["net"], "VSS", vbs["bottom"]))
    body.append(_mim("CDS", vbs["net"], "VSS", vbs["decap"], vbs["decap"]["count"]))

    return "\n".join([
        f"* {plan['cell']}    varactor and bank tuning cell of {plan.get('name', 'leantank')}",
        "* Generated by leantank/layout/tune.py from the layout plan; rebuild with make.",
        f".subckt {plan['cell']} {' '.join(plan['ports'])}",
        *body,
        f".ends {plan['cell']}",
        "",
    ])


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3:
        print("usage: python3 -m leantank.layout.tune SIZING.json PLAN.json OUT.spice",
              file=sys.stderr)
        return 2
    try:
        record = json.loads(Path(argv[0]).read_text())
        plan = tune_plan(record)
    except (OSError, json.JSONDecodeError, PlanError) as error:
        print(f"tune: {error}", file=sys.stderr)
        return 1
    for path, text in ((argv[1], json.dumps(plan, indent=1) + "\n"), (argv[2], tune_netlist(plan))):
        out = Path(path)
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
