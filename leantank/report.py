# ------------------------------------------------------------------------------
# report.py    predictions beside a schematic ngspice run
# ------------------------------------------------------------------------------
import math
from pathlib import Path

from . import corners
from . import ngspice

CELL      = "leantank_core"
PORTS     = ("VDD", "VSS", "PD", "B1", "OSCP", "OSCM")
NMOS      = "sg13_lv_nmos"
CORNER    = (("itail_ma", "itail mA"), ("itail_b1_ma", "B1 high mA"), ("iref_ma", "iref mA"),
             ("gm_ms", "gm mS"), ("gds_ms", "gds mS"), ("rp_ohm", "Rp ohm"),
             ("startup_margin", "start-up"), ("swing_vpp", "swing Vpp"),
             ("vgd_peak_v", "Vgd peak V"), ("vds_peak_v", "Vds peak V"),
             ("core_dc_ma", "core dc mA"), ("core_ma", "with generator mA"))
SETTING   = (("freq_ghz", "f GHz", 3), ("c_tune_ff", "Ctune fF", 0),
             ("rp_spiral_ohm", "Rp spiral", 0), ("rp_substrate_ohm", "Rp subst.", 0),
             ("rp_tune_ohm", "Rp tune", 0), ("rp_ohm", "Rp ohm", 0), ("itail_ma", "itail mA", 3),
             ("swing_vpp", "swing Vpp", 3), ("startup_margin", "start-up", 2),
             ("vgd_peak_v", "Vgd V", 3), ("vds_peak_v", "Vds V", 3),
             ("vgd_peak_low_r_v", "Vgd low R", 3), ("vds_peak_low_r_v", "Vds low R", 3))
BUDGET    = (("cnm_ff", "CNM"), ("cpar_ff", "Cpar"), ("cbuf_ff", "Cbuf"), ("fixed_ff", "fixed"),
             ("node_low_ff", "node, band low"), ("node_high_ff", "node, band high"),
             ("tune_greatest_ff", "tune greatest"), ("tune_least_ff", "tune least"))
COVERAGE  = (("lowest_ghz", "lowest GHz", 3), ("highest_ghz", "highest GHz", 3),
             ("low_margin_mhz", "low margin MHz", 0), ("high_margin_mhz", "high margin MHz", 0))
QUANTITY  = (("itail_ma", "tail current, mA"),
             ("itail_b1_ma", "tail current with B1 high, mA"),
             ("iref_ma",  "reference current, mA"),
             ("gm_ms",    "pair gm of one side, mS"))


class ReportError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------
def _lines(text):
    try:
        return ngspice.logical_lines(text)
    except ValueError as error:
        raise ReportError(f"netlist: {error}") from error


def subcircuits(text):
    """Subcircuit name (lower case) to its ports and instance lines."""
    found, current = {}, None
    for line in _lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise ReportError("netlist: .subckt without a name")
            if current is not None:
                raise ReportError(f"netlist: .subckt {words[1]} inside {current}")
            current = words[1].lower()
            ports = [word for word in words[2:] if "=" not in word]
            found[current] = {"ports": [port.upper() for port in ports], "lines": []}
        elif keyword == ".ends":
            if current is None:
                raise ReportError("netlist: .ends without .subckt")
            current = None
        elif current is not None:
            found[current]["lines"].append(words)
    if current is not None:
        raise ReportError(f"netlist: .subckt {current} has no .ends")
    return found


def devices(found, cell=CELL):
    """Kit MOS devices under cell, with their hierarchical path and top-level nets."""
    if cell not in found:
        raise ReportError(f"netlist: no .subckt {cell}")

    collected = []

    def walk(name, path, nets, depth):
        if depth > 20:
            raise ReportError(f"netlist: subcircuit {name} nests too deep")
        for words in found[name]["lines"]:
            if not words[0].lower().startswith("x"):
                continue
            nodes = [word for word in words[1:] if "=" not in word]
            if len(nodes) < 2:
                raise ReportError(f"netlist: instance {words[0]} has no nodes")
            model, pins = nodes[-1].lower(), [node.upper() for node in nodes[:-1]]
            mapped = [pin if pin == "0" else nets.get(pin, f"{'.'.join(path)}.{pin}")
                      for pin in pins]
            here = path + [words[0].lower()]
            if model in found:
                ports = found[model]["ports"]
                if len(ports) != len(mapped):
                    raise ReportError(f"netlist: {words[0]} has {len(mapped)} nodes, "
                                      f"{model} has {len(ports)} ports")
                walk(model, here, dict(zip(ports, mapped)), depth + 1)
            elif model in (NMOS, "sg13_lv_pmos"):
                if len(mapped) != 4:
                    raise ReportError(f"netlist: {words[0]} needs 4 nodes, has {len(mapped)}")
                collected.append({"path": here, "model": model,
                                  **dict(zip(("d", "g", "s", "b"), mapped))})

    ports = found[cell]["ports"]
    walk(cell, ["xcore"], {port: port for port in ports}, 0)
    return collected


