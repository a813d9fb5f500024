# ------------------------------------------------------------------------------
# varactor.py    varactor unit characterisation in its circuit
# ------------------------------------------------------------------------------
import dataclasses
import hashlib
import json
import math
from pathlib import Path

from . import ngspice, units

ROOT      = Path(__file__).resolve().parent.parent
CACHE     = ROOT / "build" / "cache" / "varactor"
FREQ_HZ   = 2.45e9
TABLES    = ("large", "small", "coupling", "rhigh")

# ------------------------------------------------------------------------------
# Grid
# ------------------------------------------------------------------------------
VCTRL_V     = tuple(round(0.05 * step, 2) for step in range(25))       # 0 to 1.2 V
LEVELS_V    = tuple(round(0.5 + 0.1 * step, 2) for step in range(9))   # 0.5 to 1.3 V
AMPLITUDE_V = (0.1, 0.2, 0.35, 0.5, 0.65, 0.8)   # tank node peak, single-ended
COUPLING_UM = (8.0, 5.5, 4.0)                 # square cap_cmim side of one unit
PERIODS     = 10
MEASURED    = 5                                # last periods taken for the fundamental
STEP_S      = 4e-12
RHIGH_W_UM  = 0.5
RHIGH_L_UM  = (5.0, 10.0, 20.0, 40.0, 80.0, 160.0)

# An array side is drawn as one device of many fingers sharing their
# diffusions, whose junction capacitance per finger is well under that of a
# lone finger, and the junction is most of the capacitance at high VCTRL. The
# unit is therefore taken from a device of this many fingers with as many
# coupling units.
FINGERS     = 8

# The channel is biased through an ideal 1 Mohm here. The transient lasts ten
# periods, far under the bias time constant, so the channel keeps its charge
# as it does over the benches' own transients. The rhigh's resistance and
# capacitance are characterised apart and added by the sizing.
BIAS_OHM    = 1e6

@dataclasses.dataclass(frozen=True)
class VaractorSizes:
    w_um: float
    l_um: float
    ng:   int = 1


# ------------------------------------------------------------------------------
# Cache key
# ------------------------------------------------------------------------------
def cache_key(sizes, corner, kit_version):
    text = json.dumps({"sizes": dataclasses.asdict(sizes),
                       "corner": dataclasses.asdict(corner),
                       "kit": kit_version,
                       "decks": [large_deck(sizes, corner, coupling, amplitude)
                                 for coupling in COUPLING_UM for amplitude in AMPLITUDE_V[:1]]
                       + [small_deck(sizes, corner)]}, sort_keys=True)
    return hashlib.sha256(text.encode()).hexdigest()[:24]


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------
def _um(value):
    return f"{round(value, 4):g}u"


def _unit(sizes):
    fingers = FINGERS * sizes.ng
    return (f"sg13_lv_pmos w={_um(sizes.w_um * fingers)} l={_um(sizes.l_um)} "
            f"ng={fingers} m=1")


def _grid():
    return [(level, vctrl) for level in LEVELS_V for vctrl in VCTRL_V]


def large_deck(sizes, corner, coupling_um, amplitude_v):
    """Every grid point as FINGERS units in their circuit, all driven from one tank node."""
    period = 1 / FREQ_HZ
    lines = [f"* leantank varactor unit, large signal, {corner.name}",
             ngspice.corner_header(corner), "",
             "vdd vdd 0 {vdd}",
             f"vt t 0 dc {{vdd}} sin({{vdd}} {amplitude_v:g} {FREQ_HZ:g})"]
    for index, level in enumerate(LEVELS_V):
        lines.append(f"vb{index} b{index} 0 {level:g}")
    for index, vctrl in enumerate(VCTRL_V):
        lines.append(f"vg{index} g{index} 0 {vctrl:g}")

    for point, (level, vctrl) in enumerate(_grid()):
        gate = VCTRL_V.index(vctrl)
        bias = LEVELS_V.index(level)
        lines += [f"vs{point} t s{point} 0",
                  f"xc{point} ch{point} s{point} cap_cmim w={_um(coupling_um)} l={_um(coupling_um)} "
                  f"m={FINGERS}",
                  f"xv{point} ch{point} g{gate} ch{point} vdd {_unit(sizes)}",
                  f"rb{point} b{bias} ch{point} {BIAS_OHM:g}"]

    points = len(_grid())
    stop = PERIODS * period
    columns = " ".join(f"i(vs{point}) v(ch{point})" for point in range(points))
    control = [".control", "set num_threads=1",
               f"tran {STEP_S:g} {stop:.6g} 0 {STEP_S:g}",
               f"wrdata large.txt {columns}",
               f"let points = {points}", "print points", ".endc", ".end"]
    return "\n".join(lines + [""] + control) + "\n"


