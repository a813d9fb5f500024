# ------------------------------------------------------------------------------
# sizing.py    tank budget, tail, segment, pair and reference
# ------------------------------------------------------------------------------
import json
import math
import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import bank as bank_unit
from . import banksize, greenhouse, inductor, kit, ngspice, tank, tuning, units, varactor
from .spec import SpecError

# ------------------------------------------------------------------------------
# Targets
# ------------------------------------------------------------------------------
SWING_MIN_VPP    = 0.70       # Vpp at the weakest corner, over the 0.6 Vpp row
SWING_SPAN       = 0.03       # accepted overshoot of SWING_MIN_VPP by the base tail
STARTUP_MIN      = 0.60       # (gm / 2) / (1 / Rp + gds / 2) - 1 at the weakest setting
PEAK_MAX_V       = 1.50       # pair gate-drain and drain-source peaks of the 1.2 V devices
ALLOWANCE_MA     = 0.30       # bias generator and bank drivers, until the generator is sized
COVER_MARGIN     = 0.01       # band ends widened by this fraction in the budget
ATTEMPTS         = 10
BUDGET_PASSES    = 8
BUDGET_TOL_F     = 3e-15      # pair capacitance settled between budget passes

# ------------------------------------------------------------------------------
# Estimates, until the tuning cell and the block's routes are characterised
# ------------------------------------------------------------------------------
Q_TUNE           = 40.0       # bank and fixed tuning capacitance, at every corner
ROUTE_OHM        = 0.20       # tank route on each side, in series with the spiral
WIRING_FF        = 20.0       # core wiring on each tank node
VARACTOR_SHARE   = 0.40       # share of the tuning span swept by VCTRL
BANK_STEPS       = 3          # 2-bit bank: codes 0 to 3
VBS_V            = 0.70       # bank drivers' clear level
CENTRE_VCTRL_V   = 0.60       # VCTRL taken at the band centre
AMPLITUDE_MOVE   = 0.05       # amplitude change that sizes the arrays again

ESTIMATES = {
    "q_tune":         "Q 40 at every corner for the bank and the fixed tuning capacitance, "
                      "the lossy stand-in of the design study, because the bank's switch "
                      "resistance is not characterised yet; the varactor arrays carry their "
                      "own characterised loss",
    "route_ohm":      "0.20 ohm a side: four squares of TopMetal1 at the slow corners' "
                      "0.021 ohm/sq (0.084 ohm) and the rest for the TopVia1 arrays and "
                      "the Metal5 straps into the pair",
    "wiring_ff":      "20 fF a node, an allowance for the pair's Metal3 buses, Metal5 port "
                      "straps and drain strips, not yet computed from the drawn geometry",
    "varactor_share": "VCTRL sweeps 0.40 of the budget's tuning span, which sizes the "
                      "arrays' unit counts; the bank's step is then set by its unit",
}

# ------------------------------------------------------------------------------
# Device choices
# ------------------------------------------------------------------------------
MIRROR_W_UM      = 8.00       # four 2 um fingers
MIRROR_L_UM      = 1.00
MIRROR_NG        = 4
REF_UNITS        = 4
UNIT_CURRENT_A   = 30e-6      # per mirror unit at typical
RPPD_W_UM        = 2.00
SWITCH_FINGER_UM = 2.00
SWITCH_L_UM      = 0.13
SWITCH_A_PER_UM  = 10e-6
PULLDOWN_W_UM    = 1.00
PULLDOWN_L_UM    = 0.13
FINGERS_MAX      = 160        # per pair device
GRID_UM          = 0.01

# The mirror unit runs at 3.75 uA per um, so that the tail and its segment
# step in about 3.5% of the tail. With the bank's own loss in Rp the segment
# must land within about 4% to hold both the slow_hot swing and the fast_cold
# peaks, which 7.5 uA per um (steps near 6%) could not. A denser unit also
# raises its VGS at slow_hot and loses tail there. The switch density keeps
# its drop near 20 mV.

# ------------------------------------------------------------------------------
# Tuning settings: bank code, VCTRL and B1, with the tuning capacitance as a
# share of the span above its least value
# ------------------------------------------------------------------------------
STEP = (1 - VARACTOR_SHARE) / BANK_STEPS
SETTINGS = {
    "lowest":  {"code": 3, "vctrl": 0.2, "b1": 1, "share": 1.0},
    "b1_top":  {"code": 2, "vctrl": 1.0, "b1": 1, "share": 2 * STEP},
    "b0_low":  {"code": 1, "vctrl": 0.2, "b1": 0, "share": STEP + VARACTOR_SHARE},
    "highest": {"code": 0, "vctrl": 1.0, "b1": 0, "share": 0.0},
}
# swing and start-up at the lowest frequency of each tail, peaks at the highest
LOW_END  = {0: "b0_low", 1: "lowest"}
HIGH_END = {0: "highest", 1: "b1_top"}


class SizingError(SpecError):
    pass


def _grid(value_um):
    return round(round(value_um / GRID_UM) * GRID_UM, 2)


# ------------------------------------------------------------------------------
# Weakest and greatest corner
# ------------------------------------------------------------------------------
def _figure(predictions, figure):
    if not predictions:
        raise SizingError(f"{figure}: no corners to compare")
    values = {}
    for name, row in predictions.items():
        value = row.get(figure) if isinstance(row, dict) else None
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value):
            raise SizingError(f"{figure}: missing or not a number at {name} ({value!r})")
        values[name] = float(value)
    return values


def weakest(predictions, figure):
    """Corner name with the least value of figure."""
    values = _figure(predictions, figure)
    return min(values, key=values.get)


def greatest(predictions, figure):
    """Corner name with the greatest value of figure."""
    values = _figure(predictions, figure)
    return max(values, key=values.get)


# ------------------------------------------------------------------------------
# Capacitor corner
# ------------------------------------------------------------------------------
_MIM = {}


def mim_scale(cap_lib, path=None):
    """cap_cpara of the kit's capacitor corner: every cap_cmim scales with it."""
    path = Path(path) if path is not None else kit.MODELS / "cornerCAP.lib"
    key = (str(path), cap_lib)
    if key not in _MIM:
        try:
            _MIM[key] = kit.corner_param(path, cap_lib, "cap_cpara")
        except ValueError as error:
            raise SizingError(f"mim_scale: {error}") from error
    return _MIM[key]


