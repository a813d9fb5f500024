# ------------------------------------------------------------------------------
# tune_check.py    varactor arrays in an ideal tank against their predictions
# ------------------------------------------------------------------------------
import argparse
import json
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from leantank import corners, ngspice, tuning, varactor

ROOT = Path(__file__).resolve().parent.parent.parent

# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------
RP_OHM     = 600.0      # ideal differential loss beside the arrays
LIMIT_V    = 0.05       # tanh knee of the negative conductance
STOP_NS    = 40.0
WINDOW_NS  = 12.0       # measured at the end of the record
STEP_PS    = 2.0
KICK_A     = 50e-6

# The arrays are driven by an ideal tanh conductance in an ideal tank, so that
# the amplitude is set by the conductance's limit and not by a pair. Levels
# are ideal sources at the generator's simulated levels; the bias resistors,
# couplings and units are the sized ones.


def array_lines(tune, levels):
    lines = []
    for index, array in enumerate(tune["arrays"]):
        side = array["coupling"]["w_um"]
        bias = array["bias"]["l_um"]
        units = array["units"]
        lines.append(f"vb{index + 1} vb{index + 1} 0 {levels[index]:.6f}")
        for tank, node in (("p", "oscp"), ("m", "oscm")):
            channel = f"ch{index + 1}{tank}"
            lines += [
                f"xv{index + 1}{tank} {channel} vctrl {channel} vdd sg13_lv_pmos "
                f"w={tune['varactor']['w_um'] * units:g}u l={tune['varactor']['l_um']:g}u "
                f"ng={units} m=1",
                f"xc{index + 1}{tank} {channel} {node} cap_cmim w={side:g}u l={side:g}u m={units}",
                f"xr{index + 1}{tank} vb{index + 1} {channel} 0 rhigh w=0.5u l={bias:g}u b=0 m=1",
            ]
    return lines


