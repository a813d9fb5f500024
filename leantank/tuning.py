# ------------------------------------------------------------------------------
# tuning.py    varactor arrays, levels, KVCO and capacitance span
# ------------------------------------------------------------------------------
import itertools
import math

import numpy

from .spec import SpecError

# ------------------------------------------------------------------------------
# Targets
# ------------------------------------------------------------------------------
KVCO_TARGET_PCT  = 28.0      # inside the 30% row
KVCO_LIMIT_PCT   = 30.0
FORWARD_MAX_V    = 0.30      # channel over n-well, where the junction starts to load the tank
PEAK_MAX_V       = 1.50      # gate to channel of the 1.2 V varactor
Q_VAR_MIN        = 100.0     # each array at its least capacitance, every corner
FLAT_MHZ_PER_V   = 1.0
FLAT_FIGURE      = 999.0

# ------------------------------------------------------------------------------
# Choices
# ------------------------------------------------------------------------------
ARRAYS           = (2, 3, 4)
LEVEL_STEP_V     = 0.05
LEVEL_LEAST_V    = 0.60
HEADROOM_V       = 0.05      # greatest level under VDD at typical
LEVEL_GAP_V      = 0.10      # least spacing of two levels
WEIGHTS          = (1.0, 1.5, 2.0)     # unit count of the top array over the others
VCTRL_KVCO       = tuple(round(0.3 + 0.1 * step, 2) for step in range(7))
VCTRL_ENDS       = (0.2, 1.0)
VCTRL_ALL        = VCTRL_ENDS[:1] + VCTRL_KVCO + VCTRL_ENDS[1:]
VCTRL_SWEEP      = tuple(round(0.2 + 0.05 * step, 2) for step in range(17))
RHIGH_W_UM       = 0.50
RHIGH_GRID_UM    = 0.01
RHIGH_MAX_UM     = 150.0
RHIGH_MIN_UM     = 5.0
BIAS_FREQ_HZ     = 2.45e9


class TuningError(SpecError):
    pass


# ------------------------------------------------------------------------------
# KVCO figure
# ------------------------------------------------------------------------------
def kvco_dev_pct(freqs_hz, step_v=0.1):
    """Largest deviation of each step's KVCO from the mean over the sweep, in
    percent; FLAT_FIGURE where the mean is under 1 MHz/V."""
    freqs = [float(value) for value in freqs_hz]
    if len(freqs) < 2 or not all(math.isfinite(value) and value > 0 for value in freqs):
        raise ValueError(f"kvco_dev_pct needs two or more positive frequencies, got {freqs_hz!r}")
    mean = (freqs[-1] - freqs[0]) / (step_v * (len(freqs) - 1))
    if mean < FLAT_MHZ_PER_V * 1e6:
        return FLAT_FIGURE
    steps = [(freqs[index + 1] - freqs[index]) / step_v for index in range(len(freqs) - 1)]
    return max(abs(value - mean) / mean * 100 for value in steps)


def frequency_hz(l_diff_h, node_f):
    return 1 / (2 * math.pi * numpy.sqrt(l_diff_h / 2 * numpy.asarray(node_f)))