def small_deck(sizes, corner):
    """Small-signal admittance at the channel node over the grid, one coupling
    unit of each size alone, and rhigh at two lengths."""
    lines = [f"* leantank varactor unit, small signal, {corner.name}",
             ngspice.corner_header(corner), "",
             "vdd vdd 0 {vdd}"]
    for index, vctrl in enumerate(VCTRL_V):
        lines.append(f"vg{index} g{index} 0 {vctrl:g}")
    for point, (level, vctrl) in enumerate(_grid()):
        gate = VCTRL_V.index(vctrl)
        lines += [f"vc{point} ch{point} 0 dc {level:g} ac 1",
                  f"xv{point} ch{point} g{gate} ch{point} vdd {_unit(sizes)}"]
    for index, side in enumerate(COUPLING_UM):
        lines += [f"vk{index} k{index} 0 dc 0 ac 1",
                  f"xk{index} k{index} 0 cap_cmim w={_um(side)} l={_um(side)}"]
    for index, length in enumerate(RHIGH_L_UM):
        lines += [f"vr{index} r{index} 0 dc 0.1 ac 1",
                  f"xr{index} r{index} 0 0 rhigh w={_um(RHIGH_W_UM)} l={_um(length)} b=0 m=1"]

    omega = 2 * math.pi * FREQ_HZ
    control = [".control", "set num_threads=1", "op"]
    for index, _ in enumerate(RHIGH_L_UM):
        control += [f"let rhigh_r_{index} = 0.1 / -i(vr{index})", f"print rhigh_r_{index}"]
    control += [f"ac lin 1 {FREQ_HZ:g} {FREQ_HZ:g}"]
    for point, _ in enumerate(_grid()):
        control += [f"let c_{point} = imag(-i(vc{point})) / {omega:.8g}",
                    f"let g_{point} = real(-i(vc{point}))",
                    f"print c_{point} g_{point}"]
    for index, _ in enumerate(COUPLING_UM):
        control += [f"let k_{index} = imag(-i(vk{index})) / {omega:.8g}", f"print k_{index}"]
    for index, _ in enumerate(RHIGH_L_UM):
        control += [f"let rhigh_c_{index} = imag(-i(vr{index})) / {omega:.8g}",
                    f"let rhigh_g_{index} = real(-i(vr{index}))",
                    f"print rhigh_c_{index} rhigh_g_{index}"]
    control += [".endc", ".end"]
    return "\n".join(lines + [""] + control) + "\n"


# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------
def fundamental(times, currents, voltages, amplitude_v):
    """Effective capacitance at the tank node from the last MEASURED periods,
    with the channel's least and greatest voltage there.

    The tank node is VDD + a sin(wt), so a capacitance C draws C a w cos(wt)
    through the sense source."""
    import numpy

    period = 1 / FREQ_HZ
    end = times[-1]
    start = end - MEASURED * period
    if start < times[0] - 1e-15:
        raise ngspice.SimulationError("varactor transient is shorter than the measured window")
    grid = numpy.linspace(start, end, 200 * MEASURED, endpoint=False)
    phase = 2 * math.pi * FREQ_HZ * grid
    current = numpy.interp(grid, times, currents)
    quadrature = 2 * numpy.mean(current * numpy.cos(phase))
    channel = numpy.interp(grid, times, voltages)
    return {"c_f": quadrature / (2 * math.pi * FREQ_HZ * amplitude_v),
            "vch_max": float(channel.max()), "vch_min": float(channel.min())}