def pair_side(found):
    """Pair devices whose drain is OSCP and gate OSCM, all on one tail net."""
    pair = [device for device in devices(found)
            if device["model"] == NMOS and device["d"] == "OSCP" and device["g"] == "OSCM"]
    if not pair:
        raise ReportError(f"netlist: {CELL} has no {NMOS} with drain OSCP and gate OSCM")
    tails = {device["s"] for device in pair}
    if len(tails) != 1 or tails & {"VSS", "VDD"}:
        raise ReportError(f"netlist: pair sources are not one tail net ({sorted(tails)})")
    return pair


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
def deck(netlist_path, pair, corner):
    """Core at its DC point with both tank nodes held at VDD and PD low."""
    gm = " + ".join(f"@n.{'.'.join(device['path'])}.n{NMOS}[gm]" for device in pair)
    return "\n".join([
        f"* {CELL} at {corner.name}, operating point for the prediction table",
        ngspice.corner_header(corner),
        f".include {Path(netlist_path).resolve()}",
        "",
        f"xcore vdd 0 pd b1 oscp oscm {CELL}",
        "vdd vdd 0 {vdd}",
        "vpd pd 0 0",
        "vb1 b1 0 0",
        "voscp oscp 0 {vdd}",
        "voscm oscm 0 {vdd}",
        "",
        ".control",
        "set num_threads=1",
        "op",
        "let itail_ma = -(i(voscp) + i(voscm)) * 1e3",
        "let iref_ma = -i(vdd) * 1e3",
        f"let gm_ms = ({gm}) * 1e3",
        "print itail_ma iref_ma gm_ms",
        "let supply = v(vdd)",
        "alter vb1 dc = $&supply",
        "op",
        "let itail_b1_ma = -(i(voscp) + i(voscm)) * 1e3",
        "print itail_b1_ma",
        ".endc",
        ".end",
    ]) + "\n"


def simulate(netlist_path, folder, corner):
    path = Path(netlist_path)
    if not path.is_file():
        raise ReportError(f"netlist missing: {path}")
    found = subcircuits(path.read_text())
    if found.get(CELL, {}).get("ports") != list(PORTS):
        raise ReportError(f"netlist: {CELL} ports are not {' '.join(PORTS)}")
    values = ngspice.run(deck(path, pair_side(found), corner), folder, "typical")
    for key, _ in QUANTITY:
        if key not in values or not math.isfinite(values[key]):
            raise ngspice.SimulationError(f"report deck did not print {key}")
    return values


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------
def _aligned(rows):
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    lines = []
    for row in rows:
        cells = [row[0].ljust(widths[0])] + [cell.rjust(width)
                                             for cell, width in zip(row[1:], widths[1:])]
        lines.append("   ".join(cells))
    return "\n".join(lines) + "\n"


def _number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ReportError(f"{what} is {value!r}, not a number")
    return float(value)


def table(predicted, simulated):
    """Aligned text table of predicted and simulated values."""
    rows = [("quantity", "predicted", "ngspice", "difference %")]
    for key, text in QUANTITY:
        guess = _number(predicted.get(key), f"predicted {key}")
        found = _number(simulated.get(key), f"simulated {key}")
        if found == 0:
            raise ReportError(f"simulated {key} is zero")
        rows.append((text, f"{guess:.3f}", f"{found:.3f}", f"{(guess - found) / found * 100:+.1f}"))
    return _aligned(rows)


def corner_table(record):
    """Predictions of the sizing record at every corner."""
    predictions = record.get("predictions")
    if not isinstance(predictions, dict) or not predictions:
        raise ReportError("sizing record has no predictions")
    rows = [("corner",) + tuple(text for _, text in CORNER)]
    for name, row in predictions.items():
        cells = [name]
        for key, _ in CORNER:
            value = _number(row.get(key) if isinstance(row, dict) else None, f"{key} at {name}")
            cells.append(f"{value:.0f}" if key == "rp_ohm" else f"{value:.3f}")
        rows.append(tuple(cells))
    return _aligned(rows)