# ------------------------------------------------------------------------------
# Unit tables
# ------------------------------------------------------------------------------
class Unit:
    """One corner's varactor table as arrays, with interpolation over
    amplitude, level and VCTRL."""

    def __init__(self, table):
        self.vctrl = numpy.array(table["vctrl_v"])
        self.levels = numpy.array(table["levels_v"])
        self.amplitudes = numpy.array(table["amplitude_v"])
        self.corner = table["corner"]
        shape = (len(self.levels), len(self.vctrl))
        self.small_c = numpy.array(table["small"]["c_f"]).reshape(shape)
        self.small_g = numpy.array(table["small"]["g_s"]).reshape(shape)
        self.coupling = dict(zip((f"{side:g}" for side in table["coupling"]["side_um"]),
                                 table["coupling"]["c_f"]))
        self.rhigh = table["rhigh"]
        self.large = {}
        for side, rows in table["large"].items():
            if side not in self.coupling:
                raise ValueError(f"varactor table has a large-signal set for coupling {side} "
                                 "but no coupling capacitance")
            self.large[side] = {key: numpy.array([[row[key] for row in rows_at]
                                                  for rows_at in rows]).reshape(
                                    (len(self.amplitudes),) + shape)
                                for key in ("c_f", "vch_max", "vch_min")}

    def _along(self, grid, vctrl):
        """grid (levels x VCTRL) at shifted VCTRL, clamped to the sweep's ends."""
        return numpy.array([numpy.interp(vctrl, self.vctrl, row) for row in grid])

    def at_level(self, grid, level, vctrl):
        """grid at a level between two characterised ones: the C-V of each
        neighbour is shifted by the level difference, because the curve moves
        with its level, and the two are weighted by distance."""
        vctrl = numpy.asarray(vctrl, dtype=float)
        if not self.levels[0] - 1e-9 <= level <= self.levels[-1] + 1e-9:
            raise ValueError(f"level {level:.3f} V is outside the characterised "
                             f"{self.levels[0]:g} to {self.levels[-1]:g} V")
        index = min(int(numpy.searchsorted(self.levels, level + 1e-9)) - 1, len(self.levels) - 2)
        index = max(index, 0)
        low, high = self.levels[index], self.levels[index + 1]
        share = (level - low) / (high - low)
        below = numpy.interp(vctrl - (level - low), self.vctrl, grid[index])
        above = numpy.interp(vctrl + (high - level), self.vctrl, grid[index + 1])
        return (1 - share) * below + share * above

    def small_tank_c(self, side, level, vctrl):
        """Small-signal capacitance at the tank node: channel C in series with the coupling."""
        channel = self.at_level(self.small_c, level, vctrl)
        coupling = self.coupling[side]
        return channel * coupling / (channel + coupling)

    def large_c(self, side, amplitude, level, vctrl, key="c_f"):
        """Large-signal value per unit at a tank-node amplitude, linear between
        the characterised amplitudes; under the least one the small-signal
        capacitance stands at zero amplitude."""
        if side not in self.large:
            raise ValueError(f"no large-signal table for coupling {side}")
        if not 0 <= amplitude <= self.amplitudes[-1] + 1e-9:
            raise ValueError(f"amplitude {amplitude:.3f} V is outside the characterised "
                             f"0 to {self.amplitudes[-1]:g} V")
        table = self.large[side][key]
        index = int(numpy.searchsorted(self.amplitudes, amplitude))
        if index == 0:
            upper = self.at_level(table[0], level, vctrl)
            if key == "c_f":
                lower = self.small_tank_c(side, level, vctrl)
            else:
                lower = numpy.full_like(upper, level, dtype=float)
            share = amplitude / self.amplitudes[0]
            return (1 - share) * lower + share * upper
        index = min(index, len(self.amplitudes) - 1)
        low, high = self.amplitudes[index - 1], self.amplitudes[index]
        share = (amplitude - low) / (high - low)
        return (1 - share) * self.at_level(table[index - 1], level, vctrl) + \
            share * self.at_level(table[index], level, vctrl)

    def offset_v(self, level):
        """Level less the VCTRL at the middle of the small-signal C-V."""
        curve = self.at_level(self.small_c, level, self.vctrl)
        middle = (curve.max() + curve.min()) / 2
        for index in range(len(curve) - 1):
            if curve[index] >= middle > curve[index + 1]:
                share = (curve[index] - middle) / (curve[index] - curve[index + 1])
                return level - (self.vctrl[index] + share * (self.vctrl[index + 1] - self.vctrl[index]))
        raise ValueError(f"the C-V at level {level:.2f} V has no falling middle")

    def rhigh_ohm(self, length_um):
        return self.rhigh["sheet_ohm"] * length_um / self.rhigh["w_um"] + self.rhigh["end_ohm"]

    def rhigh_admittance(self, length_um, freq_hz=BIAS_FREQ_HZ):
        """Admittance at one end of an rhigh with its other end grounded, at
        2.45 GHz: the kit's model spreads its capacitance along the body, so
        the loss there is well over 1 / R. Log-linear in length between the
        characterised lengths."""
        lengths = numpy.log(self.rhigh["l_um"])
        if not lengths[0] - 1e-9 <= math.log(length_um) <= lengths[-1] + 1e-9:
            raise ValueError(f"rhigh of {length_um:g} um is outside the characterised "
                             f"{self.rhigh['l_um'][0]:g} to {self.rhigh['l_um'][-1]:g} um")
        point = math.log(length_um)
        conductance = math.exp(numpy.interp(point, lengths, numpy.log(self.rhigh["g_s"])))
        capacitance = float(numpy.interp(point, lengths, self.rhigh["c_f"]))
        return conductance + 1j * 2 * math.pi * freq_hz * capacitance

    def rhigh_c_f(self, length_um):
        return self.rhigh_admittance(length_um).imag / (2 * math.pi * BIAS_FREQ_HZ)