def parse_large(path, amplitude_v):
    """Per grid point: tank-node capacitance, channel extremes."""
    import numpy

    try:
        if not Path(path).read_text().strip():
            raise ValueError("no rows")
        data = numpy.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ngspice.SimulationError(f"{path}: unreadable varactor transient ({error})") from error
    points = len(_grid())
    if data.shape[1] != 4 * points or data.shape[0] < 50:
        raise ngspice.SimulationError(f"{path}: {data.shape[1]} columns and {data.shape[0]} rows, "
                                      f"expected {4 * points} columns")
    times = data[:, 0]
    rows = []
    for point in range(points):
        found = fundamental(times, data[:, 4 * point + 1] / FINGERS, data[:, 4 * point + 3],
                            amplitude_v)
        if not all(math.isfinite(value) for value in found.values()) or found["c_f"] <= 0:
            level, vctrl = _grid()[point]
            raise ngspice.SimulationError(f"{path}: unit at level {level} V, VCTRL {vctrl} V "
                                          f"gave {found}")
        rows.append(found)
    return rows


def _value(values, name, positive=True):
    return units.value(values, name, positive, "varactor")


def parse_small(values):
    points = len(_grid())
    small = {"c_f": [_value(values, f"c_{point}") / FINGERS for point in range(points)],
             "g_s": [_value(values, f"g_{point}", positive=False) / FINGERS
                     for point in range(points)]}
    coupling = {"side_um": list(COUPLING_UM),
                "c_f": [_value(values, f"k_{index}") for index in range(len(COUPLING_UM))]}
    count = len(RHIGH_L_UM)
    resistance = [_value(values, f"rhigh_r_{index}") for index in range(count)]
    if any(high <= low for low, high in zip(resistance, resistance[1:])):
        raise ngspice.SimulationError(f"rhigh resistance {resistance} does not grow with length")
    sheet = (resistance[-1] - resistance[0]) / (RHIGH_L_UM[-1] - RHIGH_L_UM[0]) * RHIGH_W_UM
    rhigh = {"w_um": RHIGH_W_UM, "sheet_ohm": sheet,
             "end_ohm": resistance[0] - sheet * RHIGH_L_UM[0] / RHIGH_W_UM,
             "l_um": list(RHIGH_L_UM), "r_ohm": resistance,
             "c_f": [_value(values, f"rhigh_c_{index}") for index in range(count)],
             "g_s": [_value(values, f"rhigh_g_{index}") for index in range(count)]}
    return small, coupling, rhigh


# ------------------------------------------------------------------------------
# Characterisation
# ------------------------------------------------------------------------------
def characterise(sizes, corner, folder, cache=CACHE):
    """Varactor tables at one corner, from the cache when the key matches."""
    version = units.kit_version()
    key = cache_key(sizes, corner, version)
    cache = Path(cache)
    stored = cache / f"{corner.name}-{key}.json"
    found = units.lookup(cache, CACHE, stored.name, TABLES)
    if found is not None:
        return found

    work = Path(folder) / corner.name
    small, coupling, rhigh = parse_small(ngspice.run(small_deck(sizes, corner), work, "small"))
    large = {}
    for side in COUPLING_UM:
        rows = []
        for amplitude in AMPLITUDE_V:
            name = f"large_{side:g}_{amplitude:g}"
            ngspice.run(large_deck(sizes, corner, side, amplitude), work / name, "large")
            rows.append(parse_large(work / name / "large.txt", amplitude))
        large[f"{side:g}"] = rows

    result = {"corner": dataclasses.asdict(corner), "sizes": dataclasses.asdict(sizes),
              "kit": version, "vctrl_v": list(VCTRL_V), "levels_v": list(LEVELS_V),
              "amplitude_v": list(AMPLITUDE_V), "large": large, "small": small,
              "coupling": coupling, "rhigh": rhigh}
    units.store(stored, result)
    return result


def characterise_all(sizes, corners, folder, cache=CACHE):
    """Varactor tables by corner name, the corners side by side."""
    return units.by_corner(characterise, corners, sizes, folder, cache)
