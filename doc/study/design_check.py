# ------------------------------------------------------------------------------
# design_check.py    transient of the sized core against its predictions
# ------------------------------------------------------------------------------
import argparse
import json
import math
import re
import shlex
import sys
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from leantank import cli, corners, inductor, ngspice, spec as tank_spec

ROOT = Path(__file__).resolve().parent.parent.parent

# ------------------------------------------------------------------------------
# Measurement limits
# ------------------------------------------------------------------------------
PERIODS          = 20         # settled window, whole periods at the end of the record
SETTLE_TOLERANCE = 0.01       # envelope spread over the window, fraction of its mean
FLOOR_V          = 1e-3       # least settled differential peak counted as oscillation
HYSTERESIS_FLOOR = 1e-6       # V, zero-crossing arming level
HYSTERESIS_SHARE = 1e-4       # of the record's greatest differential magnitude
FIT_LOW          = 3.0        # growth fit from this multiple of the first peak
FIT_HIGH         = 0.05       # up to this share of the settled peak
FIT_WIDE         = 0.30       # second fit, into the compressing part of the rise
FIT_POINTS       = 4
MIN_ROWS         = 100

# The pair leaves its linear range near its overdrive, and at fast_cold the
# envelope's growth rate already falls at 50 mV differential, under 4% of the
# settled peak. The fit therefore ends at 5%, and a fit to 30% is printed
# beside it to show the compression.

COLUMNS    = ("time", "v(oscp)", "v(oscm)", "v(x1.tail)", "i(vdd)")
CORE_PORTS = {"VDD": "vdd", "VSS": "0", "PD": "pd", "B1": "b1", "OSCP": "oscp", "OSCM": "oscm"}
NEEDED     = ("itail_ma", "gm_ms", "gds_ms", "rp_ohm", "swing_vpp", "vgd_peak_v", "vds_peak_v",
              "cnm_ff", "vtail_v", "core_dc_ma")


class MeasurementError(ValueError):
    pass


class CheckError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Waveform
# ------------------------------------------------------------------------------
@dataclass
class Wave:
    time:   np.ndarray
    oscp:   np.ndarray
    oscm:   np.ndarray
    tail:   np.ndarray
    supply: np.ndarray        # current drawn from VDD, positive