# ------------------------------------------------------------------------------
# Tank capacitance budget
# ------------------------------------------------------------------------------
def spiral_of(spec):
    return inductor.Spiral(spec.inductor.outer_um, spec.inductor.turns,
                           spec.inductor.width_um, spec.inductor.space_um)


def node_capacitance_f(l_diff_h, freq_hz):
    """Capacitance on each tank node that resonates L_diff at freq_hz."""
    return 2 / (l_diff_h * (2 * math.pi * freq_hz) ** 2)


def frequency_of(l_diff_h, node_f):
    return 1 / (2 * math.pi * math.sqrt(l_diff_h / 2 * node_f))


def tank_budget(spec, corners, cnm_f):
    """Fixed capacitance on each node, and what the tuning cell must add for
    each band end, at every corner; the nominal tuning range that covers them."""
    spiral = spiral_of(spec)
    l_diff = inductor.inductance_h(spiral)
    centre = (spec.band.low_ghz + spec.band.high_ghz) / 2 * 1e9
    f_low = spec.band.low_ghz * 1e9 * (1 - COVER_MARGIN)
    f_high = spec.band.high_ghz * 1e9 * (1 + COVER_MARGIN)

    corner_rows = {}
    for corner in corners:
        model = inductor.model(spiral, corner, freq_hz=centre)
        fixed = {"cnm_ff": cnm_f[corner.name] * 1e15,
                 "cpar_ff": WIRING_FF + model.c_sub_f * 1e15,
                 "cbuf_ff": spec.load.ff}
        total_fixed = sum(fixed.values())
        corner_rows[corner.name] = {
            **fixed,
            "fixed_ff":       total_fixed,
            "mim_scale":      mim_scale(corner.cap_lib),
            "node_low_ff":    node_capacitance_f(l_diff, f_low) * 1e15,
            "node_high_ff":   node_capacitance_f(l_diff, f_high) * 1e15,
            "tune_greatest_ff": node_capacitance_f(l_diff, f_low) * 1e15 - total_fixed,
            "tune_least_ff":    node_capacitance_f(l_diff, f_high) * 1e15 - total_fixed,
        }

    least = min(row["tune_least_ff"] / row["mim_scale"] for row in corner_rows.values())
    most = max(row["tune_greatest_ff"] / row["mim_scale"] for row in corner_rows.values())
    if least <= 0:
        name = min(corner_rows, key=lambda key: corner_rows[key]["tune_least_ff"])
        raise SizingError(f"tune_least_ff: the fixed capacitance {corner_rows[name]['fixed_ff']:.0f} fF "
                          f"a node at {name} leaves no tuning capacitance for band.high_ghz "
                          f"{spec.band.high_ghz:g} GHz on {l_diff * 1e9:.2f} nH")
    return {"l_diff_nh": l_diff * 1e9, "f_low_ghz": f_low / 1e9, "f_high_ghz": f_high / 1e9,
            "cover_margin": COVER_MARGIN, "tune_least_ff": least, "tune_greatest_ff": most,
            "corners": corner_rows}


def spiral_inductance(spec):
    """The model's current-sheet L beside Greenhouse's summation over the drawn path."""
    spiral = spiral_of(spec)
    sheet = inductor.inductance_h(spiral)
    summed = greenhouse.greenhouse_l_h(spiral)
    return {"l_sheet_nh": sheet * 1e9, "l_greenhouse_nh": summed * 1e9,
            "difference_pct": (summed - sheet) / sheet * 100}


def coverage(spec, budget, l_nh):
    """Lowest and highest frequency of the designed tuning range at every
    corner with inductance l_nh, and the band's margin at each end (positive
    where the band is covered)."""
    found = {}
    for name, row in budget["corners"].items():
        ends = {}
        for end, share in (("lowest", 1.0), ("highest", 0.0)):
            node = (row["fixed_ff"] + tuning_ff(budget, name, share)) * 1e-15
            ends[end] = frequency_of(l_nh * 1e-9, node) / 1e9
        found[name] = {"lowest_ghz": ends["lowest"], "highest_ghz": ends["highest"],
                       "low_margin_mhz": (spec.band.low_ghz - ends["lowest"]) * 1e3,
                       "high_margin_mhz": (ends["highest"] - spec.band.high_ghz) * 1e3}
    return found


def tuning_ff(budget, corner_name, share):
    row = budget["corners"][corner_name]
    span = budget["tune_greatest_ff"] - budget["tune_least_ff"]
    return row["mim_scale"] * (budget["tune_least_ff"] + share * span)


# ------------------------------------------------------------------------------
# Tank loss
# ------------------------------------------------------------------------------
def tank_loss(spiral, corner, freq_hz, tune_f, faces=1, rp_tune_ohm=None):
    """Differential parallel resistance of the whole tank and its parts."""
    model = inductor.model(spiral, corner, freq_hz=freq_hz)
    omega = 2 * math.pi * freq_hz
    series = 2 * ROUTE_OHM + (model.r_ohm if faces == 1 else inductor.winding_resistance_ohm(
        spiral, corner.tm2_rsh, corner.tm1_rsh, corner.temp, freq_hz, faces=2))
    reactance = omega * model.l_h
    parts = {
        "rp_spiral_ohm":    series * (1 + (reactance / series) ** 2),
        "rp_substrate_ohm": model.rp_sub_ohm,
        "rp_tune_ohm":      rp_tune_ohm if rp_tune_ohm is not None
                            else 2 * Q_TUNE / (omega * tune_f),
    }
    parts["rp_ohm"] = 1 / sum(1 / value for value in parts.values())
    parts["series_ohm"] = series
    return parts


def centre_setting(l_diff, centre_hz, fixed_ff, bank, tune, corner, amplitude):
    """Code and VCTRL that put the tank at centre_hz, VCTRL nearest 0.6 V."""
    need = node_capacitance_f(l_diff, centre_hz) - fixed_ff * 1e-15
    found = []
    for code in banksize.CODES:
        rest = need - bank.c_f(corner, code)
        low, high = tuning.VCTRL_ENDS
        if not tune.cvar_f(corner, high, amplitude) <= rest <= tune.cvar_f(corner, low, amplitude):
            continue
        for _ in range(40):
            middle = (low + high) / 2
            if tune.cvar_f(corner, middle, amplitude) > rest:
                low = middle
            else:
                high = middle
        found.append((abs((low + high) / 2 - CENTRE_VCTRL_V), code, round((low + high) / 2, 4)))
    if not found:
        return None
    _, code, vctrl = min(found)
    return code, vctrl


