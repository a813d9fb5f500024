# ------------------------------------------------------------------------------
# generator.py    varactor bias levels of leantank_tune
# ------------------------------------------------------------------------------
import math
import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import kit, ngspice, sizing
from .sizing import SizingError

# ------------------------------------------------------------------------------
# Targets
# ------------------------------------------------------------------------------
REPLICA_A     = 7e-6       # replica of every level, at typical
VBS_A         = 10e-6      # VBS divider, at typical
TRACKING_MIN  = 0.8        # 1 / (1 + Rx / Rtop) of every level, at typical
CORNER_HZ     = 10e6       # RC corner of every level with its decap, at every corner
TOLERANCE_V   = 0.005      # simulated level against its target at typical
AIM_V         = 0.0005     # sizing passes stop inside this
HEADROOM_V    = 0.050      # a level keeps this under VDD and its tap over VSS
LEVELS        = (2, 4)     # least and most varactor levels
PASSES        = 6
VFBO_STEP     = 0.01       # relative flatband step of every lv pmos in the follow deck
PLAIN_A       = 20e-6      # plain divider of the corner comparison

# Each level sits one replica |VGS| over a tap of its own stiff divider, and
# the replica current that Rtop feeds into the tap moves the tap against the
# level. Rx (upper in parallel with bottom) is therefore held to
# Rtop (1 / TRACKING_MIN - 1), which sets the divider current. The replica's
# own 1/gm adds to Rx in the real follow, and at a level 50 mV under VDD it
# is about as large as Rtop, so follow() measures the real figure.
BASIS = {
    "replica_a": "REPLICA_A 7 uA, so that a level down to the replica's floor near 0.55 V "
                 "keeps its top resistor inside 200 um of rppd",
    "tracking":  "TRACKING_MIN 0.8 on 1 / (1 + Rx / Rtop) at typical, the divider current "
                 "chosen for it, the replica's 1/gm not included",
    "corner_hz": "CORNER_HZ 10 MHz, since each array's 100 to 200 kohm feed into about 0.3 pF "
                 "filters the level again near a few MHz and the decap mainly keeps it quiet at RF",
    "replica":   "REPLICA_UNITS 4 unit widths at one a finger, since eight raise the follow "
                 "of a 1.15 V level only from 0.44 to 0.48",
    "decap":     "cap_cmim units sized at the corner that needs the most capacitance",
    "vbs":       "VBS_A 10 uA in a plain divider, since VBS only feeds the bank drivers' "
                 "PMOS sources",
}

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
REPLICA_UNITS = 4
RPPD_W_UM     = 0.5
RPPD_L_MIN_UM = 2.0        # the tuning cell's resistor rack
RPPD_L_MAX_UM = 150.0
MIM_MIN_UM    = 4.0        # the tuning cell's decap blocks
MIM_MAX_UM    = 70.0
MIM_MAX_F     = 8e-12      # kit cmim_maxC, at typical
MIM_AREA_F    = 1.5e-15    # per um2 at typical, scaled by the capacitor corner
MIM_EDGE_F    = 40e-18     # per um of perimeter
GRID_UM       = 0.005
PROBE_A       = 1e-7       # injected into every level for its Thevenin resistance
HAND_L_UM     = (10.0, 50.0)
GATE_BELOW_V  = 0.45       # varactor probe's gate under its channel, near the C-V step
VFBO_PARAM    = "sg13g2_lv_pmos_vfbo"


def _grid(value_um, up=False, down=False):
    steps = value_um / GRID_UM
    if up:
        steps = math.ceil(steps - 1e-9)
    elif down:
        steps = math.floor(steps + 1e-9)
    else:
        steps = round(steps)
    return round(steps * GRID_UM, 3)


def _um(value):
    return f"{round(value, 4):g}u"