# ------------------------------------------------------------------------------
# Arrangement
# ------------------------------------------------------------------------------
def level_grid(vdd_typical):
    top = vdd_typical - HEADROOM_V
    count = int(math.floor((top - LEVEL_LEAST_V) / LEVEL_STEP_V + 1e-9)) + 1
    return [round(LEVEL_LEAST_V + LEVEL_STEP_V * step, 3) for step in range(count)]


def tracked_levels(units_by_corner, levels, vdd_by_corner, reference="typical"):
    """Levels at each corner from an ideal replica on a divider tap: the tap
    scales with VDD and the replica's |VGS| follows the varactor's offset."""
    base = units_by_corner[reference]
    found = {}
    for name, unit in units_by_corner.items():
        scale = vdd_by_corner[name] / vdd_by_corner[reference]
        found[name] = [(level - base.offset_v(level)) * scale + unit.offset_v(level)
                       for level in levels]
    return found


def _arrays(levels, sides, weights):
    return [{"level_v": level, "coupling": side, "weight": weight}
            for level, side, weight in zip(levels, sides, weights)]


def array_c(unit, arrays, counts, amplitude, levels, vctrl):
    """Large-signal capacitance of every array on one tank node."""
    total = numpy.zeros(len(vctrl))
    for array, count, level in zip(arrays, counts, levels):
        total += count * unit.large_c(array["coupling"], amplitude, level, vctrl)
    return total


def kvco_case(varactor, plan_by_code, l_diff_h):
    """Worst KVCO deviation over the bank codes of one corner and amplitude.

    varactor holds the arrays' capacitance at VCTRL_ALL. Each code's fixed part
    is what brings the node to its planned total at VCTRL 1.0."""
    varactor = numpy.asarray(varactor)
    nodes = numpy.asarray(plan_by_code)[:, None] - varactor[-1] + varactor[None, 1:-1]
    freqs = frequency_hz(l_diff_h, nodes)
    step = VCTRL_KVCO[1] - VCTRL_KVCO[0]
    mean = (freqs[:, -1] - freqs[:, 0]) / (step * (freqs.shape[1] - 1))
    if numpy.any(mean < FLAT_MHZ_PER_V * 1e6):
        return FLAT_FIGURE
    steps = numpy.diff(freqs, axis=1) / step
    return float(numpy.max(numpy.abs(steps - mean[:, None]) / mean[:, None]) * 100)


def forward_bias_v(unit, arrays, amplitude, levels, vdd_v):
    """Greatest channel over n-well voltage of any array over VCTRL 0.2 to 1.0."""
    worst = -math.inf
    for array, level in zip(arrays, levels):
        peak = unit.large_c(array["coupling"], amplitude, level, VCTRL_SWEEP, key="vch_max")
        worst = max(worst, float(peak.max()) - vdd_v)
    return worst


def gate_peak_v(unit, arrays, amplitude, levels):
    """Greatest gate to channel voltage of any array over VCTRL 0.2 to 1.0."""
    sweep = numpy.array(VCTRL_SWEEP)
    worst = 0.0
    for array, level in zip(arrays, levels):
        high = unit.large_c(array["coupling"], amplitude, level, sweep, key="vch_max")
        low = unit.large_c(array["coupling"], amplitude, level, sweep, key="vch_min")
        worst = max(worst, float(numpy.max(high - sweep)), float(numpy.max(sweep - low)))
    return worst


# ------------------------------------------------------------------------------
# Choice of arrays and levels
# ------------------------------------------------------------------------------
REQUIRED = ("least over corners", "greatest over corners")


def cases(amplitudes):
    """(corner, end, amplitude) cases at which KVCO is predicted: each corner at
    its own least and greatest amplitude, and the typical corner at the least
    and the greatest over every corner, which the target must hold."""
    found = []
    for name, ends in amplitudes.items():
        found += [(name, "least", ends["least"]), (name, "greatest", ends["greatest"])]
    least = min(ends["least"] for ends in amplitudes.values())
    greatest = max(ends["greatest"] for ends in amplitudes.values())
    found += [("typical", REQUIRED[0], least), ("typical", REQUIRED[1], greatest)]
    return found


