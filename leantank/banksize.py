# ------------------------------------------------------------------------------
# banksize.py    bank LSB, switch width and fixed capacitance
# ------------------------------------------------------------------------------
import math

import numpy

from . import subbands
from .spec import SpecError

# ------------------------------------------------------------------------------
# Targets and choices
# ------------------------------------------------------------------------------
Q_BANK_MIN      = 40.0      # each set bit, every corner, 2.45 GHz
OVERLAP_MIN_MHZ = 10.0      # neighbouring codes' sub-bands, every corner
PEAK_MAX_V      = 1.50      # off switch node to gate and to bulk
FORWARD_MAX_V   = 0.30      # off switch node under its p-substrate
UNITS_MAX       = 8         # LSB units a side
SWITCH_STEP_UM  = 2.0       # switch width per unit, on whole fingers
FIXED_MAX_UM    = 70.0      # side of one fixed MIM unit
FIXED_MIN_UM    = 4.0
MIM_AREA_F      = 1.5e-15   # per um2, typical
MIM_EDGE_F      = 40e-18    # per um of perimeter, typical
GRID_UM         = 0.005

# ------------------------------------------------------------------------------
# Estimates, until the bank's plates and wiring are extracted
# ------------------------------------------------------------------------------
PLATE_FF        = 3.0       # bottom plate of one bank unit on its tank node
WIRING_FF       = 12.0      # each bit's wiring on each tank node
CELL_FF         = 130.0     # the tuning cell's tank buses and array groups, each node

ESTIMATES = {
    "plate_ff":  "3 fF a bank unit on its tank node for its Metal5 plate and the bus it "
                 "lengthens, which the kit's cap_cmim model leaves out (Magic found 2.7 to "
                 "2.9 fF on the first drawn bank)",
    "wiring_ff": "12 fF a bit on each tank node for its switch's straps and risers (Magic "
                 "found 9.8 to 12.5 fF)",
    "cell_ff":   "130 fF on each tank node in differential mode for the tuning cell's "
                 "TopMetal2 tank buses, their risers and crossings and the array groups (Magic "
                 "found 90 and 58 fF to VSS on OSCP and OSCM and 45 fF between them, of which "
                 "the bank's own plates and wiring are counted apart)",
}

CODES = (0, 1, 2, 3)


class BankError(SpecError):
    pass


def bits_of(code):
    return (code & 1, code >> 1)


# ------------------------------------------------------------------------------
# Unit tables at a switch width
# ------------------------------------------------------------------------------
def unit_at(table, width_um):
    """One unit cell's node capacitance and differential conductance, set and
    clear, at a switch width inside the characterised ones."""
    widths = table["switch_um"]
    if not widths[0] - 1e-9 <= width_um <= widths[-1] + 1e-9:
        raise BankError(f"bank_switch_um: {width_um:g} um a unit is outside the characterised "
                        f"{widths[0]:g} to {widths[-1]:g} um")
    found = {}
    for state in ("on", "off"):
        found[state] = {key: float(numpy.interp(width_um, widths, table[state][key]))
                        for key in ("c_node_f", "g_diff_s")}
    found["vgs_v"] = float(numpy.interp(width_um, widths, table["on"]["vgs_v"]))
    return found


def q_on(table, width_um, freq_hz=2.45e9):
    cell = unit_at(table, width_um)["on"]
    return 2 * math.pi * freq_hz * cell["c_node_f"] / 2 / cell["g_diff_s"]


def switch_width(tables):
    """Least switch width a unit, on whole fingers, whose set bit holds
    Q_BANK_MIN at every corner."""
    widths = next(iter(tables.values()))["switch_um"]
    width = SWITCH_STEP_UM * math.ceil(widths[0] / SWITCH_STEP_UM - 1e-9)
    while width <= widths[-1] + 1e-9:
        if min(q_on(table, width) for table in tables.values()) >= Q_BANK_MIN:
            return width
        width += SWITCH_STEP_UM
    worst = min(q_on(table, widths[-1]) for table in tables.values())
    raise BankError(f"bank_q: {worst:.1f} with a {widths[-1]:g} um switch a unit is under "
                    f"{Q_BANK_MIN:g}")