def read_wave(path):
    """Waveform written by wrdata with wr_singlescale and wr_vecnames."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasurementError(f"{path}: {error.strerror or error}") from error
    if not lines:
        raise MeasurementError(f"{path}: empty")

    header = lines[0].split()
    if header != list(COLUMNS):
        raise MeasurementError(f"{path}: header {' '.join(header)!r}, "
                               f"expected {' '.join(COLUMNS)!r}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(COLUMNS):
            raise MeasurementError(f"{path}:{number}: {len(fields)} columns, "
                                   f"expected {len(COLUMNS)}")
        try:
            rows.append([float(value) for value in fields])
        except ValueError as error:
            raise MeasurementError(f"{path}:{number}: {error}") from error
    if len(rows) < MIN_ROWS:
        raise MeasurementError(f"{path}: {len(rows)} rows, at least {MIN_ROWS} needed")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: a value is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasurementError(f"{path}: time does not increase")
    return Wave(data[:, 0], data[:, 1], data[:, 2], data[:, 3], -data[:, 4])


# ------------------------------------------------------------------------------
# Crossings and envelope
# ------------------------------------------------------------------------------
def crossings(time, signal, hysteresis):
    """Zero crossings as (index, time, rising), each counted only after the
    signal has passed the hysteresis level on the side it leaves."""
    found = []
    state = 0
    change = None
    for index in range(1, len(signal)):
        if (signal[index - 1] < 0) != (signal[index] < 0):
            change = index
        if signal[index] > hysteresis and state != 1:
            if state == -1:
                found.append((change, _zero_time(time, signal, change), True))
            state = 1
        elif signal[index] < -hysteresis and state != -1:
            if state == 1:
                found.append((change, _zero_time(time, signal, change), False))
            state = -1
    return found


def _zero_time(time, signal, index):
    before, after = signal[index - 1], signal[index]
    return time[index - 1] + (time[index] - time[index - 1]) * before / (before - after)


def envelope(time, signal, found):
    """Greatest magnitude and its time in each half period between crossings."""
    times, peaks = [], []
    for (start, _, _), (stop, _, _) in zip(found, found[1:]):
        segment = np.abs(signal[start:stop])
        if len(segment) == 0:
            continue
        index = int(np.argmax(segment))
        times.append(time[start + index])
        peaks.append(segment[index])
    return np.array(times), np.array(peaks)


def greatest(peaks):
    """Device name and value of the greatest entry."""
    if not peaks:
        raise MeasurementError("no peaks to compare")
    name = max(peaks, key=peaks.get)
    return name, peaks[name]


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------
@dataclass
class Result:
    oscillates:        bool
    settled:           bool
    swing_vpp:         float
    freq_hz:           float | None
    freq_start_hz:     float | None
    supply_a:          float
    vtail_dc_v:        float
    vtail_mean_v:      float
    vgd_peak_v:        dict
    vds_peak_v:        dict
    vds_drain_v:       dict
    vds_tail_v:        dict
    vds_gate_v:        dict
    first_v:           float | None
    final_v:           float | None
    growth_per_s:      float | None
    growth_wide_per_s: float | None
    fit_points:        int
    settle_s:          float | None
    window_s:          tuple
    notes:             list = field(default_factory=list)


def measure(wave, start_s=0.0, fit_high=FIT_HIGH, fit_wide=FIT_WIDE):
    """Figures of one record from start_s (the kick) on.

    A record that does not oscillate gives a swing of 0 and no growth rate.
    One that still grows at its end but holds too few periods is refused.
    """
    keep = wave.time >= start_s
    time = wave.time[keep]
    if len(time) < MIN_ROWS:
        raise MeasurementError(f"{len(time)} samples after {start_s:g} s, "
                               f"at least {MIN_ROWS} needed")
    oscp, oscm, tail, supply = (wave.oscp[keep], wave.oscm[keep],
                                wave.tail[keep], wave.supply[keep])
    differential = oscp - oscm

    hysteresis = max(HYSTERESIS_FLOOR, HYSTERESIS_SHARE * float(np.max(np.abs(differential))))
    found = crossings(time, differential, hysteresis)
    peak_times, peaks = envelope(time, differential, found)
    rising = [moment for _, moment, up in found if up]
    notes = []

    # oscillation or not
    first = float(peaks[0]) if len(peaks) else None
    last = float(peaks[-1]) if len(peaks) else None
    oscillates = (len(peaks) >= 2 and last >= FLOOR_V
                  and last >= (1 - SETTLE_TOLERANCE) * first)
    if oscillates and len(rising) < PERIODS + 1:
        raise MeasurementError(f"record holds {max(len(rising) - 1, 0)} whole periods after "
                               f"the kick, {PERIODS} needed to judge the settled swing")

    # settled window
    if oscillates:
        window = (rising[-PERIODS - 1], rising[-1])
        freq = PERIODS / (window[1] - window[0])
    else:
        window = (time[-1] - (time[-1] - time[0]) / 4, time[-1])
        freq = None
        notes.append("does not oscillate")
    inside = (time >= window[0]) & (time <= window[1])
    if np.count_nonzero(inside) < 2:
        raise MeasurementError("settled window holds fewer than two samples")

    in_window = (peak_times >= window[0]) & (peak_times <= window[1])
    final = float(np.mean(peaks[in_window])) if oscillates and np.any(in_window) else None
    settled = True
    if oscillates:
        spread = float(np.ptp(peaks[in_window])) / final
        settled = spread <= SETTLE_TOLERANCE
        if not settled:
            notes.append(f"envelope spreads {spread * 100:.1f}% over the last {PERIODS} periods")

    # peaks over the window
    segment = {name: values[inside] for name, values in
               (("oscp", oscp), ("oscm", oscm), ("tail", tail))}
    vgd = {"XMA": float(np.max(segment["oscm"] - segment["oscp"])),
           "XMB": float(np.max(segment["oscp"] - segment["oscm"]))}
    vds, drain, source, gate = {}, {}, {}, {}
    for device, node, other in (("XMA", "oscp", "oscm"), ("XMB", "oscm", "oscp")):
        across = segment[node] - segment["tail"]
        index = int(np.argmax(across))
        vds[device] = float(across[index])
        drain[device] = float(segment[node][index])
        source[device] = float(segment["tail"][index])
        gate[device] = float(segment[other][index])

    span = time[inside]
    supply_mean = float(np.trapezoid(supply[inside], span) / (span[-1] - span[0]))
    tail_mean = float(np.trapezoid(tail[inside], span) / (span[-1] - span[0]))
    swing = float(np.ptp(differential[inside])) if oscillates else 0.0

    # growth and settling
    growth, wide, fitted, settle, start_freq = None, None, [], None, None
    if oscillates:
        growth, fitted = growth_rate(peak_times, peaks, first, final, fit_high)
        wide, _ = growth_rate(peak_times, peaks, first, final, fit_wide)
        if growth is None:
            notes.append(f"{len(fitted)} envelope points from {FIT_LOW:g}x the first peak to "
                         f"{fit_high:g} of the settled peak, {FIT_POINTS} needed for a growth rate")
        else:
            during = [moment for _, moment, _ in found if fitted[0] <= moment <= fitted[-1]]
            if len(during) >= 3:
                start_freq = (len(during) - 1) / (2 * (during[-1] - during[0]))
        settle = settle_time(peak_times, peaks, final)
        if settle is not None:
            settle -= start_s

    return Result(
        oscillates        = oscillates,
        settled           = settled,
        swing_vpp         = swing,
        freq_hz           = freq,
        freq_start_hz     = start_freq,
        supply_a          = supply_mean,
        vtail_dc_v        = float(wave.tail[0]),
        vtail_mean_v      = tail_mean,
        vgd_peak_v        = vgd,
        vds_peak_v        = vds,
        vds_drain_v       = drain,
        vds_tail_v        = source,
        vds_gate_v        = gate,
        first_v           = first,
        final_v           = final,
        growth_per_s      = growth,
        growth_wide_per_s = wide,
        fit_points        = len(fitted),
        settle_s          = settle,
        window_s          = window,
        notes             = notes,
    )


def growth_rate(peak_times, peaks, first, final, fit_high=FIT_HIGH):
    """Slope of ln(envelope) over the rise from FIT_LOW x first to fit_high x
    final, and the times of the envelope points it was fitted to."""
    low, high = FIT_LOW * first, fit_high * final
    times, values = [], []
    for moment, peak in zip(peak_times, peaks):
        if peak > high:
            break
        if peak >= low:
            times.append(float(moment))
            values.append(peak)
    if len(times) < FIT_POINTS:
        return None, times
    slope = np.polyfit(np.array(times), np.log(np.array(values)), 1)[0]
    return float(slope), times


def settle_time(peak_times, peaks, final):
    """First time the envelope reaches 90% of its settled value, interpolated in ln."""
    target = 0.9 * final
    above = np.nonzero(peaks >= target)[0]
    if len(above) == 0:
        return None
    index = int(above[0])
    if index == 0:
        return float(peak_times[0])
    before, after = peaks[index - 1], peaks[index]
    share = math.log(target / before) / math.log(after / before)
    return float(peak_times[index - 1] + share * (peak_times[index] - peak_times[index - 1]))


# ------------------------------------------------------------------------------
# Build inputs
# ------------------------------------------------------------------------------
def subckt_ports(text, name):
    for line in ngspice.logical_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            return words[2:]
    raise CheckError(f"no .subckt {name} line")


def spiral_of(text):
    """Spiral of the single inductor3 line in the spiral netlist."""
    lines = [line for line in ngspice.logical_lines(text)
             if line.split()[0].upper().startswith("X") and "inductor3" in line.split()]
    if len(lines) != 1:
        raise CheckError(f"spiral netlist holds {len(lines)} inductor3 lines, expected 1")
    sizes = {}
    for key, value in re.findall(r"(\w+)=(\S+)", lines[0]):
        number = re.fullmatch(r"([-+0-9.eE]+)(u?)", value)
        if number is None:
            raise CheckError(f"inductor3 {key}={value} is not in metres or um")
        sizes[key] = float(number.group(1)) * (1e-6 if number.group(2) else 1.0)
    for key in ("w", "s", "d", "nr_r"):
        if key not in sizes:
            raise CheckError(f"inductor3 line has no {key}: {lines[0]}")
    turns = int(sizes["nr_r"])
    width, space, inner = (sizes[key] * 1e6 for key in ("w", "s", "d"))
    outer = inner + 2 * turns * width + 2 * (turns - 1) * space
    return inductor.Spiral(round(outer, 6), turns, round(width, 6), round(space, 6))


@dataclass
class Build:
    folder:   Path
    record:   dict
    core:     str
    spiral:   str
    model:    str
    ports:    list
    geometry: inductor.Spiral


def load_build(folder, spec_path):
    folder = Path(folder)
    spec = tank_spec.load(spec_path)
    try:
        record = json.loads((folder / "sizing.json").read_text())
        core = (folder / "leantank_core.spice").read_text()
        spiral = (folder / "leantank_spiral.spice").read_text()
        model = (ROOT / "models" / "inductor3.lib").read_text()
    except (OSError, ValueError) as error:
        raise CheckError(f"{folder}: {error}; rebuild with make build") from error
    if record.get("spec_digest") != cli.digest(spec):
        raise CheckError(f"{folder / 'sizing.json'} was not sized from {spec_path}; "
                         "rebuild with make build")

    geometry = spiral_of(spiral)
    drawn = spec.inductor
    if (geometry.outer_um, geometry.turns, geometry.width_um, geometry.space_um) != \
            (drawn.outer_um, drawn.turns, drawn.width_um, drawn.space_um):
        raise CheckError(f"spiral netlist {geometry} differs from {spec_path} {drawn}")

    ports = subckt_ports(core, "leantank_core")
    unknown = [port for port in ports if port not in CORE_PORTS]
    if unknown:
        raise CheckError(f"leantank_core port {unknown[0]} is not known to this check")
    subckt_ports(spiral, "leantank_spiral")
    return Build(folder, record, core, spiral, model, ports, geometry), spec


def prediction(record, corner):
    row = record.get("predictions", {}).get(corner)
    if row is None:
        raise CheckError(f"sizing record has no prediction at {corner}")
    for key in NEEDED:
        value = row.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value):
            raise CheckError(f"sizing record at {corner}: {key} missing or not a number; "
                             "rebuild with make build")
    return row


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
@dataclass
class Setup:
    corner:     corners.Corner
    c_tune_f:   float
    r_tune_ohm: float
    load_f:     float
    c_sub_f:    float
    l_diff_h:   float
    freq_hz:    float         # design frequency of the tank
    q_tune:     float
    b1:         int
    step_s:     float
    stop_s:     float
    kick_c:     float
    kick_at_s:  float = 0.1e-9
    kick_for_s: float = 50e-12
    note:       str = ""
    route_ohm:  float = 0.0       # each side, between the spiral and the core
    wiring_f:   float = 0.0       # each node
    in_rp:      bool = False      # the prediction's Rp already holds the stand-in's loss
    setting:    str = ""


def setup(build, corner, row, c_tune_ff, freq_ghz, q_tune, b1, load_ff, stop_ns, kick_fc,
          step_ps):
    l_diff = inductor.inductance_h(build.geometry)
    load = load_ff * 1e-15
    cnm = row["cnm_ff"] * 1e-15
    # The deck holds the spiral's substrate branch, so its capacitance at the
    # target frequency is taken off the tuning capacitance.
    if freq_ghz is not None:
        freq = freq_ghz * 1e9
        c_sub = inductor.model(build.geometry, corner, freq).c_sub_f
        c_tune = 2 / (l_diff * (2 * math.pi * freq) ** 2) - cnm - load - c_sub
    else:
        c_sub = inductor.model(build.geometry, corner).c_sub_f
        c_tune = c_tune_ff * 1e-15
        freq = 1 / (2 * math.pi * math.sqrt(l_diff / 2 * (c_tune + cnm + load + c_sub)))
    if not c_tune > 0:
        raise CheckError(f"no tuning capacitance left for {freq / 1e9:.3f} GHz at {corner.name}")
    if not q_tune > 0:
        raise CheckError(f"tuning Q must be positive, got {q_tune!r}")
    if b1 and "B1" not in build.ports:
        raise CheckError("--b1 1 given, but leantank_core has no B1 port")

    step = step_ps * 1e-12 if step_ps else round(1 / (100 * freq) / 1e-14) * 1e-14
    return Setup(corner, c_tune, q_tune / (2 * math.pi * freq * c_tune), load, c_sub, l_diff,
                 freq, q_tune, b1, step, stop_ns * 1e-9, kick_fc * 1e-15)


def deck(build, run):
    corner = run.corner
    nets = " ".join(CORE_PORTS[port] for port in build.ports)
    kick = run.kick_c / run.kick_for_s
    lines = [
        f"* design check of leantank_core at {corner.name}",
        ngspice.corner_header(corner),
        "",
        build.core.strip(),
        "",
        build.spiral.strip(),
        "",
        build.model.strip(),
        "",
        "VDD   vdd  0 {vdd}",
        "VPD   pd   0 0",
    ]
    if "B1" in build.ports:
        lines.append(f"VB1   b1   0 {corner.vdd * run.b1:g}")
    lines += [
        f"X1    {nets} leantank_core",
    ]
    if run.route_ohm > 0:
        lines += [
            "X2    vdd 0 lp lm leantank_spiral",
            "* tank routes and core wiring, as the sizing estimates them",
            f"RRP   lp   oscp {run.route_ohm:.6g}",
            f"RRM   lm   oscm {run.route_ohm:.6g}",
            f"CWP   oscp 0    {run.wiring_f:.6g}",
            f"CWM   oscm 0    {run.wiring_f:.6g}",
        ]
    else:
        lines.append("X2    vdd 0 oscp oscm leantank_spiral")
    lines += [
        "",
        "* tuning capacitor stand-in and load",
        "* The loss resistors return to VDD, so that they carry no DC current.",
        f"CTP   oscp 0    {run.c_tune_f:.6g}",
        f"CTM   oscm 0    {run.c_tune_f:.6g}",
        f"RTP   oscp vdd  {run.r_tune_ohm:.6g}",
        f"RTM   oscm vdd  {run.r_tune_ohm:.6g}",
        f"CLP   oscp 0    {run.load_f:.6g}",
        f"CLM   oscm 0    {run.load_f:.6g}",
        "",
        "* differential kick",
        f"IK    oscm oscp pulse(0 {kick:.6g} {run.kick_at_s:.6g} 1p 1p "
        f"{run.kick_for_s - 1e-12:.6g})",
        "",
        ".control",
        "set num_threads=1",
        f"tran {run.step_s:.6g} {run.stop_s:.6g} 0 {run.step_s:.6g}",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata wave.txt v(oscp) v(oscm) v(x1.tail) i(vdd)",
        "let points = length(time)",
        "print points",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def setting_setup(build, corner, name, load_ff, stop_ns, kick_fc, step_ps):
    """A run at one tuning setting of the sizing record, with its estimates.
    The tuning capacitance's stand-in takes the setting's own tuning loss."""
    prediction_row = prediction(build.record, corner.name)
    settings = prediction_row.get("settings")
    if not isinstance(settings, dict) or name not in settings:
        raise CheckError(f"sizing record has no setting {name} at {corner.name}")
    row = {**prediction_row, **settings[name]}
    estimates = build.record.get("estimates", {})
    try:
        route = float(estimates["route_ohm"])
        wiring = float(estimates["wiring_ff"]) * 1e-15
        c_tune = float(row["c_tune_ff"]) * 1e-15
        freq = float(row["freq_ghz"]) * 1e9
        q_tune = 2 * math.pi * freq * c_tune * float(row["rp_tune_ohm"]) / 2
        b1 = int(row["b1"])
    except (KeyError, TypeError, ValueError) as error:
        raise CheckError(f"sizing record at {corner.name} {name}: {error}; "
                         "rebuild with make build") from error
    if b1 and "B1" not in build.ports:
        raise CheckError(f"{name} needs B1 high, but leantank_core has no B1 port")
    l_diff = inductor.inductance_h(build.geometry)
    c_sub = inductor.model(build.geometry, corner, freq).c_sub_f
    step = step_ps * 1e-12 if step_ps else round(1 / (100 * freq) / 1e-14) * 1e-14
    run = Setup(corner, c_tune, q_tune / (2 * math.pi * freq * c_tune), load_ff * 1e-15, c_sub,
                l_diff, freq, q_tune, b1, step, stop_ns * 1e-9, kick_fc * 1e-15,
                route_ohm=route, wiring_f=wiring, in_rp=True, setting=name)
    return run, row


def summary(checks):
    """One line a check: swing, current, peaks and growth beside the predictions."""
    head = (f"{'corner':<10} {'setting':<8} {'f GHz':>6} {'sim':>6} {'swing':>6} {'sim':>6} {'diff':>6} "
            f"{'core mA':>7} {'sim':>6} {'Vgd':>6} {'sim':>6} {'Vds':>6} {'sim':>6} "
            f"{'growth':>6} {'sim':>6}  within 10%")
    lines = [head]
    for run, row, result in checks:
        swing = result.swing_vpp
        difference = (swing - row["swing_vpp"]) / row["swing_vpp"] * 100
        c_node = 2 / (run.l_diff_h * (2 * math.pi * (result.freq_hz or run.freq_hz)) ** 2)
        growth = predicted_growth(row, c_node)
        _, vgd = greatest(result.vgd_peak_v)
        _, vds = greatest(result.vds_peak_v)
        lines.append(
            f"{run.corner.name:<10} {run.setting:<8} {run.freq_hz / 1e9:6.3f} "
            f"{_format(None if result.freq_hz is None else result.freq_hz / 1e9):>6} "
            f"{row['swing_vpp']:6.3f} {swing:6.3f} {difference:+5.1f}% "
            f"{row['core_dc_ma']:7.3f} {result.supply_a * 1e3:6.3f} "
            f"{row['vgd_peak_v']:6.3f} {_format(vgd):>6} {row['vds_peak_v']:6.3f} "
            f"{_format(vds):>6} {_format(None if growth is None else growth * 1e-9, 2):>6} "
            f"{_format(None if result.growth_per_s is None else result.growth_per_s * 1e-9, 2):>6}"
            f"  {'yes' if abs(difference) <= 10 else 'MISS'}")
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------
def node_capacitance_f(run, row, result):
    """Per-node capacitance from the measured frequency, else from the deck's parts."""
    if result.freq_hz:
        return 2 / (run.l_diff_h * (2 * math.pi * result.freq_hz) ** 2), "measured frequency"
    total = run.c_tune_f + row["cnm_ff"] * 1e-15 + run.load_f + run.c_sub_f
    return total, "tuning, cnm, load and spiral capacitance"