class Chooser:
    """Curves of every grid level at every case, so that a candidate costs sums."""

    def __init__(self, units_by_corner, vdd_by_corner, amplitudes, plan_totals, l_diff_h,
                 span_need_f, count_amplitude, shifts=None):
        self.units = units_by_corner
        self.vdd = vdd_by_corner
        self.amplitudes = amplitudes
        self.plan = plan_totals
        self.l_diff = l_diff_h
        self.span_need = span_need_f
        self.count_amplitude = count_amplitude
        self.grid = level_grid(vdd_by_corner["typical"])
        self.sides = list(units_by_corner["typical"].coupling)
        if shifts is None:
            tracked = tracked_levels(units_by_corner, self.grid, vdd_by_corner)
        else:
            tracked = {name: [level + shifts[name](level) for level in self.grid]
                       for name in units_by_corner}
        self.levels = {name: dict(zip(self.grid, values)) for name, values in tracked.items()}
        self.cases = cases(amplitudes)
        self.stress = {}
        self.curve = {}
        for name, _, amplitude in self.cases:
            for side in self.sides:
                for level in self.grid:
                    key = (name, amplitude, side, level)
                    if key not in self.curve:
                        self.curve[key] = self.units[name].large_c(
                            side, amplitude, self.levels[name][level], VCTRL_ALL)

    def _stress(self, name, array):
        """Junction forward bias and gate peak of one array at a corner's peak amplitude."""
        key = (name, array["coupling"], array["level_v"])
        if key not in self.stress:
            unit = self.units[name]
            level = [self.levels[name][array["level_v"]]]
            peak = self.amplitudes[name]["peak"]
            self.stress[key] = (forward_bias_v(unit, [array], peak, level, self.vdd[name]),
                                gate_peak_v(unit, [array], peak, level))
        return self.stress[key]

    def unit_span(self, array):
        key = ("span", array["coupling"], array["level_v"])
        if key not in self.stress:
            ends = self.units["typical"].large_c(array["coupling"], self.count_amplitude,
                                                 array["level_v"], VCTRL_ENDS)
            self.stress[key] = ends[0] - ends[1]
        return self.stress[key]

    def counts(self, arrays):
        span = sum(array["weight"] * self.unit_span(array) for array in arrays)
        if span <= 0:
            return None
        base = self.span_need / span
        return [max(1, round(base * array["weight"])) for array in arrays]

    def evaluate(self, arrays, counts=None):
        counts = counts or self.counts(arrays)
        if counts is None:
            return None
        found = {"arrays": arrays, "counts": counts, "kvco": [], "forward": {}, "gate": {}}
        for name, end, amplitude in self.cases:
            total = sum(count * self.curve[(name, amplitude, array["coupling"], array["level_v"])]
                        for array, count in zip(arrays, counts))
            found["kvco"].append({"corner": name, "end": end, "amplitude_v": amplitude,
                                  "required": end in REQUIRED,
                                  "kvco_dev_pct": kvco_case(total, self.plan[name], self.l_diff)})
        for name in self.units:
            found["forward"][name] = max(self._stress(name, array)[0] for array in arrays)
            found["gate"][name] = max(self._stress(name, array)[1] for array in arrays)
        found["kvco_dev_pct"] = max(case["kvco_dev_pct"] for case in found["kvco"])
        found["required_pct"] = max(case["kvco_dev_pct"] for case in found["kvco"]
                                    if case["required"])
        found["forward_v"] = max(found["forward"].values())
        found["gate_v"] = max(found["gate"].values())
        return found

    def candidates(self, count):
        for levels in itertools.combinations(self.grid, count):
            if any(high - low < LEVEL_GAP_V - 1e-9 for low, high in zip(levels, levels[1:])):
                continue
            for lower_side, top_side in itertools.product(self.sides, repeat=2):
                sides = [lower_side] * (count - 1) + [top_side]
                for weight in WEIGHTS:
                    yield _arrays(levels, sides, [1.0] * (count - 1) + [weight])

    def choose(self, previous=None):
        """Arrays and levels that hold the KVCO target at the least and the
        greatest amplitude over the corners, with the junction and the gate
        inside their targets. Two arrays are taken only where two also hold
        the target at every corner's own amplitudes; otherwise three or four,
        whichever has the least worst case over the corners. A previous
        arrangement that still holds is kept, so that the sizing settles."""
        if previous is not None:
            found = self.evaluate(previous)
            if found is not None and self._holds(found):
                return found

        best, closest = {}, None
        for count in ARRAYS:
            for arrays in self.candidates(count):
                found = self.evaluate(arrays)
                if found is None or not self._safe(found):
                    continue
                if closest is None or found["required_pct"] < closest["required_pct"]:
                    closest = found
                if found["required_pct"] > KVCO_TARGET_PCT:
                    continue
                if count not in best or found["kvco_dev_pct"] < best[count]["kvco_dev_pct"]:
                    best[count] = found

        two = best.get(ARRAYS[0])
        if two is not None and two["kvco_dev_pct"] <= KVCO_TARGET_PCT:
            return two
        more = [best[count] for count in ARRAYS[1:] if count in best]
        if more:
            return min(more, key=lambda found: found["kvco_dev_pct"])
        if two is not None:
            return two
        if closest is None:
            raise TuningError(f"forward_bias_v: no arrangement of {ARRAYS[0]} to {ARRAYS[-1]} "
                              f"arrays keeps the channel under {FORWARD_MAX_V:.2f} V over "
                              f"its n-well")
        worst = max((case for case in closest["kvco"] if case["required"]),
                    key=lambda case: case["kvco_dev_pct"])
        raise TuningError(f"kvco_dev_pct: the best arrangement ({describe(closest)}) gives "
                          f"{worst['kvco_dev_pct']:.1f}% at {worst['corner']}, "
                          f"{worst['end']} amplitude {worst['amplitude_v']:.3f} V, over the "
                          f"{KVCO_TARGET_PCT:g}% target")

    @staticmethod
    def _safe(found):
        return found["forward_v"] <= FORWARD_MAX_V and found["gate_v"] <= PEAK_MAX_V

    def _holds(self, found):
        return self._safe(found) and found["required_pct"] <= KVCO_TARGET_PCT