def tank_settings(spec, corners, budget, tune=None, amplitudes=None, bank=None):
    """Frequency and Rp at each tuning setting of every corner. With the arrays
    sized, their large-signal capacitance at the setting's amplitude and their
    own loss stand for the varactor share, and Q_TUNE holds for the rest until
    the bank is sized, whose own capacitance and loss then stand for it."""
    spiral = spiral_of(spec)
    l_diff = budget["l_diff_nh"] * 1e-9
    centre = (spec.band.low_ghz + spec.band.high_ghz) / 2 * 1e9
    least = tune.cvar_f("typical", 1.0, budget["count_amplitude_v"]) if tune else 0.0
    found = {}
    for corner in corners:
        row = budget["corners"][corner.name]
        rows = {}
        cases = [(name, setting) for name, setting in SETTINGS.items()]
        cases.append(("centre", {"code": None, "vctrl": None, "b1": 0, "share": None}))
        for name, setting in cases:
            if name == "centre":
                tune_c = node_capacitance_f(l_diff, centre) - row["fixed_ff"] * 1e-15
            else:
                tune_c = tuning_ff(budget, corner.name, setting["share"]) * 1e-15
            parts = {}
            if bank is not None:
                amplitude = amplitudes[corner.name][name]
                if name == "centre":
                    solved = centre_setting(l_diff, centre, row["fixed_ff"], bank, tune,
                                            corner.name, amplitude)
                    code, vctrl = solved if solved else (0, tuning.VCTRL_ENDS[1])
                    setting = {**setting, "code": code, "b1": code >> 1}
                else:
                    code, vctrl = setting["code"], setting["vctrl"]
                cvar = tune.cvar_f(corner.name, vctrl, amplitude)
                rest = bank.c_f(corner.name, code)
                tune_c = rest + cvar
                freq = frequency_of(l_diff, row["fixed_ff"] * 1e-15 + tune_c)
                rp_var = tune.rp_ohm(corner.name, vctrl, freq)
                rp_rest = bank.rp_ohm(corner.name, code)
                rp_tune = 1 / (1 / rp_var + 1 / rp_rest)
                parts = {"vctrl": vctrl, "amplitude_v": amplitude, "c_var_ff": cvar * 1e15,
                         "c_rest_ff": rest * 1e15, "rp_var_ohm": rp_var, "rp_rest_ohm": rp_rest}
            elif tune is None:
                freq = frequency_of(l_diff, row["fixed_ff"] * 1e-15 + tune_c)
                rp_tune = None
            else:
                vctrl = CENTRE_VCTRL_V if name == "centre" else setting["vctrl"]
                amplitude = amplitudes[corner.name][name]
                cvar = tune.cvar_f(corner.name, vctrl, amplitude)
                if name == "centre":
                    rest = tune_c - cvar
                else:
                    # the plan's varactor share: least at VCTRL 1.0, its span above at 0.2
                    span = VARACTOR_SHARE * (budget["tune_greatest_ff"]
                                             - budget["tune_least_ff"]) * 1e-15
                    plan_var = least + (span if vctrl == tuning.VCTRL_ENDS[0] else 0.0)
                    rest = tune_c - row["mim_scale"] * plan_var
                tune_c = rest + cvar
                freq = frequency_of(l_diff, row["fixed_ff"] * 1e-15 + tune_c)
                omega = 2 * math.pi * freq
                rp_var = tune.rp_ohm(corner.name, vctrl, freq)
                rp_rest = 2 * Q_TUNE / (omega * rest)
                rp_tune = 1 / (1 / rp_var + 1 / rp_rest)
                parts = {"vctrl": vctrl, "amplitude_v": amplitude, "c_var_ff": cvar * 1e15,
                         "c_rest_ff": rest * 1e15, "rp_var_ohm": rp_var, "rp_rest_ohm": rp_rest}
            rows[name] = {**setting, "freq_ghz": freq / 1e9, "c_tune_ff": tune_c * 1e15,
                          **tank_loss(spiral, corner, freq, tune_c, rp_tune_ohm=rp_tune),
                          "rp_low_r_ohm": tank_loss(spiral, corner, freq, tune_c, faces=2,
                                                    rp_tune_ohm=rp_tune)["rp_ohm"],
                          **parts}
            if name == "centre":
                rows[name]["vctrl"] = parts.get("vctrl")
        found[corner.name] = rows
    return found


# ------------------------------------------------------------------------------
# Pair
# ------------------------------------------------------------------------------
def pair_margin(table, fingers, itail_a, rp_ohm):
    """Start-up margin with gm and gds of one device at half the tail current."""
    finger = units.pair_at(table, itail_a / 2 / fingers)
    return tank.startup_margin(fingers * finger["gm_s"], rp_ohm, fingers * finger["gds_s"])


def pair_fingers(tables, cases, least=2):
    """Fewest even fingers per device, from least up, that hold STARTUP_MIN in
    every case (corner name, tail current, Rp)."""
    best = None
    for fingers in range(max(2, least), FINGERS_MAX + 1, 2):
        try:
            margins = [(pair_margin(tables[name], fingers, current, rp), name)
                       for name, current, rp in cases]
        except ValueError:
            continue
        margin, corner = min(margins)
        if margin >= STARTUP_MIN:
            return fingers
        if best is None or margin > best[2]:
            best = (fingers, corner, margin)

    if best is None:
        raise SizingError(f"startup_margin: no finger count up to {FINGERS_MAX} keeps the "
                          "pair inside its characterised currents")
    fingers, corner, margin = best
    raise SizingError(f"startup_margin: {margin:.2f} at {corner} with {fingers} fingers "
                      f"per device is under {STARTUP_MIN:.2f}")


