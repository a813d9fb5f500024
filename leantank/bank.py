# ------------------------------------------------------------------------------
# bank.py    bank unit and switch characterisation
# ------------------------------------------------------------------------------
import dataclasses
import hashlib
import json
import math
from pathlib import Path

from . import ngspice, units

ROOT        = Path(__file__).resolve().parent.parent
CACHE       = ROOT / "build" / "cache" / "bank"
FREQ_HZ     = 2.45e9
TABLES      = ("switch_um", "on", "off", "peaks")

# ------------------------------------------------------------------------------
# Grid
# ------------------------------------------------------------------------------
SWITCH_UM   = (5.0, 10.0, 20.0, 30.0, 40.0, 60.0, 80.0)   # switch width per bank unit
SWITCH_L_UM = 0.13
FINGER_UM   = 2.0
BIAS_W_UM   = 0.5
BIAS_L_UM   = 40.0
VBS_V       = 0.70
AMPLITUDE_V = (0.2, 0.4, 0.6, 0.8)     # tank-node peak, single-ended
PERIODS     = 10
STEP_S      = 4e-12

# The switch nodes are biased as the drivers leave them: through the bias
# rhigh from 0 V with the bit set (gate at VDD) and from VBS with it clear
# (gate at 0 V). Ideal sources stand for the driver outputs here.

@dataclasses.dataclass(frozen=True)
class BankSizes:
    w_um: float
    l_um: float


def _um(value):
    return f"{round(value, 4):g}u"


def _switch(width_um):
    fingers = max(1, round(width_um / FINGER_UM))
    return f"sg13_lv_nmos w={_um(width_um)} l={_um(SWITCH_L_UM)} ng={fingers} m=1"


def _cell(lines, tag, sizes, width_um, gate, drive):
    """One bank unit on each side with its switch and bias resistors."""
    unit = f"cap_cmim w={_um(sizes.w_um)} l={_um(sizes.l_um)}"
    lines += [f"xkp{tag} sp{tag} p{tag} {unit}",
              f"xkm{tag} sm{tag} m{tag} {unit}",
              f"xs{tag} sp{tag} {gate} sm{tag} 0 {_switch(width_um)}",
              f"xqp{tag} {drive} sp{tag} 0 rhigh w={_um(BIAS_W_UM)} l={_um(BIAS_L_UM)} b=0 m=1",
              f"xqm{tag} {drive} sm{tag} 0 rhigh w={_um(BIAS_W_UM)} l={_um(BIAS_L_UM)} b=0 m=1"]


def small_deck(sizes, corner):
    """Differential admittance of one unit cell, bit set and clear, at every
    switch width, and the on switch's operating point."""
    lines = [f"* leantank bank unit, small signal, {corner.name}", ngspice.corner_header(corner), "",
             "vdd vdd 0 {vdd}", "vlow low 0 0", f"vvbs vbs 0 {VBS_V:g}"]
    for index, width in enumerate(SWITCH_UM):
        for state, gate, drive in (("on", "vdd", "low"), ("off", "low", "vbs")):
            tag = f"{state}{index}"
            lines += [f"vp{tag} p{tag} 0 dc {{vdd}} ac 0.5", f"vm{tag} m{tag} 0 dc {{vdd}} ac -0.5"]
            _cell(lines, tag, sizes, width, gate, drive)
    omega = 2 * math.pi * FREQ_HZ
    control = [".control", "set num_threads=1", "op"]
    for index, _ in enumerate(SWITCH_UM):
        control += [f"let vgs_{index} = v(vdd) - v(spon{index})", f"print vgs_{index}"]
    control += [f"ac lin 1 {FREQ_HZ:g} {FREQ_HZ:g}"]
    for index, _ in enumerate(SWITCH_UM):
        for state in ("on", "off"):
            tag = f"{state}{index}"
            control += [f"let c_{tag} = imag(-i(vp{tag})) / {omega:.8g}",
                        f"let g_{tag} = real(-i(vp{tag}))",
                        f"let r_{tag} = real(1 / -i(vp{tag}))",
                        f"print c_{tag} g_{tag} r_{tag}"]
    control += [".endc", ".end"]
    return "\n".join(lines + [""] + control) + "\n"