def describe(found):
    return ", ".join(f"{count} units at {array['level_v']:.2f} V through {array['coupling']} um"
                     for array, count in zip(found["arrays"], found["counts"]))


# ------------------------------------------------------------------------------
# Small signal: span, loss and bias resistors
# ------------------------------------------------------------------------------
def array_admittance(unit, array, count, level, vctrl, length_um, freq_hz=BIAS_FREQ_HZ):
    """Admittance at the tank node of one array side: the units' channels with
    the bias resistor's own admittance, through the coupling units."""
    omega = 2 * math.pi * freq_hz
    channel_c = float(unit.at_level(unit.small_c, level, [vctrl])[0])
    channel_g = float(unit.at_level(unit.small_g, level, [vctrl])[0])
    channel = count * (channel_g + 1j * omega * channel_c) + unit.rhigh_admittance(length_um)
    coupling = 1j * omega * count * unit.coupling[array["coupling"]]
    return coupling * channel / (coupling + channel)


def quality(admittance):
    return admittance.imag / admittance.real


def bias_length_um(units_by_corner, levels_by_corner, array, count, index):
    """Shortest rhigh that holds Q_VAR_MIN at VCTRL 1.0 at every corner. Where
    no length does, because the resistor's own loss sets a floor that a small
    array cannot rise above, the length of the greatest Q is taken; its loss
    is carried into Rp all the same."""
    def least_q(length):
        return min(quality(array_admittance(unit, array, count, levels_by_corner[name][index],
                                            VCTRL_ENDS[1], length))
                   for name, unit in units_by_corner.items())

    low, high = RHIGH_MIN_UM, RHIGH_MAX_UM
    if least_q(high) < Q_VAR_MIN:
        steps = int((RHIGH_MAX_UM - RHIGH_MIN_UM) / 1.0)
        lengths = [RHIGH_MIN_UM + step * (RHIGH_MAX_UM - RHIGH_MIN_UM) / steps
                   for step in range(steps + 1)]
        return round(max(lengths, key=least_q), 2)
    if least_q(low) >= Q_VAR_MIN:
        return low
    while high - low > RHIGH_GRID_UM:
        middle = (low + high) / 2
        if least_q(middle) >= Q_VAR_MIN:
            high = middle
        else:
            low = middle
    return round(math.ceil(high / RHIGH_GRID_UM - 1e-9) * RHIGH_GRID_UM, 2)


