# ------------------------------------------------------------------------------
# units.py    pair finger, mirror unit and rppd characterisation
# ------------------------------------------------------------------------------
import dataclasses
import hashlib
import json
import math
import os
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import kit, ngspice

ROOT           = Path(__file__).resolve().parent.parent
CACHE          = ROOT / "build" / "cache" / "units"
FREQ_HZ        = 2.45e9
TABLES         = ("pair", "rppd", "mirror")

# Sweeps
PAIR_UA_PER_UM = (1, 2, 4, 8, 16, 32, 64, 128)     # drain current per um of finger
MIRROR_UA      = (10, 20, 40, 80, 160, 320, 640)   # drain current per mirror unit
RPPD_LENGTHS   = (5.0, 20.0)                       # um, for sheet and ends
RPPD_VOLTS     = 0.5                               # about VDD less the diode VGS

# The pair is drawn as one device of many fingers sharing their diffusions,
# which carries about a third less drain and gate capacitance per finger than
# single fingers do. The finger is therefore taken from a device of this many.
PAIR_FINGERS   = 32

# Files whose content stands for the kit version
KIT_FILES = (
    "libs.tech/ngspice/models/cornerMOSlv.lib",
    "libs.tech/ngspice/models/sg13g2_moslv_mod.lib",
    "libs.tech/ngspice/models/sg13g2_moslv_parm.lib",
    "libs.tech/ngspice/models/cornerRES.lib",
    "libs.tech/ngspice/models/resistors_mod.lib",
    "libs.tech/ngspice/osdi/psp103.osdi",
    "libs.tech/ngspice/osdi/r3_cmc.osdi",
)

_lock = threading.Lock()
runs  = 0


@dataclass(frozen=True)
class UnitSizes:
    pair_finger_um:  float
    pair_length_um:  float
    mirror_w_um:     float
    mirror_l_um:     float
    mirror_ng:       int
    rppd_w_um:       float


# ------------------------------------------------------------------------------
# Kit version and cache key
# ------------------------------------------------------------------------------
def kit_root():
    return kit.ROOT


def kit_version(root=None):
    """Content hash of the kit's model files. A missing kit is a SimulationError."""
    root = Path(root) if root is not None else kit_root()
    digest = hashlib.sha256()
    for name in KIT_FILES:
        path = root / name
        if not path.is_file():
            raise ngspice.SimulationError(f"kit file missing: {path}")
        digest.update(name.encode())
        digest.update(hashlib.sha256(path.read_bytes()).digest())
    return digest.hexdigest()[:16]


def cache_key(sizes, corner, kit):
    text = json.dumps({"sizes": dataclasses.asdict(sizes),
                       "corner": dataclasses.asdict(corner),
                       "kit": kit,
                       "deck": deck(sizes, corner)}, sort_keys=True)
    return hashlib.sha256(text.encode()).hexdigest()[:24]


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
def _um(value):
    return f"{round(value, 4):g}u"