def predicted_growth(row, c_node, extra_s=0.0):
    if c_node is None:
        return None
    conductance = (row["gm_ms"] / 2 - 1e3 / row["rp_ohm"] - row["gds_ms"] / 2) * 1e-3 - extra_s
    return conductance / c_node


def table(run, row, result):
    c_node, basis = node_capacitance_f(run, row, result)
    # A growing oscillation crosses zero at the damped frequency, and the
    # tank's own is sqrt(wd^2 + alpha^2), which matters at fast_cold.
    c_start = None
    if result.freq_start_hz is not None and result.growth_per_s is not None:
        natural = (2 * math.pi * result.freq_start_hz) ** 2 + result.growth_per_s ** 2
        c_start = 2 / (run.l_diff_h * natural)
    vdd = run.corner.vdd
    loss = 0.0 if run.in_rp else 1 / (2 * run.r_tune_ohm)
    rp_loaded = 1 / (1 / row["rp_ohm"] + loss)
    itail = row["itail_ma"] * 1e-3
    amplitude = row["vgd_peak_v"]
    vgd_device, vgd = greatest(result.vgd_peak_v)
    vds_device, vds = greatest(result.vds_peak_v)

    # Once the low drain falls below the DC tail, the conducting device enters
    # triode and pulls the tail down with it. The tail then sits near VDD - A/2
    # when the other drain peaks, and that device's Vds reaches about A.
    clamped = vdd + amplitude / 2 - min(row["vtail_v"], vdd - amplitude / 2)

    def ns(value):
        return None if value is None else value * 1e-9

    rows = [
        ("frequency GHz",               run.freq_hz / 1e9,
                                        None if result.freq_hz is None else result.freq_hz / 1e9),
        ("frequency GHz, start-up",     run.freq_hz / 1e9,
                                        None if result.freq_start_hz is None
                                        else result.freq_start_hz / 1e9),
        ("swing Vpp",                   row["swing_vpp"],                     result.swing_vpp),
        ("swing Vpp, 4/pi Itail Rp",    4 / math.pi * itail * row["rp_ohm"],  result.swing_vpp),
        ("swing Vpp, stand-in loss",    4 / math.pi * itail * rp_loaded,      result.swing_vpp),
        (f"Vgd peak V ({vgd_device})",  row["vgd_peak_v"],                    vgd),
        ("Vgd peak V (XMA)",            None,                   result.vgd_peak_v["XMA"]),
        ("Vgd peak V (XMB)",            None,                   result.vgd_peak_v["XMB"]),
        (f"Vds peak V ({vds_device})",  row["vds_peak_v"],                    vds),
        ("Vds peak V, tail clamped",    clamped,                              vds),
        ("Vds peak V (XMA)",            None,                   result.vds_peak_v["XMA"]),
        ("Vds peak V (XMB)",            None,                   result.vds_peak_v["XMB"]),
        ("drain at Vds peak V",         vdd + amplitude / 2,    result.vds_drain_v[vds_device]),
        ("gate at Vds peak V",          vdd - amplitude / 2,    result.vds_gate_v[vds_device]),
        ("tail at Vds peak V",          row["vtail_v"],         result.vds_tail_v[vds_device]),
        ("tail V, operating point",     row["vtail_v"],         result.vtail_dc_v),
        ("tail V, settled mean",        row["vtail_v"],         result.vtail_mean_v),
        ("core current mA",             row["core_dc_ma"],      result.supply_a * 1e3),
        ("growth 1/ns",                 ns(predicted_growth(row, c_node)),
                                        ns(result.growth_per_s)),
        ("growth 1/ns, stand-in loss",  ns(predicted_growth(row, c_node, loss)),
                                        ns(result.growth_per_s)),
        ("growth 1/ns, start-up C_node", ns(predicted_growth(row, c_start, loss)),
                                        ns(result.growth_per_s)),
        (f"growth 1/ns, fit to {FIT_WIDE:.0%}", ns(predicted_growth(row, c_node, loss)),
                                        ns(result.growth_wide_per_s)),
        ("90% envelope ns",             None,
                                        None if result.settle_s is None else result.settle_s * 1e9),
    ]

    corner = run.corner
    out = [
        f"{corner.name}{' ' + run.setting if run.setting else ''}, VDD {vdd:g} V, "
        f"{corner.temp:g} C, Q {run.q_tune:g}, B1 {run.b1}",
        f"  L_diff {run.l_diff_h * 1e9:.4f} nH, tuning {run.c_tune_f * 1e15:.1f} fF and "
        f"{run.r_tune_ohm:.1f} ohm per node, load {run.load_f * 1e15:g} fF, "
        f"spiral substrate {run.c_sub_f * 1e15:.2f} fF, cnm {row['cnm_ff']:.1f} fF",
        f"  step {run.step_s * 1e12:.2f} ps, stop {run.stop_s * 1e9:g} ns, kick "
        f"{run.kick_c * 1e15:g} fC, first peak {_format(result.first_v, 4)} V, "
        f"growth fit over {result.fit_points} half periods",
        f"  C_node {c_node * 1e12:.3f} pF from the {basis}, "
        f"{_format(None if c_start is None else c_start * 1e12)} pF at start-up",
    ]
    if run.note:
        out.append(f"  {run.note}")
    out += ["", f"  {'figure':<28} {'prediction':>11} {'transient':>11} {'difference':>11}"]
    for name, predicted, simulated in rows:
        difference = None
        if predicted is not None and simulated is not None and predicted != 0:
            difference = (simulated - predicted) / abs(predicted) * 100
        out.append(f"  {name:<28} {_format(predicted):>11} {_format(simulated):>11} "
                   f"{_format(difference, 1, '%'):>11}")
    for note in result.notes:
        out.append(f"  note: {note}")
    return "\n".join(out)