# ------------------------------------------------------------------------------
# Reference branch
# ------------------------------------------------------------------------------
def branch_deck(core, corner, vtail_v):
    """rppd, power-down switch, mirror, its B1 segment and pull-down, tail drain
    held at vtail_v. B1 is low, then high, then PD is raised."""
    mirror = core["mirror"]
    reference = core["reference"]
    segment = core["segment"]
    unit = (f"sg13_lv_nmos w={mirror['unit_w_um']:g}u l={mirror['unit_l_um']:g}u "
            f"ng={mirror['unit_ng']}")
    lines = [
        f"* leantank reference branch, {corner.name}",
        ngspice.corner_header(corner),
        "",
        "vdd vdd 0 {vdd}",
        "vpd pd 0 0",
        "vb1 b1 0 0",
        f"xsw sw pd vdd vdd sg13_lv_pmos w={reference['switch_w_um']:g}u "
        f"l={reference['switch_l_um']:g}u ng={reference['switch_ng']}",
        f"xres sw ref 0 rppd w={reference['rppd_w_um']:g}u l={reference['rppd_l_um']:g}u",
        f"xref ref ref 0 0 {unit} m={mirror['ref_units']}",
        f"xtail tail ref 0 0 {unit} m={mirror['tail_units']}",
        f"xpd ref pd 0 0 sg13_lv_nmos w={reference['pulldown_w_um']:g}u "
        f"l={reference['pulldown_l_um']:g}u",
        f"vtail tail 0 {vtail_v:.4f}",
    ]
    if mirror["segment_units"]:
        lines += [f"xseg seg ref 0 0 {unit} m={mirror['segment_units']}",
                  f"xsegsw tail b1 seg 0 sg13_lv_nmos w={segment['switch_w_um']:g}u "
                  f"l={segment['switch_l_um']:g}u ng={segment['switch_ng']}"]
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "op",
        "let iref = -i(vdd)",
        "let itail = -i(vtail)",
        "let vsw = v(vdd) - v(sw)",
        "let vref = v(ref)",
        "print iref itail vsw vref",
        f"alter vb1 dc = {corner.vdd:g}",
        "op",
        "let itail_b1 = -i(vtail)",
        "let iref_b1 = -i(vdd)",
        "print itail_b1 iref_b1",
        f"alter vpd dc = {corner.vdd:g}",
        "op",
        "let itail_pd = -i(vtail)",
        "print itail_pd",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate_branches(core, corners, vtail, folder):
    """Reference branch at every corner, one ngspice run each, side by side."""
    def one(corner):
        values = ngspice.run(branch_deck(core, corner, vtail[corner.name]),
                             Path(folder) / corner.name, "branch")
        for name in ("iref", "itail", "vsw", "vref", "itail_b1", "iref_b1", "itail_pd"):
            if name not in values or not math.isfinite(values[name]):
                raise ngspice.SimulationError(f"branch deck at {corner.name} did not print {name}")
        if values["iref"] <= 0 or values["itail"] <= 0:
            raise ngspice.SimulationError(f"branch deck at {corner.name}: no reference current")
        return values

    workers = max(1, min(len(corners), os.cpu_count() or 1))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(one, corners))
    return {corner.name: values for corner, values in zip(corners, results)}


def switch_size(current_a):
    width = SWITCH_FINGER_UM * max(1, math.ceil(current_a / SWITCH_A_PER_UM / SWITCH_FINGER_UM))
    return {"switch_w_um": _grid(width), "switch_l_um": SWITCH_L_UM,
            "switch_ng": round(width / SWITCH_FINGER_UM)}


def reference_design(itail_a, table, vdd_v, gain, vsw_v, segment_units=0):
    """Mirror units and rppd length for itail_a at typical, with the B1 segment.

    gain is the simulated tail over ratio x Iref, vsw_v the switch drop, both
    from the previous pass (1 and 0 at first)."""
    tail_units = max(2, 2 * round(itail_a / UNIT_CURRENT_A / 2))
    ratio = tail_units / REF_UNITS
    iref = itail_a / ratio / gain
    vgs = units.mirror_vgs(table, iref / REF_UNITS)
    resistance = (vdd_v - vsw_v - vgs) / iref
    rppd = table["rppd"]
    length = (resistance - rppd["end_ohm"]) * rppd["w_um"] / rppd["sheet_ohm"]
    if length < 2 * rppd["w_um"]:
        raise SizingError(f"rppd_l_um: {length:.2f} um for {iref * 1e3:.3f} mA is too short "
                          f"at {rppd['w_um']:g} um width")

    switch = switch_size(iref)
    return {
        "mirror":    {"unit_w_um": MIRROR_W_UM, "unit_l_um": MIRROR_L_UM, "unit_ng": MIRROR_NG,
                      "ref_units": REF_UNITS, "tail_units": tail_units,
                      "segment_units": segment_units},
        "reference": {"rppd_w_um": RPPD_W_UM, "rppd_l_um": _grid(length),
                      **switch,
                      "pulldown_w_um": PULLDOWN_W_UM, "pulldown_l_um": PULLDOWN_L_UM},
        "segment":   switch_size(iref / REF_UNITS * max(segment_units, 1)),
    }


def hand_itail(table, vdd_v, reference, mirror):
    """Tail current from the unit tables alone, switch drop and mirror error left out."""
    resistance = units.rppd_ohm(table, reference["rppd_l_um"])
    low, high = (current * mirror["ref_units"] for current in
                 (table["mirror"]["id_a"][0], table["mirror"]["id_a"][-1]))
    for _ in range(60):
        iref = (low + high) / 2
        if (vdd_v - units.mirror_vgs(table, iref / mirror["ref_units"])) / resistance > iref:
            low = iref
        else:
            high = iref
    return (low + high) / 2 * mirror["tail_units"] / mirror["ref_units"]


# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------
def check(predictions, budget_ma, tune=None):
    """Refuse a sizing that misses a target, naming the figure."""
    least = weakest(predictions, "swing_vpp")
    swing = predictions[least]["swing_vpp"]
    if swing < SWING_MIN_VPP:
        raise SizingError(f"swing_vpp: {swing:.3f} Vpp at {least} is under {SWING_MIN_VPP:.2f} Vpp")

    corner = weakest(predictions, "startup_margin")
    margin = predictions[corner]["startup_margin"]
    if margin < STARTUP_MIN:
        raise SizingError(f"startup_margin: {margin:.2f} at {corner} is under {STARTUP_MIN:.2f}")

    for figure in ("vgd_peak_v", "vds_peak_v"):
        corner = greatest(predictions, figure)
        peak = predictions[corner][figure]
        if peak > PEAK_MAX_V:
            raise SizingError(f"{figure}: {peak:.2f} V at {corner} is over {PEAK_MAX_V:.2f} V")

    if tune is not None:
        for figure, bound, what in (("forward_v", tuning.FORWARD_MAX_V, "varactor"),
                                    ("gate_peak_v", tuning.PEAK_MAX_V, "varactor"),
                                    ("bank_node_max_v", banksize.PEAK_MAX_V, "bank switch")):
            corner = greatest(tune["corners"], figure)
            value = tune["corners"][corner][figure]
            if value > bound:
                raise SizingError(f"{what} {figure}: {value:.2f} V at {corner} is over "
                                  f"{bound:.2f} V")
        corner = weakest(tune["corners"], "bank_node_min_v")
        value = tune["corners"][corner]["bank_node_min_v"]
        if value < -banksize.FORWARD_MAX_V:
            raise SizingError(f"bank switch bank_node_min_v: {value:.2f} V at {corner} forward "
                              f"biases its junction by more than {banksize.FORWARD_MAX_V:.2f} V")
        for name, row in tune["bands"]["model"].items():
            for end in ("low", "high"):
                if row[f"{end}_margin_mhz"] < 0:
                    raise SizingError(f"cover_{end}_ghz: the band's {end} end is missed by "
                                      f"{-row[f'{end}_margin_mhz']:.0f} MHz at {name}")
            for item in row["overlaps"]:
                if item["overlap_mhz"] < banksize.OVERLAP_MIN_MHZ:
                    raise SizingError(f"sub_band_overlap: codes {item['codes']} overlap by "
                                      f"{item['overlap_mhz']:.0f} MHz at {name}, under "
                                      f"{banksize.OVERLAP_MIN_MHZ:g} MHz")

    if "typical" not in predictions:
        raise SizingError("core_ma: no typical corner to hold against current.budget_ma")
    core = _figure({"typical": predictions["typical"]}, "core_ma")["typical"]
    if core > budget_ma:
        raise SizingError(f"core_ma: {core:.2f} mA at typical, needed for swing_vpp "
                          f"{swing:.2f} Vpp at {least}, is over "
                          f"current.budget_ma {budget_ma:.2f} mA")


# ------------------------------------------------------------------------------
# Sizing
# ------------------------------------------------------------------------------
def size_core(spec, corners, folder, cache=None):
    """Sizing record of the core, run in folder. Unit tables are cached in
    cache (default folder/units)."""
    folder = Path(folder)
    try:
        return _size_core(spec, list(corners), folder,
                          Path(cache) if cache is not None else folder / "units")
    except SpecError:
        raise
    except ValueError as error:
        raise SizingError(f"itail_ma: {error}") from error


def _segment_units(tail_units, base, need, efficiency):
    """Even segment units that lift every corner's base tail to its need."""
    ratio = max(need[name] / base[name] for name in base) - 1
    if ratio <= 0:
        return 0
    return 2 * math.ceil(tail_units * ratio / max(efficiency, 0.5) / 2 - 1e-9)


def _size_tail(spec, corners, folder, tables, settings, least_fingers=2):
    """Tail, segment and fingers against the Rp of the settings; returns the
    core and its branch simulations."""
    by_name = {corner.name: corner for corner in corners}
    typical = by_name["typical"]
    scale = SWING_MIN_VPP * (1 + SWING_SPAN / 2) * math.pi / 4
    rp_low = {name: rows[LOW_END[0]]["rp_ohm"] for name, rows in settings.items()}
    rp_lowest = {name: rows[LOW_END[1]]["rp_ohm"] for name, rows in settings.items()}

    # first guess from the unit tables alone
    trial = reference_design(scale / min(rp_low.values()), tables["typical"], typical.vdd, 1, 0)
    hand = {name: hand_itail(tables[name], by_name[name].vdd, trial["reference"],
                             trial["mirror"]) for name in by_name}
    factor = {name: hand[name] / hand["typical"] for name in hand}
    target = scale / min(rp_low[name] * factor[name] for name in rp_low)
    base = {name: target * factor[name] for name in rp_low}
    total = dict(base)
    gain, vsw, efficiency, segment = 1.0, 0.0, 1.0, 0
    tried = []

    # The finger count only grows from pass to pass, because left free it can
    # alternate between two values while the swing sits in its window. The
    # segment follows the base tail down as well as up, since a first guess of
    # the base that is low would otherwise leave it oversized and raise the
    # peaks at the strong corners; where it comes back to a count already
    # tried, the greatest count of that cycle is kept.
    fingers = least_fingers
    for attempt in range(ATTEMPTS):
        design = reference_design(target, tables["typical"], typical.vdd, gain, vsw, segment)
        cases = [(name, base[name], rp_low[name]) for name in rp_low] + \
                [(name, total[name], rp_lowest[name]) for name in rp_lowest]
        fingers = pair_fingers(tables, cases, least=fingers)
        core = {"pair": {"fingers": fingers, "finger_um": spec.pair.finger_um,
                         "length_um": spec.pair.length_um}, **design}

        # tail drain at the level the pair's sources settle to
        vtail = {name: units.pair_at(tables[name], base[name] / 2 / fingers)["vs_v"]
                 for name in rp_low}
        branches = simulate_branches(core, corners, vtail, folder / "runs" / f"branch{attempt}")
        base = {name: values["itail"] for name, values in branches.items()}
        total = {name: values["itail_b1"] for name, values in branches.items()}

        least = min(tank.swing_vpp(base[name], rp_low[name], by_name[name].vdd) for name in rp_low)
        need = {name: scale / rp_lowest[name] for name in rp_lowest}
        tail_units = design["mirror"]["tail_units"]
        if segment:
            efficiency = (sum(total.values()) / sum(base.values()) - 1) * tail_units / segment
        wanted = _segment_units(tail_units, base, need, efficiency)
        if wanted in tried:
            wanted = max(tried[tried.index(wanted):] + [segment])
        cases = [(name, base[name], rp_low[name]) for name in rp_low] + \
                [(name, total[name], rp_lowest[name]) for name in rp_lowest]
        lowest = min(tank.swing_vpp(total[name], rp_lowest[name], by_name[name].vdd)
                     for name in rp_lowest)
        if SWING_MIN_VPP <= least <= SWING_MIN_VPP * (1 + SWING_SPAN) \
                and lowest >= SWING_MIN_VPP and wanted == segment \
                and pair_fingers(tables, cases, least=fingers) == fingers:
            return core, branches, vtail

        ratio = tail_units / design["mirror"]["ref_units"]
        simulated = branches["typical"]
        gain = simulated["itail"] / (simulated["iref"] * ratio)
        vsw = simulated["vsw"]
        target *= SWING_MIN_VPP * (1 + SWING_SPAN / 2) / least
        tried.append(segment)
        segment = wanted
    raise SizingError(f"swing_vpp: the tail did not settle within {ATTEMPTS} passes "
                      f"(least {least:.3f} Vpp with B1 low, {lowest:.3f} Vpp with B1 high)")