def deck(sizes, corner):
    """One deck per corner: pair fingers, rppd at two lengths, mirror diodes."""
    finger = (f"sg13_lv_nmos w={_um(PAIR_FINGERS * sizes.pair_finger_um)} "
              f"l={_um(sizes.pair_length_um)} ng={PAIR_FINGERS}")
    unit = (f"sg13_lv_nmos w={_um(sizes.mirror_w_um)} "
            f"l={_um(sizes.mirror_l_um)} ng={sizes.mirror_ng}")
    lines = [f"* leantank unit characterisation, {corner.name}",
             ngspice.corner_header(corner), ""]

    # Pair finger with gate and drain at VDD, as in the running core, and the
    # source pulled by the finger's share of the tail. The 1 F capacitor makes
    # the source an AC ground without moving its DC level.
    lines.append("* pair finger")
    for index, density in enumerate(PAIR_UA_PER_UM):
        current = PAIR_FINGERS * density * sizes.pair_finger_um * 1e-6
        for drive in ("g", "d"):
            tag = f"{index}{drive}"
            gate_ac = " ac 1" if drive == "g" else ""
            drain_ac = " ac 1" if drive == "d" else ""
            lines += [
                f"vd{tag} d{tag} 0 dc {{vdd}}{drain_ac}",
                f"vg{tag} g{tag} 0 dc {{vdd}}{gate_ac}",
                f"xp{tag} d{tag} g{tag} s{tag} 0 {finger}",
                f"is{tag} s{tag} 0 {current:.6g}",
                f"cs{tag} s{tag} 0 1",
            ]

    lines.append("* rppd")
    for index, length in enumerate(RPPD_LENGTHS):
        lines += [f"vr{index} r{index} 0 {RPPD_VOLTS:g}",
                  f"xr{index} r{index} 0 0 rppd w={_um(sizes.rppd_w_um)} l={_um(length)}"]

    lines.append("* mirror unit, diode connected")
    lines.append("vm m 0 {vdd}")
    for index, current in enumerate(MIRROR_UA):
        lines += [f"im{index} m u{index} {current * 1e-6:.6g}",
                  f"xm{index} u{index} u{index} 0 0 {unit}"]

    # operating point
    control = [".control", "set num_threads=1", "op"]
    for index, _ in enumerate(PAIR_UA_PER_UM):
        device = f"@n.xp{index}g.nsg13_lv_nmos"
        control += [f"let pair_id_{index} = {device}[ids]",
                    f"let pair_vs_{index} = v(s{index}g)",
                    f"let pair_gm_{index} = {device}[gm]",
                    f"let pair_gds_{index} = {device}[gds]",
                    f"print pair_id_{index} pair_vs_{index} pair_gm_{index} pair_gds_{index}"]
    for index, _ in enumerate(RPPD_LENGTHS):
        control += [f"let rppd_r_{index} = -{RPPD_VOLTS:g} / i(vr{index})",
                    f"print rppd_r_{index}"]
    for index, _ in enumerate(MIRROR_UA):
        control += [f"let mirror_vgs_{index} = v(u{index})", f"print mirror_vgs_{index}"]

    # admittance at the carrier, current into each terminal
    control += [f"ac lin 1 {FREQ_HZ:g} {FREQ_HZ:g}", f"let omega = 2 * pi * {FREQ_HZ:g}"]
    for index, _ in enumerate(PAIR_UA_PER_UM):
        control += [f"let pair_cgg_{index} = imag(-i(vg{index}g)) / omega",
                    f"let pair_cdd_{index} = imag(-i(vd{index}d)) / omega",
                    f"let pair_cgd_{index} = -imag(-i(vg{index}d)) / omega",
                    f"let pair_cdg_{index} = -imag(-i(vd{index}g)) / omega",
                    f"print pair_cgg_{index} pair_cdd_{index} pair_cgd_{index} pair_cdg_{index}"]
    control += [".endc", ".end"]
    return "\n".join(lines + [""] + control) + "\n"


# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------
def value(values, name, positive=True, deck="unit"):
    """One printed value; a missing, infinite or (where positive) unphysical one fails."""
    if name not in values:
        raise ngspice.SimulationError(f"{deck} deck did not print {name}")
    found = values[name]
    if not math.isfinite(found) or (positive and found <= 0):
        raise ngspice.SimulationError(f"{deck} deck printed {name} = {found!r}")
    return found



def parse(values, sizes):
    """Unit tables from the printed values. A missing or unphysical value fails."""
    pair = {key: [] for key in ("id_a", "vs_v", "gm_s", "gds_s", "gm_id",
                                "cgg_f", "cdd_f", "cgd_f", "cdg_f")}
    for index, density in enumerate(PAIR_UA_PER_UM):
        current = value(values, f"pair_id_{index}")
        expected = PAIR_FINGERS * density * sizes.pair_finger_um * 1e-6
        if abs(current - expected) > 1e-3 * expected:
            raise ngspice.SimulationError(
                f"pair finger {index} carries {current:.4g} A, expected {expected:.4g} A")
        pair["id_a"].append(current / PAIR_FINGERS)
        pair["vs_v"].append(value(values, f"pair_vs_{index}", positive=False))
        pair["gm_s"].append(value(values, f"pair_gm_{index}") / PAIR_FINGERS)
        pair["gds_s"].append(value(values, f"pair_gds_{index}") / PAIR_FINGERS)
        pair["gm_id"].append(pair["gm_s"][-1] / pair["id_a"][-1])
        pair["cgg_f"].append(value(values, f"pair_cgg_{index}") / PAIR_FINGERS)
        pair["cdd_f"].append(value(values, f"pair_cdd_{index}") / PAIR_FINGERS)
        pair["cgd_f"].append(value(values, f"pair_cgd_{index}") / PAIR_FINGERS)
        pair["cdg_f"].append(value(values, f"pair_cdg_{index}") / PAIR_FINGERS)

    # R = sheet x l / w + both ends
    short, long = (value(values, f"rppd_r_{index}") for index in range(2))
    sheet = (long - short) / (RPPD_LENGTHS[1] - RPPD_LENGTHS[0]) * sizes.rppd_w_um
    end = short - sheet * RPPD_LENGTHS[0] / sizes.rppd_w_um
    if sheet <= 0:
        raise ngspice.SimulationError(f"rppd sheet resistance {sheet:.4g} ohm is not positive")
    rppd = {"w_um": sizes.rppd_w_um, "lengths_um": list(RPPD_LENGTHS), "r_ohm": [short, long],
            "volts": RPPD_VOLTS, "sheet_ohm": sheet, "end_ohm": end}

    mirror = {"id_a": [current * 1e-6 for current in MIRROR_UA],
              "vgs_v": [value(values, f"mirror_vgs_{index}") for index in range(len(MIRROR_UA))]}
    return {"pair": pair, "rppd": rppd, "mirror": mirror}