def fixed_side(capacitance_f, scale=1.0):
    """Side and count of square MIM units that give capacitance_f differentially;
    none where it is under half of the least unit."""
    least = {"w_um": FIXED_MIN_UM, "l_um": FIXED_MIN_UM, "count": 1}
    if capacitance_f < fixed_f(least, scale) / 2:
        return dict(least, count=0)
    if capacitance_f < fixed_f(least, scale):
        return least
    count = 1
    while True:
        share = capacitance_f / count / scale
        side = (-4 * MIM_EDGE_F + math.sqrt(16 * MIM_EDGE_F ** 2 + 4 * MIM_AREA_F * share)) \
            / (2 * MIM_AREA_F)
        if side <= FIXED_MAX_UM:
            break
        count += 1
    side = round(round(side / GRID_UM) * GRID_UM, 3)
    return {"w_um": side, "l_um": side, "count": count}


def fixed_f(fixed, scale=1.0):
    """Differential capacitance of the fixed units."""
    side = fixed["w_um"]
    return fixed["count"] * scale * (MIM_AREA_F * side * fixed["l_um"]
                                     + MIM_EDGE_F * 2 * (side + fixed["l_um"]))


# ------------------------------------------------------------------------------
# The bank at every corner
# ------------------------------------------------------------------------------
class Bank:
    """The sized bank: units a bit, switch width a unit and the fixed units."""

    def __init__(self, tables, scales, lsb, width_um, fixed):
        self.tables = tables
        self.scales = scales
        self.units = (lsb, 2 * lsb)
        self.width_um = width_um
        self.fixed = fixed
        self.cells = {name: unit_at(table, width_um) for name, table in tables.items()}

    def c_f(self, corner, code):
        """Capacitance on each tank node for a code, the fixed units included."""
        cell = self.cells[corner]
        total = 2 * fixed_f(self.fixed, self.scales[corner]) + CELL_FF * 1e-15
        for units, bit in zip(self.units, bits_of(code)):
            state = "on" if bit else "off"
            total += units * (cell[state]["c_node_f"] + PLATE_FF * 1e-15) + WIRING_FF * 1e-15
        return total

    def rp_ohm(self, corner, code):
        """Differential parallel resistance of the bank for a code."""
        cell = self.cells[corner]
        conductance = sum(units * cell["on" if bit else "off"]["g_diff_s"]
                          for units, bit in zip(self.units, bits_of(code)))
        return 1 / conductance

    def q(self, corner, code, freq_hz=2.45e9):
        cell = self.cells[corner]
        capacitance = sum(units * cell["on" if bit else "off"]["c_node_f"] / 2
                          for units, bit in zip(self.units, bits_of(code)))
        return 2 * math.pi * freq_hz * capacitance * self.rp_ohm(corner, code)

    def peaks(self, corner, amplitude_v):
        """The clear switch node's greatest and least voltage at a tank-node
        amplitude; its gate and bulk sit at 0 V."""
        table = self.tables[corner]["peaks"]
        amplitudes = table["amplitude_v"]
        if not 0 <= amplitude_v <= amplitudes[-1] + 1e-9:
            raise BankError(f"bank peak: amplitude {amplitude_v:.3f} V is outside the "
                            f"characterised {amplitudes[-1]:g} V")
        points = [0.0] + list(amplitudes)
        level = self.tables[corner]["vbs_v"]
        top = float(numpy.interp(amplitude_v, points, [level] + table["node_max_v"]))
        bottom = float(numpy.interp(amplitude_v, points, [level] + table["node_min_v"]))
        return top, bottom

    def record(self, unit):
        """The bank's table in the sizing record, as the layout reads it."""
        bits = []
        for index, units in enumerate(self.units):
            width = units * self.width_um
            bits.append({"name": f"B{index}", "units": units,
                         "switch": {"w_um": width, "l_um": 0.13,
                                    "ng": round(width / SWITCH_STEP_UM)},
                         "bias": dict(next(iter(self.tables.values()))["bias"]),
                         "driver": {"nmos": {"w_um": 1.0, "l_um": 0.13, "ng": 1},
                                    "pmos": {"w_um": 2.0, "l_um": 0.13, "ng": 1}}})
        return {"unit": dict(unit), "bits": bits, "fixed": dict(self.fixed),
                "switch_um_a_unit": self.width_um}