def _predict(spec, corners, tables, settings, core, branches, vtail, generator_ma=None):
    fingers = core["pair"]["fingers"]
    predictions = {}
    for corner in corners:
        name = corner.name
        values = branches[name]
        current = {0: values["itail"], 1: values["itail_b1"]}
        reference = {0: values["iref"], 1: values["iref_b1"]}
        rows = {}
        for setting, row in settings[name].items():
            itail = current[row["b1"]]
            finger = units.pair_at(tables[name], itail / 2 / fingers)
            peaks = tank.pair_peaks_v(tank.amplitude_v(itail, row["rp_ohm"]), corner.vdd,
                                      finger["vs_v"])
            low_r = tank.pair_peaks_v(tank.amplitude_v(itail, row["rp_low_r_ohm"]), corner.vdd,
                                      finger["vs_v"])
            rows[setting] = {
                **row,
                "itail_ma":         itail * 1e3,
                "core_dc_ma":       (itail + reference[row["b1"]]) * 1e3,
                "gm_ms":            fingers * finger["gm_s"] * 1e3,
                "gds_ms":           fingers * finger["gds_s"] * 1e3,
                "vtail_v":          finger["vs_v"],
                "swing_vpp":        tank.swing_vpp(itail, row["rp_ohm"], corner.vdd),
                "startup_margin":   pair_margin(tables[name], fingers, itail, row["rp_ohm"]),
                "vgd_peak_v":       peaks[0],
                "vds_peak_v":       peaks[1],
                "vgd_peak_low_r_v": low_r[0],
                "vds_peak_low_r_v": low_r[1],
            }

        finger = units.pair_at(tables[name], current[0] / 2 / fingers)
        low_ends = [rows[LOW_END[b1]] for b1 in (0, 1)]
        high_ends = [rows[HIGH_END[b1]] for b1 in (0, 1)]
        # Drain of one device and gate of the other, driven differentially, so
        # each gate-drain coupling counts twice.
        cnm = fingers * (finger["cdd_f"] + finger["cdg_f"] + finger["cgg_f"] + finger["cgd_f"])
        predictions[name] = {
            "itail_ma":         current[0] * 1e3,
            "itail_b1_ma":      current[1] * 1e3,
            "iref_ma":          reference[0] * 1e3,
            "gm_ms":            fingers * finger["gm_s"] * 1e3,
            "gds_ms":           fingers * finger["gds_s"] * 1e3,
            "rp_ohm":           min(row["rp_ohm"] for row in low_ends),
            "startup_margin":   min(row["startup_margin"] for row in low_ends),
            "swing_vpp":        min(row["swing_vpp"] for row in low_ends),
            "vgd_peak_v":       max(row["vgd_peak_v"] for row in high_ends),
            "vds_peak_v":       max(row["vds_peak_v"] for row in high_ends),
            "vgd_peak_low_r_v": max(row["vgd_peak_low_r_v"] for row in high_ends),
            "vds_peak_low_r_v": max(row["vds_peak_low_r_v"] for row in high_ends),
            "core_dc_ma":       (current[1] + reference[1]) * 1e3,
            "core_ma":          (current[1] + reference[1]) * 1e3
                                + (ALLOWANCE_MA if generator_ma is None else generator_ma[name]),
            "generator_ma":     None if generator_ma is None else generator_ma[name],
            "gm_id":            finger["gm_s"] / finger["id_a"],
            "cnm_ff":           cnm * 1e15,
            "vtail_v":          vtail[name],
            "vsw_v":            values["vsw"],
            "vref_v":           values["vref"],
            "itail_pd_ua":      values["itail_pd"] * 1e6,
            "settings":         rows,
        }
    return predictions


def amplitude_ends(predictions):
    """Tank-node amplitudes of every corner: least and greatest of the capped
    swing over the settings, and the uncapped peak for the junction and gates."""
    ends = {}
    for name, row in predictions.items():
        swings = [setting["swing_vpp"] / 4 for setting in row["settings"].values()]
        peaks = [tank.amplitude_v(setting["itail_ma"] * 1e-3, setting["rp_ohm"]) / 2
                 for setting in row["settings"].values()]
        ends[name] = {"least": min(swings), "greatest": max(swings), "peak": max(peaks)}
    return ends


def setting_amplitudes(predictions):
    return {name: {setting: values["swing_vpp"] / 4 for setting, values in row["settings"].items()}
            for name, row in predictions.items()}


def _moved(old, new):
    return any(abs(new[name][key] / old[name][key] - 1) > AMPLITUDE_MOVE
               for name in new for key in new[name])


# each code's VCTRL end takes the amplitude of the setting with its tail state
BAND_ENDS = {(0, 0.2): "b0_low", (0, 1.0): "highest", (1, 0.2): "lowest", (1, 1.0): "b1_top"}