def _format(value, digits=3, unit=""):
    return "-" if value is None else f"{value:.{digits}f}{unit}"


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
def arguments_of(argv):
    parser = argparse.ArgumentParser(description="transient of the sized leantank core "
                                                 "beside the sizing predictions")
    parser.add_argument("--build", default="build/leantank", help="build folder of one spec")
    parser.add_argument("--spec", default=str(ROOT / "specs" / "ism_2g4.toml"))
    parser.add_argument("--check", nargs="+", metavar="CORNER:SETTING",
                        help="tuning settings of the sizing record, with its estimates")
    parser.add_argument("--corner", nargs="+")
    tuning = parser.add_mutually_exclusive_group()
    tuning.add_argument("--c-tune-ff", type=float, help="tuning capacitance per node")
    tuning.add_argument("--freq-ghz", type=float, help="tank frequency to tune to")
    parser.add_argument("--q-tune", type=float, nargs="+",
                        help="quality factor of the tuning capacitor stand-in")
    parser.add_argument("--retune", action="store_true",
                        help="run again with the tuning moved by the first frequency error")
    parser.add_argument("--b1", type=int, choices=(0, 1), default=0)
    parser.add_argument("--load-ff", type=float, help="load per node (default: the spec's)")
    parser.add_argument("--stop-ns", type=float, default=60.0)
    parser.add_argument("--step-ps", type=float, help="fixed step (default: 1/100 period)")
    parser.add_argument("--kick-fc", type=float, default=1.0)
    parser.add_argument("--fit-high", type=float, default=FIT_HIGH,
                        help="upper end of the growth fit, share of the settled peak")
    parser.add_argument("--folder", default="build/design_check", help="run folders")
    return parser.parse_args(argv)