def span_f(unit, arrays, counts, levels, lengths):
    """Small-signal span on one tank node from VCTRL 0.2 to 1.0 V: each end of
    each array in series with its coupling, the two ends subtracted."""
    ends = []
    for vctrl in VCTRL_ENDS:
        total = 0.0
        for array, count, level, length in zip(arrays, counts, levels, lengths):
            channel = count * float(unit.at_level(unit.small_c, level, [vctrl])[0]) \
                + unit.rhigh_c_f(length)
            coupling = count * unit.coupling[array["coupling"]]
            total += channel * coupling / (channel + coupling)
        ends.append(total)
    return {"c_low_ff": ends[0] * 1e15, "c_high_ff": ends[1] * 1e15,
            "span_ff": (ends[0] - ends[1]) * 1e15}


# ------------------------------------------------------------------------------
# Tuning cell
# ------------------------------------------------------------------------------
class Tune:
    """The sized arrays at every corner's simulated levels."""

    def __init__(self, units_by_corner, arrays, counts, lengths, levels_by_corner):
        self.units = units_by_corner
        self.arrays = arrays
        self.counts = counts
        self.lengths = lengths
        self.levels = levels_by_corner

    def cvar_f(self, corner, vctrl, amplitude):
        """Large-signal capacitance of every array on one tank node."""
        return float(array_c(self.units[corner], self.arrays, self.counts, amplitude,
                             self.levels[corner], [vctrl])[0])

    def admittance(self, corner, vctrl, freq_hz):
        unit = self.units[corner]
        return sum(array_admittance(unit, array, count, level, vctrl, length, freq_hz)
                   for array, count, level, length in zip(self.arrays, self.counts,
                                                          self.levels[corner], self.lengths))

    def rp_ohm(self, corner, vctrl, freq_hz):
        """Differential parallel resistance of the arrays, small signal."""
        return 2 / self.admittance(corner, vctrl, freq_hz).real

    def q(self, corner, vctrl, freq_hz=BIAS_FREQ_HZ):
        return quality(self.admittance(corner, vctrl, freq_hz))

    def span(self, corner):
        return span_f(self.units[corner], self.arrays, self.counts, self.levels[corner],
                      self.lengths)


def level_shifts(targets, generator):
    """Each corner's simulated level less its target, as a function of the target."""
    order = sorted(range(len(targets)), key=lambda index: targets[index])
    xs = [targets[index] for index in order]
    shifts = {}
    for name, row in generator["corners"].items():
        ys = [row["levels_v"][index] - targets[index] for index in order]
        shifts[name] = (lambda level, xs=xs, ys=ys: float(numpy.interp(level, xs, ys)))
    return shifts


def size_tune(units_by_corner, vdd_by_corner, amplitudes, plan_totals, l_diff_h, span_need_f,
              count_amplitude, make_generator, previous=None, shifts=None, rounds=3):
    """Arrays, levels, generator and bias resistors. make_generator(levels)
    returns the generator sized for those levels with its levels at every corner."""
    for _ in range(rounds):
        chooser = Chooser(units_by_corner, vdd_by_corner, amplitudes, plan_totals, l_diff_h,
                          span_need_f, count_amplitude, shifts)
        chosen = chooser.choose(previous)
        targets = [array["level_v"] for array in chosen["arrays"]]
        generator = make_generator(targets)
        shifts = level_shifts(targets, generator)
        checked = Chooser(units_by_corner, vdd_by_corner, amplitudes, plan_totals, l_diff_h,
                          span_need_f, count_amplitude, shifts).evaluate(
                              chosen["arrays"], chosen["counts"])
        if checked["required_pct"] <= KVCO_TARGET_PCT and checked["forward_v"] <= FORWARD_MAX_V \
                and checked["gate_v"] <= PEAK_MAX_V:
            break
    else:
        raise TuningError(f"kvco_dev_pct: {checked['required_pct']:.1f}% with the generator's "
                          f"own levels ({describe(checked)}), forward bias "
                          f"{checked['forward_v']:.2f} V, after {rounds} rounds")

    levels = {name: list(row["levels_v"]) for name, row in generator["corners"].items()}
    lengths = [bias_length_um(units_by_corner, levels, array, count, index)
               for index, (array, count) in enumerate(zip(checked["arrays"], checked["counts"]))]
    tune = Tune(units_by_corner, checked["arrays"], checked["counts"], lengths, levels)
    return tune, generator, checked, shifts