def _size_tune(spec, corners, vunits, btables, budget, predictions, folder, round_index,
               previous=None):
    """Arrays, levels, generator and bias resistors for the amplitudes of predictions."""
    from . import generator

    by_name = {corner.name: corner for corner in corners}
    # each code's node total at VCTRL 1.0: the budget's plan until a bank is
    # sized, then that bank's own capacitance
    if previous is None:
        plan = {name: [(row["fixed_ff"] + tuning_ff(budget, name, code * STEP)) * 1e-15
                       for code in range(BANK_STEPS + 1)]
                for name, row in budget["corners"].items()}
    else:
        plan = {name: [row["fixed_ff"] * 1e-15 + previous["bank"].c_f(name, code)
                       + previous["tune"].cvar_f(name, tuning.VCTRL_ENDS[1],
                                                 previous["count_amplitude_v"])
                       for code in banksize.CODES]
                for name, row in budget["corners"].items()}
    span = VARACTOR_SHARE * (budget["tune_greatest_ff"] - budget["tune_least_ff"]) * 1e-15
    count_amplitude = predictions["typical"]["settings"]["centre"]["swing_vpp"] / 4
    calls = []

    def make_generator(levels):
        calls.append(levels)
        return generator.design(levels, VBS_V, spec.varactor.width_um, spec.varactor.length_um,
                                corners, folder / f"generator{round_index}.{len(calls)}")

    ends = amplitude_ends(predictions)
    try:
        tune, bias, chosen, shifts = tuning.size_tune(
            vunits, {name: corner.vdd for name, corner in by_name.items()}, ends, plan,
            budget["l_diff_nh"] * 1e-9, span, count_amplitude, make_generator,
            previous and previous["chosen"]["arrays"], previous and previous["shifts"])
    except ValueError as error:
        raise SizingError(f"kvco_dev_pct: {error}") from error

    # the bank on the arrays' capacitance at each B1 state's own amplitudes
    amplitudes = setting_amplitudes(predictions)

    def cvar_at(corner, vctrl, b1):
        return tune.cvar_f(corner, vctrl, amplitudes[corner][BAND_ENDS[(b1, vctrl)]])

    scales = {name: row["mim_scale"] for name, row in budget["corners"].items()}
    corners_fixed = {name: row["fixed_ff"] for name, row in budget["corners"].items()}
    try:
        bank, bands = banksize.size_bank(btables, scales, corners_fixed, cvar_at,
                                         budget["l_diff_nh"] * 1e-9, spec.band.low_ghz,
                                         spec.band.high_ghz,
                                         {"w_um": spec.bank.width_um,
                                          "l_um": spec.bank.length_um})
    except banksize.BankError as error:
        raise SizingError(str(error)) from error
    return {"tune": tune, "generator": bias, "chosen": chosen, "ends": ends, "shifts": shifts,
            "count_amplitude_v": count_amplitude, "bank": bank, "cvar_at": cvar_at}


def _size_core(spec, corners, folder, cache):
    by_name = {corner.name: corner for corner in corners}
    if "typical" not in by_name:
        raise SizingError("core_ma: the corners hold no typical corner")

    sizes = units.UnitSizes(spec.pair.finger_um, spec.pair.length_um, MIRROR_W_UM, MIRROR_L_UM,
                            MIRROR_NG, RPPD_W_UM)
    tables = units.characterise_all(sizes, corners, folder / "runs" / "units", cache=cache)
    varactor_cache = varactor.CACHE if cache == folder / "units" else cache.parent / "varactor"
    vtables = varactor.characterise_all(
        varactor.VaractorSizes(spec.varactor.width_um, spec.varactor.length_um),
        corners, folder / "runs" / "varactor", cache=varactor_cache)
    vunits = {name: tuning.Unit(table) for name, table in vtables.items()}
    btables = bank_unit.characterise_all(
        bank_unit.BankSizes(spec.bank.width_um, spec.bank.length_um), corners,
        folder / "runs" / "bank", cache=bank_unit.CACHE if cache == folder / "units"
        else cache.parent / "bank")

    # The pair's capacitance is part of the budget, and the budget sets the
    # frequencies and so the Rp that size the pair. Finger counts are even, so
    # the passes can cycle between two counts: the greater is then kept. The
    # arrays are sized again whenever the amplitudes move.
    cnm = {corner.name: 0.0 for corner in corners}
    least, history = 2, []
    sized, amplitudes = None, None
    for budget_pass in range(BUDGET_PASSES):
        budget = tank_budget(spec, corners, cnm)
        if sized is not None:
            budget["count_amplitude_v"] = sized["count_amplitude_v"]
        settings = tank_settings(spec, corners, budget, sized and sized["tune"], amplitudes,
                                 sized and sized["bank"])
        core, branches, vtail = _size_tail(spec, corners, folder / "runs" / f"pass{budget_pass}",
                                           tables, settings, least)
        generator_ma = None if sized is None else \
            {name: row["current_ma"] for name, row in sized["generator"]["corners"].items()}
        predictions = _predict(spec, corners, tables, settings, core, branches, vtail,
                               generator_ma)
        settled = {name: row["cnm_ff"] * 1e-15 for name, row in predictions.items()}
        resize = sized is None or _moved(sized["ends"], amplitude_ends(predictions))
        if not resize and max(abs(settled[name] - cnm[name]) for name in cnm) < BUDGET_TOL_F:
            break
        if resize:
            budget = tank_budget(spec, corners, settled)
            sized = _size_tune(spec, corners, vunits, btables, budget, predictions,
                               folder / "runs", budget_pass, sized)
        amplitudes = setting_amplitudes(predictions)
        fingers = core["pair"]["fingers"]
        if fingers in history:
            least = max(history[history.index(fingers):] + [fingers])
        history.append(fingers)
        cnm = settled
    else:
        raise SizingError(f"cnm_ff: the pair's capacitance and the amplitudes did not settle "
                          f"within {BUDGET_PASSES} budget passes (fingers {history})")

    spiral = spiral_inductance(spec)
    bands = {source: band_table(spec, budget, sized, l_nh)
             for source, l_nh in (("model", spiral["l_sheet_nh"]),
                                  ("greenhouse", spiral["l_greenhouse_nh"]))}
    tune_record = tune_figures(spec, sized, predictions, budget, bands)
    check(predictions, spec.current.budget_ma, tune_record)
    budget["coverage"] = {source: {name: {
        "lowest_ghz":      min(low for low, _ in row["sub_bands_ghz"].values()),
        "highest_ghz":     max(high for _, high in row["sub_bands_ghz"].values()),
        "low_margin_mhz":  row["low_margin_mhz"],
        "high_margin_mhz": row["high_margin_mhz"]} for name, row in found.items()}
        for source, found in bands.items()}
    return {
        "name":        spec.name,
        "core":        core,
        "tune":        tune_record,
        "spiral":      spiral,
        "predictions": predictions,
        "budget":      budget,
        "estimates":   {"route_ohm": ROUTE_OHM, "wiring_ff": WIRING_FF,
                        "varactor_share": VARACTOR_SHARE, "bank_plate_ff": banksize.PLATE_FF,
                        "bank_wiring_ff": banksize.WIRING_FF, "tune_wiring_ff": banksize.CELL_FF,
                        "basis": {**{key: ESTIMATES[key] for key in
                                     ("route_ohm", "wiring_ff", "varactor_share")},
                                  "bank_plate_ff": banksize.ESTIMATES["plate_ff"],
                                  "bank_wiring_ff": banksize.ESTIMATES["wiring_ff"],
                                  "tune_wiring_ff": banksize.ESTIMATES["cell_ff"]}},
        "basis": {
            "swing_min_vpp":  SWING_MIN_VPP,
            "startup_min":    STARTUP_MIN,
            "peak_max_v":     PEAK_MAX_V,
            "budget_ma":      spec.current.budget_ma,
            "weakest_swing":  weakest(predictions, "swing_vpp"),
            "weakest_start":  weakest(predictions, "startup_margin"),
            "kit":            tables["typical"]["kit"],
            "kvco_target_pct": tuning.KVCO_TARGET_PCT,
            "forward_max_v":  tuning.FORWARD_MAX_V,
            "q_var_min":      tuning.Q_VAR_MIN,
            "q_bank_min":     banksize.Q_BANK_MIN,
            "overlap_min_mhz": banksize.OVERLAP_MIN_MHZ,
        },
    }