def simulate(build, run, folder, fit_high):
    wave_path = Path(folder) / "wave.txt"
    wave_path.unlink(missing_ok=True)
    ngspice.run(deck(build, run), folder, "design_check")
    return measure(read_wave(wave_path), run.kick_at_s, fit_high)


def retune(build, run, result, folder, fit_high):
    """Second run with the tuning capacitance moved by the first run's frequency error."""
    if result.freq_hz is None:
        return replace(run, note="not retuned, the first run does not oscillate"), result
    shift = 2 / run.l_diff_h * ((2 * math.pi * run.freq_hz) ** -2
                                - (2 * math.pi * result.freq_hz) ** -2)
    c_tune = run.c_tune_f + shift
    if not c_tune > 0:
        raise CheckError(f"no tuning capacitance left to retune {run.corner.name} "
                         f"to {run.freq_hz / 1e9:.3f} GHz")
    retuned = replace(run, c_tune_f=c_tune,
                      r_tune_ohm=run.q_tune / (2 * math.pi * run.freq_hz * c_tune),
                      note=f"retuned by {shift * 1e15:+.1f} fF after a first run at "
                           f"{result.freq_hz / 1e9:.4f} GHz")
    return retuned, simulate(build, retuned, folder, fit_high)


def print_header(build, arguments, argv):
    """The command and the build that made the output, as its first lines."""
    command = " ".join(shlex.quote(word) for word in [sys.argv[0], *(argv or sys.argv[1:])])
    record = build.record
    pair = record["core"]["pair"]
    print(f"# generated by {command}, from the build in {Path(arguments.build).resolve()}")
    print(f"# spec_digest {record['spec_digest']}, kit models {record['basis']['kit']}, "
          f"pair {pair['fingers']} x {pair['finger_um']:g} um a side, "
          f"core ports {' '.join(build.ports)}")