def _finite(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


# ------------------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------------------
def _check_inputs(targets_v, vbs_v, varactor_w_um, varactor_l_um, corners):
    try:
        targets = list(targets_v)
    except TypeError as error:
        raise SizingError(f"generator_level_v: targets {targets_v!r} are not a list") from error
    if not LEVELS[0] <= len(targets) <= LEVELS[1]:
        raise SizingError(f"generator_level_v: {len(targets)} levels, expected "
                          f"{LEVELS[0]} to {LEVELS[1]}")
    for index, value in enumerate(targets):
        if not _finite(value) or value <= 0:
            raise SizingError(f"generator_level_v: target of VB{index + 1} is {value!r}")
    if not _finite(vbs_v) or vbs_v <= 0:
        raise SizingError(f"generator_vbs_v: target is {vbs_v!r}")
    for name, value in (("varactor_w_um", varactor_w_um), ("varactor_l_um", varactor_l_um)):
        if not _finite(value) or value <= 0:
            raise SizingError(f"{name}: {value!r} is not a positive length")

    by_name = {corner.name: corner for corner in corners}
    if "typical" not in by_name:
        raise SizingError("generator_level_v: no typical corner to size at")
    vdd = by_name["typical"].vdd
    for index, value in enumerate(targets):
        if value > vdd - HEADROOM_V + 1e-9:
            raise SizingError(f"generator_level_v: target {value:.3f} V of VB{index + 1} is "
                              f"above VDD less {HEADROOM_V * 1e3:.0f} mV "
                              f"({vdd - HEADROOM_V:.3f} V at typical)")
    if not HEADROOM_V <= vbs_v <= vdd - HEADROOM_V:
        raise SizingError(f"generator_vbs_v: target {vbs_v:.3f} V is within "
                          f"{HEADROOM_V * 1e3:.0f} mV of a rail at typical")
    return [float(value) for value in targets], by_name["typical"]


# ------------------------------------------------------------------------------
# Resistors and decaps
# ------------------------------------------------------------------------------
def rppd_length(resistance_ohm, sheet_ohm, end_ohm, what, down=False):
    """rppd length on the grid for resistance_ohm at RPPD_W_UM."""
    return _length((resistance_ohm - end_ohm) * RPPD_W_UM / sheet_ohm, what, down)


def rppd_ohm(size, sheet_ohm, end_ohm):
    return end_ohm + sheet_ohm * size["l_um"] / size["w_um"]


def _length(length_um, what, down=False):
    if not math.isfinite(length_um) or length_um > RPPD_L_MAX_UM + 1e-9:
        raise SizingError(f"generator_rppd_l_um: {what} needs {length_um:.1f} um, over "
                          f"{RPPD_L_MAX_UM:g} um")
    length = _grid(length_um, down=down)
    if length < RPPD_L_MIN_UM:
        raise SizingError(f"generator_rppd_l_um: {what} needs {length_um:.3f} um, under the "
                          f"kit's {RPPD_L_MIN_UM:g} um")
    return length


def _rppd(length_um):
    return {"w_um": RPPD_W_UM, "l_um": length_um}


def mim_f(side_um, scale=1.0):
    return scale * MIM_AREA_F * side_um ** 2 + MIM_EDGE_F * 4 * side_um


def decap_size(capacitance_f, scale=1.0):
    """Fewest square cap_cmim units, each as small as the total allows, that
    give capacitance_f at a corner whose area capacitance is scale x typical."""
    if not _finite(capacitance_f) or capacitance_f <= 0:
        raise SizingError(f"generator_decap_f: {capacitance_f!r} is not a capacitance")
    largest = MIM_MAX_UM
    while largest > MIM_MIN_UM and mim_f(largest) > MIM_MAX_F:
        largest = _grid(largest - GRID_UM)
    count = max(1, math.ceil(capacitance_f / mim_f(largest, scale) - 1e-9))
    share = capacitance_f / count
    area = scale * MIM_AREA_F
    side = (-4 * MIM_EDGE_F + math.sqrt((4 * MIM_EDGE_F) ** 2 + 4 * area * share)) / (2 * area)
    side = min(largest, max(MIM_MIN_UM, _grid(side, up=True)))
    return {"w_um": side, "l_um": side, "count": count}


def decap_f(decap, scale=1.0):
    return decap["count"] * (scale * MIM_AREA_F * decap["w_um"] * decap["l_um"]
                             + MIM_EDGE_F * 2 * (decap["w_um"] + decap["l_um"]))


def decap_area_um2(generator):
    """MIM area of every decap of a sized generator."""
    return sum(item["decap"]["count"] * item["decap"]["w_um"] * item["decap"]["l_um"]
               for item in generator["levels"] + [generator["vbs"]])


def _decap_for(rth_by_corner, scales):
    """Decap that holds the RC corner under CORNER_HZ at every corner."""
    need = {name: 1 / (2 * math.pi * rth * CORNER_HZ) for name, rth in rth_by_corner.items()}
    worst = max(need, key=lambda name: need[name] / scales[name])
    decap = decap_size(need[worst], scales[worst])
    for name in need:
        if decap_f(decap, scales[name]) < need[name] * (1 - 1e-9):
            raise SizingError(f"generator_decap_f: {decap} misses {need[name]:.3g} F at {name}")
    return decap


# ------------------------------------------------------------------------------
# Tracking and current limits
# ------------------------------------------------------------------------------
def tracking_factors(levels, resistance):
    """1 / (1 + Rx / Rtop) of every level, resistance(size) giving ohms.
    Refuses the design if the least factor is under TRACKING_MIN."""
    factors = []
    for level in levels:
        upper, bottom = resistance(level["upper"]), resistance(level["bottom"])
        top = resistance(level["top"])
        if not all(_finite(value) and value > 0 for value in (upper, bottom, top)):
            raise SizingError(f"generator_tracking: {level['net']} resistors "
                              f"{upper!r}, {bottom!r}, {top!r} ohm")
        factors.append(1 / (1 + upper * bottom / (upper + bottom) / top))
    least = min(range(len(factors)), key=lambda index: factors[index])
    if factors[least] < TRACKING_MIN * (1 - 1e-9):
        raise SizingError(f"generator_tracking: {levels[least]['net']} follows its replica by "
                          f"{factors[least]:.3f}, under {TRACKING_MIN:g}")
    return factors


def check_current(supply_a):
    """Refuses a typical supply current over sizing.ALLOWANCE_MA."""
    if not _finite(supply_a) or supply_a <= 0:
        raise SizingError(f"generator_current_ma: supply current {supply_a!r} A")
    if supply_a * 1e3 > sizing.ALLOWANCE_MA * (1 + 1e-9):
        raise SizingError(f"generator_current_ma: {supply_a * 1e3:.4f} mA at typical, over "
                          f"the {sizing.ALLOWANCE_MA:g} mA allowance")


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------
def _replica(level):
    diode = level["diode"]
    return f"sg13_lv_pmos w={_um(diode['w_um'])} l={_um(diode['l_um'])} ng={diode['ng']}"


def _rppd_line(name, plus, minus, size):
    return f"{name} {plus} {minus} vss rppd w={_um(size['w_um'])} l={_um(size['l_um'])} b=0"


def _decap_line(name, net, decap):
    return (f"{name} {net} vss cap_cmim w={_um(decap['w_um'])} l={_um(decap['l_um'])} "
            f"m={decap['count']}")


def _devices(generator):
    lines = ["vdd vdd 0 {vdd}", "vss vss 0 0"]
    for index, level in enumerate(generator["levels"], 1):
        net, tap = level["net"].lower(), level["tap"].lower()
        lines += [
            "",
            f"* {level['net']}",
            _rppd_line(f"xupper{index}", "vdd", tap, level["upper"]),
            _rppd_line(f"xtop{index}", "vdd", net, level["top"]),
            f"xdiode{index} {tap} {tap} {net} vdd {_replica(level)}",
            _rppd_line(f"xbottom{index}", tap, "vss", level["bottom"]),
        ]
        if level.get("decap"):
            lines.append(_decap_line(f"xdecap{index}", net, level["decap"]))
        lines.append(f"iprobe{index} {net} vss 0")

    vbs = generator["vbs"]
    net = vbs["net"].lower()
    lines += ["", f"* {vbs['net']}",
              _rppd_line("xuppers", "vdd", net, vbs["upper"]),
              _rppd_line("xbottoms", net, "vss", vbs["bottom"])]
    if vbs.get("decap"):
        lines.append(_decap_line("xdecaps", net, vbs["decap"]))
    lines.append(f"iprobes {net} vss 0")
    return lines


def deck(generator, corner):
    """The sized generator at one corner. A second .op with PROBE_A drawn from
    every level gives each level's Thevenin resistance."""
    count = len(generator["levels"])
    lines = [f"* leantank_tune bias generator, {corner.name}",
             ngspice.corner_header(corner), ""] + _devices(generator)

    control = ["", ".control", "set num_threads=1", "set numdgt=12", "op"]
    for index, level in enumerate(generator["levels"], 1):
        net, tap = level["net"].lower(), level["tap"].lower()
        device = f"@n.xdiode{index}.nsg13_lv_pmos"
        control += [f"let level_{index} = v({net})",
                    f"let tap_{index} = v({tap})",
                    f"let diode_a_{index} = abs({device}[ids])",
                    f"let diode_gm_{index} = {device}[gm]",
                    f"print level_{index} tap_{index} diode_a_{index} diode_gm_{index}"]
    net = generator["vbs"]["net"].lower()
    control += [f"let vbs_level = v({net})", "let supply_a = -i(vdd)",
                "print vbs_level supply_a"]

    control += [f"alter iprobe{index} dc = {PROBE_A:g}" for index in range(1, count + 1)]
    control += [f"alter iprobes dc = {PROBE_A:g}", "op"]
    for index in range(1, count + 1):
        net = generator["levels"][index - 1]["net"].lower()
        control += [f"let probed_{index} = v({net})", f"print probed_{index}"]
    net = generator["vbs"]["net"].lower()
    control += [f"let vbs_probed = v({net})", "print vbs_probed", ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def _probe(tag, index, source, unit):
    """Varactor unit whose channel copies source, its gate GATE_BELOW_V under."""
    return [f"e{tag}{index} c{tag}{index} vss {source} vss 1",
            f"v{tag}{index} c{tag}{index} g{tag}{index} {GATE_BELOW_V:g}",
            f"xv{tag}{index} c{tag}{index} g{tag}{index} c{tag}{index} vdd {unit}"]


def follow_deck(generator, corner, nominal, varactor_w_um, varactor_l_um):
    """The sized generator and a varactor probe on every level, run with the
    lv pmos flatband parameter VFBO_STEP under and over its nominal value."""
    unit = f"sg13_lv_pmos w={_um(varactor_w_um)} l={_um(varactor_l_um)} ng=1"
    lines = [f"* leantank_tune bias generator follow, {corner.name}",
             ngspice.corner_header(corner), ""] + _devices(generator)
    for index, level in enumerate(generator["levels"], 1):
        lines += ["", f"* {level['net']} varactor probe"] + \
            _probe("g", index, level["net"].lower(), unit)

    control = ["", ".control", "set num_threads=1", "set numdgt=12"]
    for tag, scale in (("under", 1 - VFBO_STEP), ("over", 1 + VFBO_STEP)):
        control += [f"alterparam {VFBO_PARAM} = {nominal * scale:.9g}", "reset", "op"]
        for index, level in enumerate(generator["levels"], 1):
            control += [f"let level_{tag}_{index} = v({level['net'].lower()})",
                        f"let vtp_{tag}_{index} = @n.xvg{index}.nsg13_lv_pmos[vth]",
                        f"print level_{tag}_{index} vtp_{tag}_{index}"]
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def hand_deck(targets_v, varactor_w_um, varactor_l_um, corner):
    """rppd at two lengths and one replica per level, its source held at the
    target and its drain drawing REPLICA_A."""
    lines = [f"* leantank_tune bias generator hand values, {corner.name}",
             ngspice.corner_header(corner), "", "vdd vdd 0 {vdd}", "vss vss 0 0"]
    for index, length in enumerate(HAND_L_UM):
        lines += [f"vr{index} r{index} vss 0.5",
                  _rppd_line(f"xr{index}", f"r{index}", "vss", _rppd(length))]
    replica = _replica({"diode": _diode(varactor_w_um, varactor_l_um)})
    for index, target in enumerate(targets_v, 1):
        lines += [f"vs{index} s{index} vss {target:.6g}",
                  f"xdiode{index} x{index} x{index} s{index} vdd {replica}",
                  f"ix{index} x{index} vss {REPLICA_A:g}"]

    control = ["", ".control", "set num_threads=1", "set numdgt=12", "op"]
    control += [f"let rppd_{index} = -0.5 / i(vr{index})" for index in range(len(HAND_L_UM))]
    control.append("print " + " ".join(f"rppd_{index}" for index in range(len(HAND_L_UM))))
    for index in range(1, len(targets_v) + 1):
        control += [f"let vgs_{index} = v(s{index}) - v(x{index})",
                    f"let gm_{index} = @n.xdiode{index}.nsg13_lv_pmos[gm]",
                    f"print vgs_{index} gm_{index}"]
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n"


# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------
def _value(values, name, where, positive=False):
    value = values.get(name)
    if not _finite(value) or (positive and value <= 0):
        raise ngspice.SimulationError(f"generator deck at {where} printed {name} = {value!r}")
    return float(value)


def parse(values, count, where):
    """Levels, currents and Thevenin resistances from one run of deck()."""
    found = {"levels_v": [], "taps_v": [], "diode_a": [], "diode_gm_s": [], "rth_ohm": []}
    for index in range(1, count + 1):
        level = _value(values, f"level_{index}", where, positive=True)
        found["levels_v"].append(level)
        found["taps_v"].append(_value(values, f"tap_{index}", where, positive=True))
        found["diode_a"].append(_value(values, f"diode_a_{index}", where, positive=True))
        found["diode_gm_s"].append(_value(values, f"diode_gm_{index}", where, positive=True))
        found["rth_ohm"].append((level - _value(values, f"probed_{index}", where)) / PROBE_A)
    found["vbs_v"] = _value(values, "vbs_level", where, positive=True)
    found["vbs_rth_ohm"] = (found["vbs_v"] - _value(values, "vbs_probed", where)) / PROBE_A
    found["supply_a"] = _value(values, "supply_a", where, positive=True)
    for rth in found["rth_ohm"] + [found["vbs_rth_ohm"]]:
        if rth <= 0:
            raise ngspice.SimulationError(f"generator deck at {where}: Thevenin resistance "
                                          f"{rth:.4g} ohm is not positive")
    return found


def _side_by_side(one, corners):
    corners = list(corners)
    workers = max(1, min(len(corners), os.cpu_count() or 1))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(one, corners))
    return {corner.name: result for corner, result in zip(corners, results)}


def simulate(generator, corners, folder):
    """The generator at every corner, one ngspice run each, side by side."""
    count = len(generator["levels"])

    def one(corner):
        values = ngspice.run(deck(generator, corner), Path(folder) / corner.name, "generator")
        return parse(values, count, corner.name)

    return _side_by_side(one, corners)


def vfbo(mos_lib, path=None):
    """Nominal VFBO_PARAM of a MOS corner of the kit."""
    path = Path(path) if path is not None else kit.MODELS / "cornerMOSlv.lib"
    try:
        return kit.corner_param(path, mos_lib, VFBO_PARAM)
    except ValueError as error:
        raise SizingError(f"generator_follow: {error}") from error


def follow_factors(values, count, where):
    """Level move over the varactor probe's |Vtp| move, for every level."""
    factors = []
    for index in range(1, count + 1):
        moved = abs(_value(values, f"vtp_over_{index}", where)) \
            - abs(_value(values, f"vtp_under_{index}", where))
        if abs(moved) < 1e-4:
            raise ngspice.SimulationError(f"generator follow deck at {where}: |Vtp| of VB{index} "
                                          f"moved {moved * 1e3:.3f} mV, too little to divide by")
        factors.append((_value(values, f"level_over_{index}", where, positive=True)
                        - _value(values, f"level_under_{index}", where, positive=True)) / moved)
    return factors


def follow(generator, varactor_w_um, varactor_l_um, corners, folder):
    """Simulated follow of every level, d level / d |Vtp| of a varactor unit
    biased at that level, at every corner."""
    count = len(generator["levels"])

    def one(corner):
        deck_text = follow_deck(generator, corner, vfbo(corner.mos_lib), varactor_w_um,
                                varactor_l_um)
        values = ngspice.run(deck_text, Path(folder) / corner.name, "follow")
        return follow_factors(values, count, corner.name)

    return _side_by_side(one, corners)


# ------------------------------------------------------------------------------
# Sizing
# ------------------------------------------------------------------------------
def _diode(varactor_w_um, varactor_l_um):
    return {"w_um": round(REPLICA_UNITS * varactor_w_um, 4), "l_um": varactor_l_um,
            "ng": REPLICA_UNITS}


def _tap_floor(target, vgs, net):
    if target - vgs < HEADROOM_V:
        raise SizingError(f"generator_level_v: target {target:.3f} V of {net} is under "
                          f"the replica's |VGS| {vgs:.3f} V plus {HEADROOM_V * 1e3:.0f} mV")
    return target - vgs


def _divider(tap_v, current_a, top_ohm, vdd, sheet, end, net):
    """Upper and bottom that hold the tap at tap_v with current_a flowing in.
    Rx is the least of the tracking limit and what RPPD_L_MAX_UM allows, and
    both lengths are rounded down, so Rx never grows past either."""
    longest = end + sheet * RPPD_L_MAX_UM / RPPD_W_UM
    parallel = min(top_ohm * (1 / TRACKING_MIN - 1),
                   longest * tap_v / (vdd + longest * current_a))
    if vdd > longest * current_a:
        parallel = min(parallel, longest * (vdd - tap_v) / (vdd - longest * current_a))
    divided = tap_v - current_a * parallel
    upper = parallel * vdd / divided
    bottom = parallel * vdd / (vdd - divided)
    return (_rppd(rppd_length(upper, sheet, end, f"{net} upper", down=True)),
            _rppd(rppd_length(bottom, sheet, end, f"{net} bottom", down=True)))


def _hand(targets, vbs_v, varactor_w_um, varactor_l_um, typical, folder):
    values = ngspice.run(hand_deck(targets, varactor_w_um, varactor_l_um, typical),
                         Path(folder) / "hand", "hand")
    short, long = (_value(values, f"rppd_{index}", "typical hand values", positive=True)
                   for index in range(len(HAND_L_UM)))
    sheet = (long - short) / (HAND_L_UM[1] - HAND_L_UM[0]) * RPPD_W_UM
    end = short - sheet * HAND_L_UM[0] / RPPD_W_UM
    if sheet <= 0:
        raise ngspice.SimulationError(f"rppd sheet resistance {sheet:.4g} ohm is not positive")

    # A resistor that would pass RPPD_L_MAX_UM at its branch current is held
    # there and the branch draws more instead.
    vdd = typical.vdd
    longest = end + sheet * RPPD_L_MAX_UM / RPPD_W_UM
    levels = []
    for index, target in enumerate(targets, 1):
        net = f"VB{index}"
        vgs = _value(values, f"vgs_{index}", "typical hand values", positive=True)
        tap = _tap_floor(target, vgs, net)
        top = _rppd(rppd_length(min((vdd - target) / REPLICA_A, longest), sheet, end,
                                f"{net} top", down=True))
        top_ohm = rppd_ohm(top, sheet, end)
        upper, bottom = _divider(tap, (vdd - target) / top_ohm, top_ohm, vdd, sheet, end, net)
        levels.append({"net": net, "tap": f"X{index}", "target_v": target, "upper": upper,
                       "top": top, "diode": _diode(varactor_w_um, varactor_l_um),
                       "bottom": bottom})
    current = max(VBS_A, vbs_v / longest, (vdd - vbs_v) / longest)
    vbs = {"net": "VBS", "target_v": float(vbs_v),
           "upper": _rppd(rppd_length((vdd - vbs_v) / current, sheet, end, "VBS upper")),
           "bottom": _rppd(rppd_length(vbs_v / current, sheet, end, "VBS bottom"))}
    return {"levels": levels, "vbs": vbs}, sheet, end


def _retune(generator, found, vdd, sheet, end):
    """Dividers moved so that each level lands on its target. The replica's
    VGS slope comes from the last run, and the gap between the simulated tap
    and the linear rppd model is carried into the next pass."""
    for index, level in enumerate(generator["levels"]):
        level_v, tap_v = found["levels_v"][index], found["taps_v"][index]
        current, gm = found["diode_a"][index], found["diode_gm_s"][index]
        target = level["target_v"]
        at_target = current * (vdd - target) / (vdd - level_v)
        tap = _tap_floor(target, level_v - tap_v + (at_target - current) / gm, level["net"])

        upper = rppd_ohm(level["upper"], sheet, end)
        bottom = rppd_ohm(level["bottom"], sheet, end)
        model = (vdd / upper + current) / (1 / upper + 1 / bottom)
        top = rppd_ohm(level["top"], sheet, end)
        level["upper"], level["bottom"] = _divider(tap - (tap_v - model), at_target, top, vdd,
                                                   sheet, end, level["net"])

    vbs = generator["vbs"]
    upper = rppd_ohm(vbs["upper"], sheet, end)
    bottom = rppd_ohm(vbs["bottom"], sheet, end)
    ratio = (vbs["target_v"] - found["vbs_v"]) / vdd + bottom / (upper + bottom)
    vbs["upper"] = _rppd(rppd_length((upper + bottom) * (1 - ratio), sheet, end, "VBS upper"))
    vbs["bottom"] = _rppd(rppd_length((upper + bottom) * ratio, sheet, end, "VBS bottom"))


def _misses(generator, found):
    misses = [(abs(level_v - level["target_v"]), level["net"], level_v, level["target_v"])
              for level, level_v in zip(generator["levels"], found["levels_v"])]
    misses.append((abs(found["vbs_v"] - generator["vbs"]["target_v"]), "VBS",
                   found["vbs_v"], generator["vbs"]["target_v"]))
    return max(misses)


def design(targets_v, vbs_v, varactor_w_um, varactor_l_um, corners, folder):
    """Sized bias generator: levels VB1.. in the order of targets_v, VBS,
    decaps, the tracking factor of every level, and its levels, supply
    current and Thevenin resistances at every corner."""
    corners = list(corners)
    targets, typical = _check_inputs(targets_v, vbs_v, varactor_w_um, varactor_l_um, corners)
    folder = Path(folder)
    generator, sheet, end = _hand(targets, vbs_v, varactor_w_um, varactor_l_um, typical, folder)

    # levels at typical
    for attempt in range(PASSES):
        found = simulate(generator, [typical], folder / "typical" / f"pass{attempt}")["typical"]
        miss = _misses(generator, found)
        if miss[0] <= AIM_V:
            break
        _retune(generator, found, typical.vdd, sheet, end)
    if miss[0] > TOLERANCE_V:
        raise SizingError(f"generator_level_v: {miss[1]} at {miss[2]:.4f} V against its target "
                          f"{miss[3]:.4f} V after {PASSES} passes")
    factors = tracking_factors(generator["levels"], lambda size: rppd_ohm(size, sheet, end))

    # decaps on the least Rth over the corners; they leave the operating point alone
    scales = {corner.name: sizing.mim_scale(corner.cap_lib) for corner in corners}
    first = simulate(generator, corners, folder / "corners" / "undecoupled")
    for index, level in enumerate(generator["levels"]):
        level["decap"] = _decap_for({name: row["rth_ohm"][index] for name, row in first.items()},
                                    scales)
    generator["vbs"]["decap"] = _decap_for({name: row["vbs_rth_ohm"]
                                            for name, row in first.items()}, scales)
    results = simulate(generator, corners, folder / "corners" / "sized")
    check_current(results["typical"]["supply_a"])

    return {
        "levels":   generator["levels"],
        "vbs":      generator["vbs"],
        "corners":  {name: {"levels_v": row["levels_v"], "vbs_v": row["vbs_v"],
                            "current_ma": row["supply_a"] * 1e3, "rth_ohm": row["rth_ohm"]}
                     for name, row in results.items()},
        "tracking": factors,
        "basis":    dict(BASIS),
    }


# ------------------------------------------------------------------------------
# Corner comparison with a plain divider
# ------------------------------------------------------------------------------
def tracking_deck(generator, corner, dividers, varactor_w_um, varactor_l_um):
    """The sized generator beside a plain rppd divider for each level, and a
    varactor unit whose channel copies each level, for the model's |Vtp|."""
    unit = f"sg13_lv_pmos w={_um(varactor_w_um)} l={_um(varactor_l_um)} ng=1"
    lines = [f"* leantank_tune bias generator tracking, {corner.name}",
             ngspice.corner_header(corner), ""] + _devices(generator)
    for index, (level, divider) in enumerate(zip(generator["levels"], dividers), 1):
        net = level["net"].lower()
        lines += ["", f"* {level['net']} plain divider and varactor probes",
                  _rppd_line(f"xdtop{index}", "vdd", f"div{index}", divider["top"]),
                  _rppd_line(f"xdbottom{index}", f"div{index}", "vss", divider["bottom"])]
        for tag, source in (("g", net), ("d", f"div{index}")):
            lines += _probe(tag, index, source, unit)

    control = ["", ".control", "set num_threads=1", "set numdgt=12", "op"]
    for index, level in enumerate(generator["levels"], 1):
        control += [f"let level_{index} = v({level['net'].lower()})",
                    f"let divider_{index} = v(div{index})",
                    f"let vtp_{index} = @n.xvg{index}.nsg13_lv_pmos[vth]",
                    f"let divider_vtp_{index} = @n.xvd{index}.nsg13_lv_pmos[vth]",
                    f"print level_{index} divider_{index} vtp_{index} divider_vtp_{index}"]
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def tracking(generator, varactor_w_um, varactor_l_um, corners, folder):
    """Each level and a plain divider tapped at its target, both less the
    varactor's |Vtp| at their own channel level, at every corner."""
    corners = list(corners)
    by_name = {corner.name: corner for corner in corners}
    if "typical" not in by_name:
        raise SizingError("generator_level_v: no typical corner to tap the dividers at")
    typical = by_name["typical"]
    targets = [level["target_v"] for level in generator["levels"]]
    _, sheet, end = _hand(targets, generator["vbs"]["target_v"], varactor_w_um, varactor_l_um,
                          typical, Path(folder))
    total = typical.vdd / PLAIN_A
    dividers = [{"top": _rppd(rppd_length(total * (1 - target / typical.vdd), sheet, end,
                                          f"divider {index} top")),
                 "bottom": _rppd(rppd_length(total * target / typical.vdd, sheet, end,
                                             f"divider {index} bottom"))}
                for index, target in enumerate(targets, 1)]

    def one(corner):
        values = ngspice.run(tracking_deck(generator, corner, dividers, varactor_w_um,
                                           varactor_l_um), Path(folder) / corner.name, "tracking")
        found = {"levels_v": [], "divider_v": [], "vtp_v": [], "divider_vtp_v": []}
        for index in range(1, len(targets) + 1):
            found["levels_v"].append(_value(values, f"level_{index}", corner.name, True))
            found["divider_v"].append(_value(values, f"divider_{index}", corner.name, True))
            found["vtp_v"].append(abs(_value(values, f"vtp_{index}", corner.name)))
            found["divider_vtp_v"].append(abs(_value(values, f"divider_vtp_{index}",
                                                     corner.name)))
        return found

    return _side_by_side(one, corners)


def tracking_table(rows, nets):
    """Text table: each level and its plain divider, less |Vtp|, with the
    spread of both over the corners."""
    lines = [f"{'level':6} {'corner':10} {'VB':>7} {'VB-Vtp':>7} {'divider':>8} {'div-Vtp':>8}"]
    for index, net in enumerate(nets):
        kept, plain = [], []
        for name, row in rows.items():
            kept.append(row["levels_v"][index] - row["vtp_v"][index])
            plain.append(row["divider_v"][index] - row["divider_vtp_v"][index])
            lines.append(f"{net:6} {name:10} {row['levels_v'][index]:7.3f} {kept[-1]:7.3f} "
                         f"{row['divider_v'][index]:8.3f} {plain[-1]:8.3f}")
        lines.append(f"{net:6} {'spread':10} {'':7} {max(kept) - min(kept):7.3f} {'':8} "
                     f"{max(plain) - min(plain):8.3f}")
    return "\n".join(lines)