def band_table(spec, budget, sized, l_nh):
    """Sub-bands, overlaps and margins at every corner with inductance l_nh."""
    return banksize.band_figures(
        sized["bank"], {name: row["fixed_ff"] for name, row in budget["corners"].items()},
        sized["cvar_at"], l_nh * 1e-9, spec.band.low_ghz, spec.band.high_ghz)


def tune_figures(spec, sized, predictions, budget, bands):
    """The tuning cell's sizes for the layout and its predicted figures."""
    tune, bias, chosen = sized["tune"], sized["generator"], sized["chosen"]
    bank = sized["bank"]
    arrays = []
    for index, (array, count, length) in enumerate(zip(tune.arrays, tune.counts, tune.lengths)):
        side = float(array["coupling"])
        arrays.append({"name": f"A{index + 1}", "units": count,
                       "level_net": bias["levels"][index]["net"], "level_v": array["level_v"],
                       "coupling": {"w_um": side, "l_um": side},
                       "bias": {"w_um": tuning.RHIGH_W_UM, "l_um": length}})
    corners = {}
    for name in predictions:
        kvco = {case["end"]: case["kvco_dev_pct"] for case in chosen["kvco"]
                if case["corner"] == name}
        corners[name] = {
            "levels_v":        bias["corners"][name]["levels_v"],
            "vbs_v":           bias["corners"][name]["vbs_v"],
            "generator_ma":    bias["corners"][name]["current_ma"],
            "kvco_least_pct":  kvco["least"],
            "kvco_greatest_pct": kvco["greatest"],
            "amplitude_least_v":    sized["ends"][name]["least"],
            "amplitude_greatest_v": sized["ends"][name]["greatest"],
            "amplitude_peak_v":     sized["ends"][name]["peak"],
            "forward_v":       chosen["forward"][name],
            "gate_peak_v":     chosen["gate"][name],
            "q_least":         tune.q(name, tuning.VCTRL_ENDS[1]),
            "q_array_least":   min(tuning.quality(tuning.array_admittance(
                                   tune.units[name], array, count, level, tuning.VCTRL_ENDS[1],
                                   length))
                                   for array, count, level, length in zip(
                                       tune.arrays, tune.counts, tune.levels[name],
                                       tune.lengths)),
            "q_greatest":      tune.q(name, tuning.VCTRL_ENDS[0]),
            "bank_node_max_v": bank.peaks(name, sized["ends"][name]["peak"])[0],
            "bank_node_min_v": bank.peaks(name, sized["ends"][name]["peak"])[1],
            "bank_q":          {str(code): bank.q(name, code) for code in banksize.CODES[1:]},
            "bank_c_ff":       {str(code): bank.c_f(name, code) * 1e15 for code in banksize.CODES},
            "bank_vgs_v":      bank.cells[name]["vgs_v"],
        }
    overall = [case for case in chosen["kvco"] if case["corner"] == "typical"
               and "over corners" in case["end"]]
    return {
        "varactor":  {"w_um": spec.varactor.width_um, "l_um": spec.varactor.length_um, "ng": 1},
        "arrays":    arrays,
        "generator": {key: bias[key] for key in ("levels", "vbs")},
        "span":      {name: tune.span(name) for name in predictions},
        "corners":   corners,
        "kvco_over_corners": overall,
        "kvco_dev_pct": chosen["kvco_dev_pct"],
        "varactor_span_ff": VARACTOR_SHARE * (budget["tune_greatest_ff"] - budget["tune_least_ff"]),
        "count_amplitude_v": sized["count_amplitude_v"],
        "generator_basis": bias.get("basis", {}),
        "bank":      bank.record({"w_um": spec.bank.width_um, "l_um": spec.bank.length_um}),
        "bands":     {source: {name: {"sub_bands_ghz": {str(code): list(ends) for code, ends
                                                        in row["sub_bands_ghz"].items()},
                                      "overlaps": [{"codes": list(item["codes"]),
                                                    "overlap_mhz": item["overlap_mhz"]}
                                                   for item in row["overlaps"]],
                                      **{key: row[key] for key in ("cover_low_ghz",
                                                                   "cover_high_ghz",
                                                                   "low_margin_mhz",
                                                                   "high_margin_mhz")}}
                                for name, row in found.items()}
                      for source, found in bands.items()},
    }


def write(record, folder):
    """sizing.json and predictions.json in folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sizing.json").write_text(json.dumps(record, indent=1) + "\n")
    (folder / "predictions.json").write_text(
        json.dumps({"name": record["name"], "predictions": record["predictions"]}, indent=1) + "\n")
    return folder / "sizing.json", folder / "predictions.json"