# ------------------------------------------------------------------------------
# Characterisation
# ------------------------------------------------------------------------------
def _read(stored):
    """A cached table, or None when it is missing or unreadable."""
    found = read_table(stored, TABLES)
    if found is None or any(not isinstance(found[key], dict) for key in TABLES):
        return None
    return found


def characterise(sizes, corner, folder, cache=CACHE):
    """Unit tables at one corner, from the cache when the key matches."""
    global runs
    kit = kit_version()
    key = cache_key(sizes, corner, kit)
    cache = Path(cache)
    stored = cache / f"{corner.name}-{key}.json"
    found = _read(stored)
    if found is not None:
        return found

    values = ngspice.run(deck(sizes, corner), Path(folder) / corner.name, "units")
    with _lock:
        runs += 1
    result = {"corner": dataclasses.asdict(corner), "sizes": dataclasses.asdict(sizes),
              "kit": kit, **parse(values, sizes)}
    store(stored, result, indent=1)
    return result


def read_table(stored, tables):
    """A cached table holding every key of tables, or None when it is missing
    or unreadable."""
    try:
        found = json.loads(Path(stored).read_text())
    except (OSError, ValueError):
        return None
    if not isinstance(found, dict) or any(key not in found for key in tables):
        return None
    return found


def lookup(cache, own, name, tables):
    """A cached table by file name in cache, or else in the project's own
    cache own. The name carries a key of the sizes, corner, kit and decks, so
    an entry of the project's cache serves any build folder."""
    found = read_table(Path(cache) / name, tables)
    if found is None and Path(cache).resolve() != Path(own).resolve():
        found = read_table(Path(own) / name, tables)
    return found


def store(stored, result, indent=None):
    """Write then rename, so that a reader on another worker never sees half a file."""
    stored.parent.mkdir(parents=True, exist_ok=True)
    partial = stored.with_suffix(f".{os.getpid()}.{threading.get_ident()}.tmp")
    partial.write_text(json.dumps(result, indent=indent) + "\n")
    partial.replace(stored)


def by_corner(function, corners, *arguments):
    """function(*arguments[:1], corner, *arguments[1:]) at every corner side by
    side, by corner name."""
    corners = list(corners)
    workers = max(1, min(len(corners), os.cpu_count() or 1))
    first, rest = arguments[:1], arguments[1:]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(function, *first, corner, *rest) for corner in corners]
        results = [future.result() for future in futures]
    return {corner.name: result for corner, result in zip(corners, results)}


def characterise_all(sizes, corners, folder, cache=CACHE):
    """Unit tables by corner name, one ngspice run per corner side by side."""
    return by_corner(characterise, corners, sizes, folder, cache)


# ------------------------------------------------------------------------------
# Look-ups
# ------------------------------------------------------------------------------
def _interpolate(currents, values, current, what):
    """Linear in log current between the sweep points, refused outside them."""
    low, high = currents[0], currents[-1]
    if not math.isfinite(current) or current < low * (1 - 1e-9) or current > high * (1 + 1e-9):
        raise ValueError(f"{what} at {current:.4g} A is outside the characterised "
                         f"{low:.4g} to {high:.4g} A")
    logs = [math.log(value) for value in currents]
    point = math.log(min(max(current, low), high))
    for index in range(len(logs) - 1):
        if point <= logs[index + 1]:
            share = (point - logs[index]) / (logs[index + 1] - logs[index])
            return values[index] + share * (values[index + 1] - values[index])
    return values[-1]


def pair_at(unit, current_a):
    """One pair finger carrying current_a: gm, gds, tail level and capacitances."""
    table = unit["pair"]
    currents = table["id_a"]
    gm_id = _interpolate(currents, table["gm_id"], current_a, "pair finger")
    return {
        "id_a":  current_a,
        "gm_id": gm_id,
        "gm_s":  gm_id * current_a,
        "gds_s": _interpolate(currents, table["gds_s"], current_a, "pair finger"),
        "vs_v":  _interpolate(currents, table["vs_v"], current_a, "pair finger"),
        "cgg_f": _interpolate(currents, table["cgg_f"], current_a, "pair finger"),
        "cdd_f": _interpolate(currents, table["cdd_f"], current_a, "pair finger"),
        "cgd_f": _interpolate(currents, table["cgd_f"], current_a, "pair finger"),
        "cdg_f": _interpolate(currents, table["cdg_f"], current_a, "pair finger"),
    }


def mirror_vgs(unit, current_a):
    table = unit["mirror"]
    return _interpolate(table["id_a"], table["vgs_v"], current_a, "mirror unit")


def rppd_ohm(unit, length_um):
    table = unit["rppd"]
    return table["sheet_ohm"] * length_um / table["w_um"] + table["end_ohm"]