def _table_of(record, key):
    found = record.get(key)
    if not isinstance(found, dict) or not found:
        raise ReportError(f"sizing record has no {key}")
    return found


def _cell(row, key, digits, where):
    value = _number(row.get(key) if isinstance(row, dict) else None, f"{key} at {where}")
    return f"{value:.{digits}f}"


def settings_table(record):
    """Frequency, Rp's parts, swing, start-up and peaks at each tuning setting."""
    predictions = _table_of(record, "predictions")
    rows = [("corner", "setting", "code", "VCTRL", "B1") + tuple(text for _, text, _ in SETTING)]
    for name, prediction in predictions.items():
        settings = prediction.get("settings") if isinstance(prediction, dict) else None
        if not isinstance(settings, dict) or not settings:
            raise ReportError(f"sizing record has no settings at {name}")
        for setting, row in settings.items():
            code = row.get("code")
            vctrl = row.get("vctrl")
            cells = [name, setting, "-" if code is None else str(code),
                     "-" if vctrl is None else f"{vctrl:.1f}", str(row.get("b1"))]
            cells += [_cell(row, key, digits, f"{name} {setting}") for key, _, digits in SETTING]
            rows.append(tuple(cells))
    return _aligned(rows)


def budget_table(record):
    """Capacitance on each tank node by term, and what the tuning cell must add."""
    budget = _table_of(record, "budget")
    corners_found = budget.get("corners")
    if not isinstance(corners_found, dict) or not corners_found:
        raise ReportError("sizing record has no budget by corner")
    rows = [("corner (fF a node)",) + tuple(text for _, text in BUDGET)]
    for name, row in corners_found.items():
        rows.append((name,) + tuple(_cell(row, key, 1, name) for key, _ in BUDGET))
    least = _number(budget.get("tune_least_ff"), "tune_least_ff")
    most = _number(budget.get("tune_greatest_ff"), "tune_greatest_ff")
    rows.append(("tuning cell, typ", "", "", "", "", "", "", f"{most:.1f}", f"{least:.1f}"))
    return _aligned(rows)


def coverage_table(record):
    """The designed tuning range at the model's L and at Greenhouse's."""
    coverage = _table_of(_table_of(record, "budget"), "coverage")
    rows = [("L", "corner") + tuple(text for _, text, _ in COVERAGE)]
    for source in ("model", "greenhouse"):
        found = coverage.get(source)
        if not isinstance(found, dict) or not found:
            raise ReportError(f"sizing record has no coverage at the {source} L")
        for name, row in found.items():
            rows.append((source, name) + tuple(_cell(row, key, digits, f"{source} {name}")
                                               for key, _, digits in COVERAGE))
    return _aligned(rows)


def estimates_table(record):
    """The stated estimates that stand in for parts not characterised yet."""
    estimates = _table_of(record, "estimates")
    basis = estimates.get("basis")
    if not isinstance(basis, dict):
        raise ReportError("sizing record has no basis of its estimates")
    rows = [("estimate", "value", "basis")]
    for key in ("route_ohm", "wiring_ff", "varactor_share", "bank_plate_ff", "bank_wiring_ff",
                "tune_wiring_ff"):
        value = _number(estimates.get(key), key)
        if not isinstance(basis.get(key), str):
            raise ReportError(f"sizing record has no basis for {key}")
        rows.append((key, f"{value:g}", basis[key]))
    widths = [max(len(row[column]) for row in rows) for column in range(2)]
    return "\n".join(f"{row[0]:<{widths[0]}}   {row[1]:>{widths[1]}}   {row[2]}"
                     for row in rows) + "\n"