def peak_deck(sizes, corner):
    """The clear bit under the tank swing at every amplitude, for the switch
    nodes' extremes, at the narrowest switch of the grid, whose nodes follow the
    tank the most closely."""
    period = 1 / FREQ_HZ
    lines = [f"* leantank bank unit, off switch under swing, {corner.name}",
             ngspice.corner_header(corner), "",
             "vdd vdd 0 {vdd}", "vlow low 0 0", f"vvbs vbs 0 {VBS_V:g}"]
    for index, amplitude in enumerate(AMPLITUDE_V):
        tag = f"a{index}"
        lines += [f"vp{tag} p{tag} 0 dc {{vdd}} sin({{vdd}} {amplitude:g} {FREQ_HZ:g})",
                  f"vm{tag} m{tag} 0 dc {{vdd}} sin({{vdd}} {-amplitude:g} {FREQ_HZ:g})"]
        _cell(lines, tag, sizes, SWITCH_UM[0], "low", "vbs")
    stop = PERIODS * period
    control = [".control", "set num_threads=1", f"tran {STEP_S:g} {stop:.6g} 0 {STEP_S:g}"]
    start = (PERIODS - 5) * period
    for index, _ in enumerate(AMPLITUDE_V):
        tag = f"a{index}"
        control += [f"meas tran top_{index} max v(sp{tag}) from={start:.6g} to={stop:.6g}",
                    f"meas tran bottom_{index} min v(sp{tag}) from={start:.6g} to={stop:.6g}",
                    f"print top_{index} bottom_{index}"]
    control += [".endc", ".end"]
    return "\n".join(lines + [""] + control) + "\n"


# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------
def _value(values, name, positive=True):
    return units.value(values, name, positive, "bank")


def parse_small(values):
    """Per unit cell: each node's capacitance (twice the differential), the
    differential conductance, the series resistance, and VGS of the set bit."""
    found = {state: {"c_node_f": [], "g_diff_s": [], "r_series_ohm": []} for state in ("on", "off")}
    vgs = []
    for index, _ in enumerate(SWITCH_UM):
        vgs.append(_value(values, f"vgs_{index}"))
        for state in ("on", "off"):
            tag = f"{state}{index}"
            found[state]["c_node_f"].append(2 * _value(values, f"c_{tag}"))
            found[state]["g_diff_s"].append(_value(values, f"g_{tag}"))
            found[state]["r_series_ohm"].append(_value(values, f"r_{tag}"))
    for index, _ in enumerate(SWITCH_UM):
        if found["off"]["c_node_f"][index] >= found["on"]["c_node_f"][index]:
            raise ngspice.SimulationError(f"bank unit with a {SWITCH_UM[index]:g} um switch has "
                                          "no more capacitance set than clear")
    found["on"]["vgs_v"] = vgs
    return found


def parse_peaks(values):
    return {"amplitude_v": list(AMPLITUDE_V),
            "node_max_v": [_value(values, f"top_{index}") for index in range(len(AMPLITUDE_V))],
            "node_min_v": [_value(values, f"bottom_{index}", positive=False)
                           for index in range(len(AMPLITUDE_V))]}


# ------------------------------------------------------------------------------
# Characterisation
# ------------------------------------------------------------------------------
def cache_key(sizes, corner, kit_version):
    text = json.dumps({"sizes": dataclasses.asdict(sizes), "corner": dataclasses.asdict(corner),
                       "kit": kit_version, "decks": [small_deck(sizes, corner),
                                                     peak_deck(sizes, corner)]}, sort_keys=True)
    return hashlib.sha256(text.encode()).hexdigest()[:24]


def characterise(sizes, corner, folder, cache=CACHE):
    """Bank unit tables at one corner, from the cache when the key matches."""
    version = units.kit_version()
    cache = Path(cache)
    stored = cache / f"{corner.name}-{cache_key(sizes, corner, version)}.json"
    found = units.lookup(cache, CACHE, stored.name, TABLES)
    if found is not None:
        return found

    work = Path(folder) / corner.name
    small = parse_small(ngspice.run(small_deck(sizes, corner), work / "small", "small"))
    peaks = parse_peaks(ngspice.run(peak_deck(sizes, corner), work / "peaks", "peaks"))
    result = {"corner": dataclasses.asdict(corner), "sizes": dataclasses.asdict(sizes),
              "kit": version, "switch_um": list(SWITCH_UM), "switch_l_um": SWITCH_L_UM,
              "bias": {"w_um": BIAS_W_UM, "l_um": BIAS_L_UM}, "vbs_v": VBS_V,
              "on": small["on"], "off": small["off"], "peaks": peaks}
    units.store(stored, result, indent=1)
    return result


def characterise_all(sizes, corners, folder, cache=CACHE):
    """Bank tables by corner name, the corners side by side."""
    return units.by_corner(characterise, corners, sizes, folder, cache)