def sub_bands(bank, corner, fixed_ff, cvar_at, l_diff_h):
    """(f at VCTRL 0.2, f at VCTRL 1.0) of every code in GHz at one corner.
    cvar_at(vctrl, b1) gives the arrays' capacitance on each node."""
    found = {}
    for code in CODES:
        ends = []
        for vctrl in (0.2, 1.0):
            node = fixed_ff * 1e-15 + bank.c_f(corner, code) + cvar_at(vctrl, code >> 1)
            ends.append(1 / (2 * math.pi * math.sqrt(l_diff_h / 2 * node)) / 1e9)
        found[code] = tuple(ends)
    return found


def band_figures(bank, corners_fixed, cvar_at, l_diff_h, low_ghz, high_ghz):
    """Sub-bands, overlaps and margins at every corner."""
    found = {}
    for corner, fixed_ff in corners_fixed.items():
        bands = sub_bands(bank, corner, fixed_ff, lambda vctrl, b1: cvar_at(corner, vctrl, b1),
                          l_diff_h)
        found[corner] = {"sub_bands_ghz": bands, "overlaps": subbands.overlaps(bands),
                         **subbands.margins(bands, low_ghz, high_ghz)}
    return found


def _worst(figures, low_ghz, high_ghz):
    """Worst margins of the whole tuning range at the band's ends, ignoring
    gaps between codes, and the least overlap, over the corners."""
    low = min((low_ghz - min(band[0] for band in row["sub_bands_ghz"].values())) * 1e3
              for row in figures.values())
    high = min((max(band[1] for band in row["sub_bands_ghz"].values()) - high_ghz) * 1e3
               for row in figures.values())
    overlap = min(item["overlap_mhz"] for row in figures.values() for item in row["overlaps"])
    return low, high, overlap


def size_bank(tables, scales, corners_fixed, cvar_at, l_diff_h, low_ghz, high_ghz, unit):
    """LSB units, switch width and fixed capacitance that cover the band at
    every corner with overlapping sub-bands. The fixed capacitance is found by
    bisection so that the worst margins at the band's two ends are equal."""
    width = switch_width(tables)
    best = None
    for lsb in range(1, UNITS_MAX + 1):
        def figures(capacitance):
            fixed = fixed_side(capacitance)
            bank = Bank(tables, scales, lsb, width, fixed)
            return bank, band_figures(bank, corners_fixed, cvar_at, l_diff_h, low_ghz, high_ghz)

        low, high = 1e-15, 5e-12
        for _ in range(60):
            middle = (low + high) / 2
            worst_low, worst_high, _ = _worst(figures(middle)[1], low_ghz, high_ghz)
            if worst_low < worst_high:
                low = middle
            else:
                high = middle
        bank, found = figures((low + high) / 2)
        worst_low, worst_high, overlap = _worst(found, low_ghz, high_ghz)
        if best is None or min(worst_low, worst_high, overlap) > min(best[2][:3]):
            best = (bank, found, (worst_low, worst_high, overlap))
        if overlap < OVERLAP_MIN_MHZ:
            break
        if worst_low >= 0 and worst_high >= 0:
            return bank, found
    bank, found, (worst_low, worst_high, overlap) = best
    if overlap < OVERLAP_MIN_MHZ:
        raise BankError(f"sub_band_overlap: {overlap:.0f} MHz with {bank.units[0]} LSB units of "
                        f"{unit['w_um']:g} x {unit['l_um']:g} um is under {OVERLAP_MIN_MHZ:g} MHz")
    figure = "cover_low_ghz" if worst_low < worst_high else "cover_high_ghz"
    raise BankError(f"{figure}: the band is missed by {-min(worst_low, worst_high):.0f} MHz at its "
                    f"{'low' if worst_low < worst_high else 'high'} end with {bank.units[0]} "
                    f"LSB units")