def target_lines(record):
    """The weakest swing and start-up, the greatest peaks and the typical current
    against the targets they were sized to."""
    predictions = _table_of(record, "predictions")
    basis = _table_of(record, "basis")
    lines = []
    for key, text, least, unit in (("swing_vpp", "least swing", True, "Vpp"),
                                   ("startup_margin", "least start-up margin", True, ""),
                                   ("vgd_peak_v", "greatest gate-drain peak", False, "V"),
                                   ("vds_peak_v", "greatest drain-source peak", False, "V")):
        values = {name: _number(row.get(key), f"{key} at {name}")
                  for name, row in predictions.items()}
        name = (min if least else max)(values, key=values.get)
        bound = {"swing_vpp": basis.get("swing_min_vpp"), "startup_margin": basis.get("startup_min"),
                 "vgd_peak_v": basis.get("peak_max_v"), "vds_peak_v": basis.get("peak_max_v")}[key]
        bound = _number(bound, f"target of {key}")
        sense = "at least" if least else "at most"
        lines.append(f"{text:<32} {values[name]:7.3f} {unit:<3} at {name:<10} "
                     f"({sense} {bound:g}{' ' + unit if unit else ''})")
    typical = predictions.get("typical")
    if not isinstance(typical, dict):
        raise ReportError("sizing record has no predictions at typical")
    core = _number(typical.get("core_ma"), "core_ma at typical")
    budget = _number(basis.get("budget_ma"), "budget_ma")
    generator = _number(typical.get("generator_ma"), "generator_ma at typical")
    lines.append(f"{'core current, B1 high':<32} {core:7.3f} mA  at typical    "
                 f"(at most {budget:g} mA, with {generator:.3f} mA of bias generator)")

    tune = _table_of(record, "tune")
    rows = _table_of(tune, "corners")
    for key, text, bound_key, unit in (("forward_v", "greatest varactor forward bias",
                                        "forward_max_v", "V"),
                                       ("gate_peak_v", "greatest varactor gate peak",
                                        "peak_max_v", "V")):
        values = {name: _number(row.get(key), f"{key} at {name}") for name, row in rows.items()}
        name = max(values, key=values.get)
        bound = _number(basis.get(bound_key), f"target of {key}")
        lines.append(f"{text:<32} {values[name]:7.3f} {unit:<3} at {name:<10} "
                     f"(at most {bound:g} {unit})")
    target = _number(basis.get("kvco_target_pct"), "kvco_target_pct")
    for case in tune.get("kvco_over_corners") or []:
        value = _number(case.get("kvco_dev_pct"), "kvco_dev_pct over corners")
        amplitude = _number(case.get("amplitude_v"), "amplitude over corners")
        lines.append(f"{'KVCO, ' + case.get('end', '?'):<32} {value:7.1f} %   at typical"
                     f"    (at most {target:g} %, {amplitude:.3f} V a node)")
    return "\n".join(lines) + "\n"


TUNE_CORNER = (("kvco_least_pct", "KVCO dev least %", 1),
               ("kvco_greatest_pct", "KVCO dev greatest %", 1),
               ("amplitude_least_v", "least V", 3), ("amplitude_greatest_v", "greatest V", 3),
               ("amplitude_peak_v", "peak V", 3), ("forward_v", "forward V", 3),
               ("gate_peak_v", "gate V", 3), ("q_least", "Q least C", 0),
               ("q_array_least", "least array Q", 0),
               ("generator_ma", "generator mA", 3))


def tune_table(record):
    """The varactor arrays, and their predicted figures at every corner."""
    tune = _table_of(record, "tune")
    arrays = tune.get("arrays")
    if not isinstance(arrays, list) or not arrays:
        raise ReportError("sizing record has no varactor arrays")
    rows = [("array", "units a side", "level V", "coupling um", "rhigh um")]
    for array in arrays:
        coupling = array.get("coupling") or {}
        bias = array.get("bias") or {}
        rows.append((str(array.get("name")), str(array.get("units")),
                     f"{_number(array.get('level_v'), 'level_v'):.2f}",
                     f"{_number(coupling.get('w_um'), 'coupling'):g}",
                     f"{_number(bias.get('l_um'), 'rhigh length'):g}"))
    text = _aligned(rows)

    found = _table_of(tune, "corners")
    span = _table_of(tune, "span")
    limit = 30.0
    rows = [("corner", "levels V") + tuple(label for _, label, _ in TUNE_CORNER)
            + ("span fF", "row limit %")]
    for name, row in found.items():
        levels = row.get("levels_v")
        if not isinstance(levels, list):
            raise ReportError(f"sizing record has no levels at {name}")
        cells = [name, " ".join(f"{_number(level, 'level'):.3f}" for level in levels)]
        cells += [_cell(row, key, digits, name) for key, _, digits in TUNE_CORNER]
        cells.append(_cell(span.get(name), "span_ff", 1, f"span at {name}"))
        worst = max(_number(row.get("kvco_least_pct"), "kvco"),
                    _number(row.get("kvco_greatest_pct"), "kvco"))
        cells.append(f"{limit:g}" + (" (over)" if worst > limit else ""))
        rows.append(tuple(cells))
    return text + "\n" + _aligned(rows)