def main(argv=None):
    arguments = arguments_of(argv)
    if arguments.check:
        if arguments.corner or arguments.q_tune or arguments.retune \
                or arguments.c_tune_ff is not None or arguments.freq_ghz is not None:
            print("design_check: --check takes its tuning from the record alone", file=sys.stderr)
            return 2
        return main_settings(arguments, argv)
    if not arguments.corner or not arguments.q_tune or \
            (arguments.c_tune_ff is None and arguments.freq_ghz is None):
        print("design_check: give --check, or --corner, --q-tune and a tuning", file=sys.stderr)
        return 2
    if arguments.retune and arguments.freq_ghz is None:
        print("design_check: --retune needs --freq-ghz", file=sys.stderr)
        return 2
    try:
        build, spec = load_build(arguments.build, arguments.spec)
        load_ff = spec.load.ff if arguments.load_ff is None else arguments.load_ff
        print_header(build, arguments, argv)

        healthy = True
        for name in arguments.corner:
            corner = corners.by_name(name)
            row = prediction(build.record, name)
            for q_tune in arguments.q_tune:
                run = setup(build, corner, row, arguments.c_tune_ff, arguments.freq_ghz, q_tune,
                            arguments.b1, load_ff, arguments.stop_ns, arguments.kick_fc,
                            arguments.step_ps)
                folder = Path(arguments.folder) / f"{name}_q{q_tune:g}_b{arguments.b1}"
                result = simulate(build, run, folder, arguments.fit_high)
                if arguments.retune:
                    run, result = retune(build, run, result, folder, arguments.fit_high)
                print()
                print(table(run, row, result))
                healthy = healthy and result.oscillates and result.settled
                sys.stdout.flush()
    except (CheckError, MeasurementError, ngspice.SimulationError, tank_spec.SpecError,
            KeyError) as error:
        print(f"design_check: {error}", file=sys.stderr)
        return 2
    return 0 if healthy else 1