def deck(record, corner, vctrl, fixed_f, limit_a):
    tune = record["tune"]
    l_diff = record["budget"]["l_diff_nh"] * 1e-9
    levels = tune["corners"][corner.name]["levels_v"]
    lines = [f"* leantank tune check, {corner.name}, VCTRL {vctrl:g} V",
             ngspice.corner_header(corner), "",
             "vdd vdd 0 {vdd}", f"vctrl vctrl 0 {vctrl:g}",
             f"lp oscp vdd {l_diff / 2:.6g}", f"lm oscm vdd {l_diff / 2:.6g}",
             f"cp oscp 0 {fixed_f:.6g}", f"cm oscm 0 {fixed_f:.6g}",
             f"rp oscp oscm {RP_OHM:g}",
             f"bneg oscp oscm i = -{limit_a:.6g} * tanh((v(oscp) - v(oscm)) / {LIMIT_V:g})",
             f"ikick oscp 0 pulse(0 {KICK_A:g} 0.1n 10p 10p 0.2n 1)"]
    lines += array_lines(tune, levels)
    channels = " ".join(f"v(ch{index + 1}p)" for index in range(len(tune["arrays"])))
    lines += ["", ".control", "set num_threads=1",
              f"tran {STEP_PS:g}p {STOP_NS:g}n 0 {STEP_PS:g}p",
              f"wrdata wave.txt v(oscp) v(oscm) {channels}",
              "let done = 1", "print done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ac_deck(record, corner, vctrl):
    """Small-signal admittance of the arrays at OSCP with OSCM held."""
    tune = record["tune"]
    levels = tune["corners"][corner.name]["levels_v"]
    lines = [f"* leantank tune check, admittance, {corner.name}", ngspice.corner_header(corner), "",
             "vdd vdd 0 {vdd}", f"vctrl vctrl 0 {vctrl:g}",
             "vp oscp 0 dc {vdd} ac 1", "vm oscm 0 dc {vdd}"]
    lines += array_lines(tune, levels)
    omega = 2 * math.pi * tuning.BIAS_FREQ_HZ
    lines += ["", ".control", "set num_threads=1", "op",
              f"ac lin 1 {tuning.BIAS_FREQ_HZ:g} {tuning.BIAS_FREQ_HZ:g}",
              f"let c_node = imag(-i(vp)) / {omega:.8g}", "let g_node = real(-i(vp))",
              "print c_node g_node", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------
def measure(path, count):
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * (2 + count) or data.shape[0] < 100:
        raise ngspice.SimulationError(f"{path}: {data.shape} is not the expected record")
    time = data[:, 0]
    diff = data[:, 1] - data[:, 3]
    start = time[-1] - WINDOW_NS * 1e-9
    window = time >= start
    t, v = time[window], diff[window]
    rising = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    if len(rising) < 5:
        raise ngspice.SimulationError(f"{path}: no settled oscillation")
    crossings = t[rising] - v[rising] * (t[rising + 1] - t[rising]) / (v[rising + 1] - v[rising])
    freq = (len(crossings) - 1) / (crossings[-1] - crossings[0])
    channel_max = [float(data[window, 2 * (2 + index) + 1].max()) for index in range(count)]
    return {"freq_hz": freq, "amplitude_v": (v.max() - v.min()) / 4, "channel_max_v": channel_max}


def run(record, corner, vctrl, fixed_f, limit_a, folder):
    count = len(record["tune"]["arrays"])
    work = folder / f"{corner.name}_{vctrl:.1f}"
    ngspice.run(deck(record, corner, vctrl, fixed_f, limit_a), work, "tune")
    return measure(work / "wave.txt", count)


def check(record, corner, code, target_v, folder, units_by_corner):
    tune = record["tune"]
    budget = record["budget"]
    l_diff = budget["l_diff_nh"] * 1e-9
    arrays = [{"level_v": array["level_v"], "coupling": f"{array['coupling']['w_um']:g}",
               "weight": 1.0} for array in tune["arrays"]]
    counts = [array["units"] for array in tune["arrays"]]
    lengths = [array["bias"]["l_um"] for array in tune["arrays"]]
    levels = {corner.name: tune["corners"][corner.name]["levels_v"]}
    model = tuning.Tune({corner.name: units_by_corner[corner.name]}, arrays, counts, lengths,
                        levels)

    # fixed part: the core, wiring and load, and the bank at this code
    row = budget["corners"][corner.name]
    bank = tune["corners"][corner.name]["bank_c_ff"]
    fixed = (row["fixed_ff"] + bank.get(str(code), bank.get(code))) * 1e-15
    total = fixed + model.cvar_f(corner.name, 1.0, target_v)
    rp = 1 / (1 / RP_OHM + 1 / model.rp_ohm(corner.name, 0.6, 2.45e9))
    limit = 2 * target_v * math.pi / 4 / rp

    sweep = list(tuning.VCTRL_KVCO)
    with ThreadPoolExecutor(max_workers=4) as pool:
        found = list(pool.map(lambda vctrl: run(record, corner, vctrl, fixed, limit, folder),
                              sweep))
    amplitude = float(np.mean([result["amplitude_v"] for result in found]))
    predicted = [tuning.frequency_hz(l_diff, fixed + model.cvar_f(corner.name, vctrl,
                                                                  result["amplitude_v"]))
                 for vctrl, result in zip(sweep, found)]
    simulated = [result["freq_hz"] for result in found]
    varactor_sweep = [model.cvar_f(corner.name, vctrl, amplitude)
                      for vctrl in (0.2,) + tuple(sweep) + (1.0,)]
    kvco_predicted = tuning.kvco_case(varactor_sweep, [total], l_diff)
    kvco_simulated = tuning.kvco_dev_pct(simulated)

    lines = [f"corner {corner.name}, code {code}, node amplitude {amplitude:.3f} V "
             f"(aimed {target_v:.3f} V)",
             f"{'VCTRL V':>8} {'amplitude V':>12} {'f predicted GHz':>16} {'f simulated GHz':>16} "
             f"{'difference %':>13}"]
    for vctrl, result, guess, value in zip(sweep, found, predicted, simulated):
        lines.append(f"{vctrl:8.1f} {result['amplitude_v']:12.3f} {guess / 1e9:16.4f} "
                     f"{value / 1e9:16.4f} {(guess - value) / value * 100:+13.2f}")
    lines.append(f"KVCO deviation: predicted {kvco_predicted:.1f}%, simulated "
                 f"{kvco_simulated:.1f}%")
    top = found[-1]["channel_max_v"]
    lines.append("channel peak at VCTRL 0.9 V less VDD, by array: "
                 + ", ".join(f"{value - corner.vdd:+.3f} V" for value in top))

    # small signal at both VCTRL ends: Q and the span
    ends = {}
    for vctrl in tuning.VCTRL_ENDS:
        ends[vctrl] = ngspice.run(ac_deck(record, corner, vctrl),
                                  folder / f"{corner.name}_ac{vctrl:g}", "ac")
    values = ends[1.0]
    q_simulated = values["c_node"] * 2 * math.pi * tuning.BIAS_FREQ_HZ / values["g_node"]
    q_predicted = model.q(corner.name, 1.0)
    lines.append(f"arrays' Q at VCTRL 1.0 V, 2.45 GHz: predicted {q_predicted:.0f}, "
                 f".ac {q_simulated:.0f}")
    span_ac = (ends[0.2]["c_node"] - ends[1.0]["c_node"]) * 1e15
    lines.append(f"span at OSCP, VCTRL 0.2 to 1.0 V: record {tune['span'][corner.name]['span_ff']:.1f} "
                 f"fF, by hand {hand_span_ff(record, corner, units_by_corner[corner.name]):.1f} fF, "
                 f".ac of the schematic arrays {span_ac:.1f} fF")
    return "\n".join(lines) + "\n"


def hand_span_ff(record, corner, unit):
    """One unit's small-signal channel capacitance at each end, times the unit
    count, in series with the array's coupling at that end, plus the rhigh's
    capacitance at its channel end; the two ends subtracted."""
    tune = record["tune"]
    levels = tune["corners"][corner.name]["levels_v"]
    total = {}
    for vctrl in tuning.VCTRL_ENDS:
        total[vctrl] = 0.0
        for array, level in zip(tune["arrays"], levels):
            channel = array["units"] * float(unit.at_level(unit.small_c, level, [vctrl])[0]) \
                + unit.rhigh_c_f(array["bias"]["l_um"])
            coupling = array["units"] * unit.coupling[f"{array['coupling']['w_um']:g}"]
            total[vctrl] += 1 / (1 / channel + 1 / coupling)
    return (total[0.2] - total[1.0]) * 1e15


def main(argv=None):
    parser = argparse.ArgumentParser(description="varactor arrays in an ideal tank")
    parser.add_argument("--build", default=str(ROOT / "build" / "leantank"))
    parser.add_argument("--folder", default=str(ROOT / "build" / "tune_check"))
    parser.add_argument("--check", nargs="+", default=["typical:0:least", "slow_hot:3:least",
                                                        "slow_cold:0:least", "fast_cold:0:peak"],
                        help="corner:code:least|greatest|peak")
    arguments = parser.parse_args(argv)
    record = json.loads((Path(arguments.build) / "sizing.json").read_text())
    sizes = varactor.VaractorSizes(record["tune"]["varactor"]["w_um"],
                                   record["tune"]["varactor"]["l_um"])
    print(f"# generated by doc/study/tune_check.py --build {arguments.build} --check "
          f"{' '.join(arguments.check)}")
    print(f"# spec_digest {record.get('spec_digest')}; ideal tank of {RP_OHM:g} ohm with a tanh "
          f"conductance, sized arrays at the generator's levels\n")
    status = 0
    for item in arguments.check:
        name, code, end = item.split(":")
        corner = corners.by_name(name)
        table = varactor.characterise(sizes, corner, Path(arguments.folder) / "units")
        units_by_corner = {name: tuning.Unit(table)}
        target = record["tune"]["corners"][name][f"amplitude_{end}_v"]
        try:
            print(check(record, corner, int(code), min(target, 0.79),
                        Path(arguments.folder), units_by_corner))
        except ngspice.SimulationError as error:
            print(f"{item}: {error}")
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