def spiral_table(record):
    """The spiral's inductance by the model's current sheet and by Greenhouse's summation."""
    found = record.get("spiral")
    if not isinstance(found, dict):
        raise ReportError("sizing record has no spiral inductance")
    sheet = _number(found.get("l_sheet_nh"), "l_sheet_nh")
    summed = _number(found.get("l_greenhouse_nh"), "l_greenhouse_nh")
    rows = [("spiral inductance", "nH"),
            ("current sheet (Mohan), the model's", f"{sheet:.3f}"),
            ("summation over the drawn path (Greenhouse)", f"{summed:.3f}"),
            ("difference, %", f"{(summed - sheet) / sheet * 100:+.1f}")]
    return _aligned(rows)


def typical_table(record, netlist_path, folder, corner=None):
    """Prediction table at typical beside an .op of the schematic netlist."""
    corner = corner or corners.by_name("typical")
    predicted = record.get("predictions", {}).get(corner.name)
    if not isinstance(predicted, dict):
        raise ReportError(f"sizing record has no predictions at {corner.name}")
    return table(predicted, simulate(netlist_path, folder, corner))


def bank_table(record):
    """The bank, its figures at every corner, and each code's sub-band."""
    tune = _table_of(record, "tune")
    bank = _table_of(tune, "bank")
    bits = bank.get("bits")
    fixed = bank.get("fixed")
    if not isinstance(bits, list) or len(bits) != 2 or not isinstance(fixed, dict):
        raise ReportError("sizing record has no bank bits or fixed units")
    rows = [("bank", "units a side", "switch um", "bias rhigh um")]
    for bit in bits:
        rows.append((str(bit.get("name")), str(bit.get("units")),
                     f"{_number((bit.get('switch') or {}).get('w_um'), 'switch'):g}",
                     f"{_number((bit.get('bias') or {}).get('l_um'), 'bias'):g}"))
    side = _number(fixed.get("w_um"), "fixed w_um")
    rows.append(("fixed", f"{fixed.get('count')} x {side:g} um", "-", "-"))
    text = _aligned(rows)

    found = _table_of(tune, "corners")
    rows = [("corner", "C code 0..3 fF a node", "Q code 1..3", "VGS set V",
             "off node max V", "off node min V")]
    for name, row in found.items():
        capacitance = row.get("bank_c_ff") or {}
        quality = row.get("bank_q") or {}
        rows.append((name,
                     " ".join(f"{_number(capacitance.get(str(code), capacitance.get(code)), 'bank C'):.0f}"
                              for code in range(4)),
                     " ".join(f"{_number(quality.get(str(code), quality.get(code)), 'bank Q'):.0f}"
                              for code in range(1, 4)),
                     _cell(row, "bank_vgs_v", 3, name), _cell(row, "bank_node_max_v", 3, name),
                     _cell(row, "bank_node_min_v", 3, name)))
    text += "\n" + _aligned(rows)

    bands = _table_of(tune, "bands")
    rows = [("L", "corner", "code 3 GHz", "code 2 GHz", "code 1 GHz", "code 0 GHz",
             "overlaps MHz", "cover GHz", "low margin MHz", "high margin MHz")]
    for source in ("model", "greenhouse"):
        for name, row in _table_of(bands, source).items():
            sub = row.get("sub_bands_ghz") or {}
            cells = [source, name]
            for code in (3, 2, 1, 0):
                ends = sub.get(str(code))
                if not isinstance(ends, list) or len(ends) != 2:
                    raise ReportError(f"sizing record has no sub-band of code {code} at {name}")
                low, high = sorted(_number(value, "sub-band") for value in ends)
                cells.append(f"{low:.3f}-{high:.3f}")
            cells.append(" ".join(f"{_number(item.get('overlap_mhz'), 'overlap'):.0f}"
                                  for item in row.get("overlaps") or []))
            cells.append(f"{_number(row.get('cover_low_ghz'), 'cover'):.3f}-"
                         f"{_number(row.get('cover_high_ghz'), 'cover'):.3f}")
            cells += [_cell(row, "low_margin_mhz", 0, name), _cell(row, "high_margin_mhz", 0, name)]
            rows.append(tuple(cells))
    return text + "\n" + _aligned(rows)