def main_settings(arguments, argv):
    """Transients at the named settings, side by side, then a table each and a summary."""
    from concurrent.futures import ThreadPoolExecutor

    try:
        build, spec = load_build(arguments.build, arguments.spec)
        load_ff = spec.load.ff if arguments.load_ff is None else arguments.load_ff
        runs = []
        for item in arguments.check:
            corner_name, _, setting = item.partition(":")
            if not setting:
                raise CheckError(f"{item}: expected CORNER:SETTING")
            corner = corners.by_name(corner_name)
            runs.append(setting_setup(build, corner, setting, load_ff, arguments.stop_ns,
                                      arguments.kick_fc, arguments.step_ps))

        def one(pair):
            run, _ = pair
            folder = Path(arguments.folder) / f"{run.corner.name}_{run.setting}"
            return simulate(build, run, folder, arguments.fit_high)

        # one ngspice thread a run, two runs at a time
        with ThreadPoolExecutor(max_workers=2) as pool:
            results = list(pool.map(one, runs))

        print_header(build, arguments, argv)
        checks = []
        for (run, row), result in zip(runs, results):
            print()
            print(table(run, row, result))
            checks.append((run, row, result))
        print()
        print(summary(checks))
    except (CheckError, MeasurementError, ngspice.SimulationError, tank_spec.SpecError,
            KeyError) as error:
        print(f"design_check: {error}", file=sys.stderr)
        return 2
    return 0 if all(result.oscillates and result.settled for _, _, result in checks) else 1


if __name__ == "__main__":
    sys.exit(main())
