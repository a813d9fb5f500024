# ------------------------------------------------------------------------------
# test_sizing.py    core sizing, its checks and the prediction table
# ------------------------------------------------------------------------------
import dataclasses
import json
import math
from pathlib import Path

import pytest

from leantank import corners, report, sizing, spec, units
from leantank.layout import netlist, plan

ROOT    = Path(__file__).resolve().parent.parent
CASES   = Path(__file__).resolve().parent / "cases" / "sizing"
DEFAULT = spec.load(ROOT / "specs" / "ism_2g4.toml")
FIGURES = ("itail_ma", "itail_b1_ma", "iref_ma", "gm_ms", "gds_ms", "rp_ohm", "startup_margin",
           "swing_vpp", "vgd_peak_v", "vds_peak_v", "vgd_peak_low_r_v", "vds_peak_low_r_v",
           "core_ma")


@pytest.fixture(scope="module")
def work(tmp_path_factory):
    return tmp_path_factory.mktemp("sizing")


@pytest.fixture(scope="module")
def record(work):
    return sizing.size_core(DEFAULT, corners.load(), work)


def on_grid(value, grid=0.01):
    return abs(value / grid - round(value / grid)) < 1e-6


# ------------------------------------------------------------------------------
# Default specification
# ------------------------------------------------------------------------------
def test_default_meets_its_targets(record):
    print()
    print(f"{'corner':10} " + " ".join(f"{figure:>14}" for figure in FIGURES))
    for name, row in record["predictions"].items():
        print(f"{name:10} " + " ".join(f"{row[figure]:14.3f}" for figure in FIGURES))

    assert [name for name in record["predictions"]] == [corner.name for corner in corners.load()]
    for name, row in record["predictions"].items():
        assert set(FIGURES) <= set(row)
        assert row["startup_margin"] >= sizing.STARTUP_MIN, name
        assert row["swing_vpp"] >= sizing.SWING_MIN_VPP, name
        assert row["vgd_peak_v"] < sizing.PEAK_MAX_V, name
        assert row["vds_peak_v"] < sizing.PEAK_MAX_V, name
    assert record["predictions"]["typical"]["core_ma"] <= DEFAULT.current.budget_ma

    # the least swing sits within the accepted span of its target
    least = min(row["swing_vpp"] for row in record["predictions"].values())
    assert least <= sizing.SWING_MIN_VPP * (1 + sizing.SWING_SPAN)


def test_record_shape(record):
    core = record["core"]
    assert record["name"] == DEFAULT.name
    assert set(core) == {"pair", "mirror", "reference", "segment"}
    assert set(core["pair"]) == {"fingers", "finger_um", "length_um"}
    assert set(core["mirror"]) == {"unit_w_um", "unit_l_um", "unit_ng", "ref_units", "tail_units",
                                   "segment_units"}
    assert set(core["reference"]) == {"rppd_w_um", "rppd_l_um", "switch_w_um", "switch_l_um",
                                      "switch_ng", "pulldown_w_um", "pulldown_l_um"}
    assert set(core["segment"]) == {"switch_w_um", "switch_l_um", "switch_ng"}
    assert core["mirror"]["segment_units"] % 2 == 0

    assert core["pair"]["fingers"] % 2 == 0
    assert core["mirror"]["tail_units"] % 2 == 0
    assert core["mirror"]["ref_units"] in (2, 4)
    assert 0.5 <= core["mirror"]["unit_l_um"] <= 1.0
    for table in ("mirror", "reference"):
        for key, value in core[table].items():
            if key.endswith("_um"):
                assert on_grid(value), f"{table}.{key} = {value}"
    for key in ("unit_ng", "ref_units", "tail_units", "switch_ng"):
        value = core["mirror"].get(key, core["reference"].get(key))
        assert isinstance(value, int)


def test_write(record, tmp_path):
    sized, predicted = sizing.write(record, tmp_path / DEFAULT.name)
    assert json.loads(sized.read_text()) == record
    assert json.loads(predicted.read_text()) == {"name": record["name"],
                                                 "predictions": record["predictions"]}


def test_tail_at_typical_by_hand(record, work):
    """(VDD - VGS) / R x ratio, with R from the kit's 260 ohm/sq (259.2 on the
    drawn 2 um width) and 35 ohm of ends, and VGS of one mirror unit at half
    the predicted reference current. Switch drop and mirror error are left out."""
    core = record["core"]
    typical = record["predictions"]["typical"]
    table = units.characterise(
        units.UnitSizes(DEFAULT.pair.finger_um, DEFAULT.pair.length_um,
                        core["mirror"]["unit_w_um"], core["mirror"]["unit_l_um"],
                        core["mirror"]["unit_ng"], core["reference"]["rppd_w_um"]),
        corners.by_name("typical"), work / "hand", cache=work / "units")

    resistance = 259.2 * core["reference"]["rppd_l_um"] / core["reference"]["rppd_w_um"] + 35
    vgs = units.mirror_vgs(table, typical["iref_ma"] * 1e-3 / core["mirror"]["ref_units"])
    ratio = core["mirror"]["tail_units"] / core["mirror"]["ref_units"]
    hand = (1.2 - vgs) / resistance * ratio * 1e3
    print(f"\nVGS {vgs:.3f} V, R {resistance:.0f} ohm, ratio {ratio:g}: hand {hand:.3f} mA, "
          f"sized {typical['itail_ma']:.3f} mA")
    assert typical["itail_ma"] == pytest.approx(hand, rel=0.10)


# ------------------------------------------------------------------------------
# Refusals
# ------------------------------------------------------------------------------
def with_budget(budget_ma):
    return dataclasses.replace(DEFAULT, current=dataclasses.replace(DEFAULT.current,
                                                                    budget_ma=budget_ma))


def test_budget_just_past_the_need(record, work):
    need = record["predictions"]["typical"]["core_ma"]
    with pytest.raises(sizing.SizingError, match=r"^core_ma: .*current\.budget_ma") as refused:
        sizing.size_core(with_budget(need - 0.01), corners.load(), work)
    assert "\n" not in str(refused.value)
    assert "swing_vpp" in str(refused.value)

    again = sizing.size_core(with_budget(need + 0.01), corners.load(), work)
    assert again["core"] == record["core"]


def test_pair_too_narrow_is_refused(work):
    narrow = dataclasses.replace(DEFAULT, pair=dataclasses.replace(DEFAULT.pair, finger_um=0.3))
    with pytest.raises(sizing.SizingError, match=r"^startup_margin: "):
        sizing.size_core(narrow, corners.load(), work)


def test_peaks_follow_the_uncapped_amplitude(record):
    """Both peaks from (2/pi) x Itail x Rp and the DC levels, by hand at every
    setting, and the greatest of the two high ends in each corner's row."""
    for name, prediction in record["predictions"].items():
        vdd = corners.by_name(name).vdd
        for setting, row in prediction["settings"].items():
            amplitude = 2 / math.pi * row["itail_ma"] * 1e-3 * row["rp_ohm"]
            assert row["vgd_peak_v"] == pytest.approx(amplitude, rel=1e-6), setting
            assert row["vds_peak_v"] == pytest.approx(max(vdd + amplitude / 2 - row["vtail_v"],
                                                          amplitude), rel=1e-6), setting
            assert row["vgd_peak_low_r_v"] > row["vgd_peak_v"]
        high = [prediction["settings"][setting] for setting in ("highest", "b1_top")]
        assert prediction["vgd_peak_v"] == max(row["vgd_peak_v"] for row in high)
        assert prediction["vds_peak_v"] == max(row["vds_peak_v"] for row in high)


def test_swing_and_startup_at_the_low_ends(record):
    """Least over the lowest setting of each tail, which the tool sizes on."""
    for name, prediction in record["predictions"].items():
        low = [prediction["settings"][setting] for setting in ("b0_low", "lowest")]
        assert prediction["swing_vpp"] == min(row["swing_vpp"] for row in low)
        assert prediction["startup_margin"] == min(row["startup_margin"] for row in low)
        assert prediction["itail_b1_ma"] > prediction["itail_ma"]
        # Rp grows with frequency within one corner
        rows = prediction["settings"]
        assert rows["lowest"]["rp_ohm"] < rows["b0_low"]["rp_ohm"] < rows["highest"]["rp_ohm"]
        assert rows["lowest"]["freq_ghz"] < rows["b0_low"]["freq_ghz"] \
            < rows["b1_top"]["freq_ghz"] < rows["highest"]["freq_ghz"]


@pytest.mark.xfail(strict=True, raises=sizing.SizingError,
                   reason="miss: the tuning cell's 130 fF tank wiring, an estimate from the "
                          "default design's drawn cell, is applied to this smaller cell and "
                          "leaves the band's high end 7 MHz short at slow_hot")
def test_fingers_settle_for_a_second_ism_band(work):
    """5.725 to 5.875 GHz on a 180 um spiral. Its least swing sat inside the
    window while the finger count alternated, and the tail never settled."""
    second = spec.load(CASES / "ism_5g8.toml")
    found = sizing.size_core(second, corners.load(), work)
    least = min(row["swing_vpp"] for row in found["predictions"].values())
    assert sizing.SWING_MIN_VPP <= least <= sizing.SWING_MIN_VPP * (1 + sizing.SWING_SPAN)


def test_bank_unit_too_large_for_its_band_is_refused(work):
    """The default 10 um bank unit steps a 5.8 GHz tank by more than the
    arrays sweep, so neighbouring codes cannot overlap."""
    wide = spec.load(CASES / "ism_5g8_wide_bank.toml")
    with pytest.raises(sizing.SizingError, match="^sub_band_overlap: "):
        sizing.size_core(wide, corners.load(), work)


def test_corner_order_does_not_matter(record, work):
    turned = sizing.size_core(DEFAULT, list(reversed(corners.load())), work)
    assert turned["core"] == record["core"]
    for name, row in record["predictions"].items():
        for figure in FIGURES:
            assert turned["predictions"][name][figure] == pytest.approx(row[figure], rel=1e-9)
    assert turned["basis"]["weakest_swing"] == record["basis"]["weakest_swing"]


# ------------------------------------------------------------------------------
# Weakest corner and checks
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("order", [("slow_hot", "typical"), ("typical", "slow_hot")])
def test_weakest_and_greatest_in_both_orders(order):
    values = {"slow_hot": 0.65, "typical": 1.40}
    predictions = {name: {"swing_vpp": values[name]} for name in order}
    assert sizing.weakest(predictions, "swing_vpp") == "slow_hot"
    assert sizing.greatest(predictions, "swing_vpp") == "typical"


@pytest.mark.parametrize("row", [{}, {"swing_vpp": math.nan}, {"swing_vpp": "0.7"},
                                 {"swing_vpp": None}])
def test_weakest_refuses_a_missing_or_garbled_figure(row):
    with pytest.raises(sizing.SizingError, match="swing_vpp"):
        sizing.weakest({"typical": {"swing_vpp": 1.0}, "slow_hot": row}, "swing_vpp")
    with pytest.raises(sizing.SizingError):
        sizing.weakest({}, "swing_vpp")


def passing():
    row = {"swing_vpp": 1.0, "startup_margin": 1.0, "vgd_peak_v": 1.0, "vds_peak_v": 1.0,
           "core_ma": 3.0}
    return {"typical": dict(row), "slow_hot": dict(row)}


@pytest.mark.parametrize("figure, inside, past", [
    ("swing_vpp",      sizing.SWING_MIN_VPP,      sizing.SWING_MIN_VPP - 0.001),
    ("startup_margin", sizing.STARTUP_MIN,        sizing.STARTUP_MIN - 0.001),
    ("vgd_peak_v",     sizing.PEAK_MAX_V,         sizing.PEAK_MAX_V + 0.001),
    ("vds_peak_v",     sizing.PEAK_MAX_V,         sizing.PEAK_MAX_V + 0.001),
])
def test_check_just_past_each_limit(figure, inside, past):
    for corner in ("typical", "slow_hot"):
        predictions = passing()
        predictions[corner][figure] = inside
        sizing.check(predictions, 4.0)
        predictions[corner][figure] = past
        with pytest.raises(sizing.SizingError, match=f"^{figure}: .*{corner}"):
            sizing.check(predictions, 4.0)


@pytest.mark.parametrize("length_um, refused", [(4.01, False), (3.99, True)])
def test_rppd_length_just_past_its_least(length_um, refused):
    """2.4 mA on 80 tail units of 30 uA over 4 reference units is 0.12 mA of reference. With a flat
    35 ohm of ends and 260 ohm/sq at 2 um, VGS = 1.2 - 0.12 mA x (130 x l + 35)
    gives l."""
    vgs = 1.2 - 0.12e-3 * (130 * length_um + 35)
    table = {"rppd":   {"w_um": 2.0, "sheet_ohm": 260.0, "end_ohm": 35.0},
             "mirror": {"id_a": [1e-5, 1e-3], "vgs_v": [vgs, vgs]}}
    if refused:
        with pytest.raises(sizing.SizingError, match="^rppd_l_um: "):
            sizing.reference_design(2.4e-3, table, 1.2, 1.0, 0.0)
    else:
        design = sizing.reference_design(2.4e-3, table, 1.2, 1.0, 0.0)
        assert design["mirror"]["tail_units"] == 80
        assert design["reference"]["rppd_l_um"] == pytest.approx(length_um)


def tune_passing():
    row = {"forward_v": 0.2, "gate_peak_v": 1.2, "bank_node_max_v": 1.2, "bank_node_min_v": 0.1}
    band = {"low_margin_mhz": 50.0, "high_margin_mhz": 50.0,
            "overlaps": [{"codes": [3, 2], "overlap_mhz": 40.0}]}
    return {"corners": {"typical": dict(row), "fast_cold": dict(row)},
            "bands": {"model": {"typical": dict(band), "fast_cold": dict(band)}}}


@pytest.mark.parametrize("figure, inside, past", [
    ("forward_v",       0.30, 0.301),
    ("gate_peak_v",     1.50, 1.501),
    ("bank_node_max_v", 1.50, 1.501),
    ("bank_node_min_v", -0.30, -0.301),
])
def test_check_tuning_cell_just_past_each_limit(figure, inside, past):
    for corner in ("typical", "fast_cold"):
        tune = tune_passing()
        tune["corners"][corner][figure] = inside
        sizing.check(passing(), 4.0, tune)
        tune["corners"][corner][figure] = past
        with pytest.raises(sizing.SizingError, match=f"{figure}: .*{corner}"):
            sizing.check(passing(), 4.0, tune)


def test_bank_peak_at_another_corner_than_the_pair_peak():
    """The pair's greatest peak at typical, the bank switch's at fast_cold."""
    predictions = passing()
    predictions["typical"]["vgd_peak_v"] = 1.45
    tune = tune_passing()
    tune["corners"]["fast_cold"]["bank_node_max_v"] = 1.52
    tune["corners"]["typical"]["bank_node_max_v"] = 1.40
    with pytest.raises(sizing.SizingError, match="bank_node_max_v: 1.52 V at fast_cold"):
        sizing.check(predictions, 4.0, tune)


@pytest.mark.parametrize("key, value, figure", [("low_margin_mhz", -1.0, "cover_low_ghz"),
                                                ("high_margin_mhz", -1.0, "cover_high_ghz")])
def test_check_refuses_an_uncovered_band_end(key, value, figure):
    tune = tune_passing()
    tune["bands"]["model"]["fast_cold"][key] = 0.0
    sizing.check(passing(), 4.0, tune)
    tune["bands"]["model"]["fast_cold"][key] = value
    with pytest.raises(sizing.SizingError, match=f"^{figure}: .*fast_cold"):
        sizing.check(passing(), 4.0, tune)


def test_check_refuses_too_small_an_overlap():
    tune = tune_passing()
    tune["bands"]["model"]["typical"]["overlaps"][0]["overlap_mhz"] = 9.9
    with pytest.raises(sizing.SizingError, match="^sub_band_overlap: .*typical"):
        sizing.check(passing(), 4.0, tune)


def test_check_budget_at_typical_only():
    predictions = passing()
    predictions["slow_hot"]["core_ma"] = 9.0
    predictions["typical"]["core_ma"] = 4.0
    sizing.check(predictions, 4.0)
    predictions["typical"]["core_ma"] = 4.001
    with pytest.raises(sizing.SizingError, match="^core_ma: "):
        sizing.check(predictions, 4.0)

    del predictions["typical"]
    with pytest.raises(sizing.SizingError, match="^core_ma: "):
        sizing.check(predictions, 4.0)


# ------------------------------------------------------------------------------
# Prediction table
# ------------------------------------------------------------------------------
def test_table_format():
    text = report.table({"itail_ma": 2.0, "itail_b1_ma": 2.4, "iref_ma": 0.25, "gm_ms": 16.0},
                        {"itail_ma": 2.5, "itail_b1_ma": 2.0, "iref_ma": 0.20, "gm_ms": 16.0})
    lines = text.splitlines()
    assert lines[0].split()[0] == "quantity"
    assert len({len(line) for line in lines}) == 1
    assert lines[1].split()[-3:] == ["2.000", "2.500", "-20.0"]
    assert lines[2].split()[-3:] == ["2.400", "2.000", "+20.0"]
    assert lines[3].split()[-3:] == ["0.250", "0.200", "+25.0"]
    assert lines[4].split()[-3:] == ["16.000", "16.000", "+0.0"]

    simulated = {"itail_ma": 2.5, "itail_b1_ma": 2.9, "iref_ma": 0.2, "gm_ms": 16.0}
    for broken in ({"itail_ma": 2.0, "itail_b1_ma": 2.4, "iref_ma": 0.2},
                   {"itail_ma": 2.0, "itail_b1_ma": 2.4, "iref_ma": 0.2, "gm_ms": math.nan}):
        with pytest.raises(report.ReportError):
            report.table(broken, simulated)


def test_corner_table(record):
    text = report.corner_table(record)
    print("\n" + text)
    lines = text.splitlines()
    assert len(lines) == 1 + len(record["predictions"])
    assert len({len(line) for line in lines}) == 1
    assert lines[1].split()[0] == "typical"
    assert float(lines[1].split()[1]) == pytest.approx(record["predictions"]["typical"]["itail_ma"],
                                                       abs=5e-4)

    broken = {"predictions": {"typical": dict(record["predictions"]["typical"])}}
    del broken["predictions"]["typical"]["vgd_peak_v"]
    with pytest.raises(report.ReportError, match="vgd_peak_v"):
        report.corner_table(broken)
    with pytest.raises(report.ReportError):
        report.corner_table({"name": "leantank"})


def standin_record():
    return {"name": "leantank",
            "predictions": {"typical": {"itail_ma": 2.85, "itail_b1_ma": 3.32, "iref_ma": 0.235,
                                        "gm_ms": 16.7}}}


def test_standin_netlist(tmp_path):
    text = report.typical_table(standin_record(), CASES / "core_flat.spice", tmp_path / "flat")
    print("\n" + text)
    rows = {line.split(",")[0]: line.split()[-3:] for line in text.splitlines()[1:]}
    simulated = {key: float(rows[label.split(",")[0]][1]) for key, label in report.QUANTITY}
    assert 1.0 < simulated["itail_ma"] < 5.0
    assert 0.1 < simulated["iref_ma"] < 0.5
    assert 5.0 < simulated["gm_ms"] < 40.0
    assert rows["tail current"][0] == "2.850"
    # 16 segment units beside 96 tail units, through the B1 switch
    assert simulated["itail_b1_ma"] / simulated["itail_ma"] == pytest.approx(112 / 96, rel=0.03)

    nested = report.simulate(CASES / "core_nested.spice", tmp_path / "nested",
                             corners.by_name("typical"))
    assert nested["gm_ms"] == pytest.approx(simulated["gm_ms"], rel=0.01)
    assert nested["itail_ma"] == pytest.approx(simulated["itail_ma"], rel=0.01)


@pytest.mark.parametrize("case, error", [("core_no_pair.spice", "no sg13_lv_nmos with drain OSCP"),
                                         ("core_no_ends.spice", "no .ends"),
                                         ("core_missing.spice", "netlist missing")])
def test_broken_netlist_fails(tmp_path, case, error):
    with pytest.raises(report.ReportError, match=error):
        report.typical_table(standin_record(), CASES / case, tmp_path)


def test_missing_typical_prediction_fails(tmp_path):
    with pytest.raises(report.ReportError, match="no predictions at typical"):
        report.typical_table({"predictions": {}}, CASES / "core_flat.spice", tmp_path)


def test_netlister_output_against_predictions(record, tmp_path):
    """The core netlist written from this sizing by the layout netlister, at typical."""
    path = tmp_path / "leantank_core.spice"
    path.write_text(netlist.core_netlist(plan.core_plan(record)))
    text = report.typical_table(record, path, tmp_path / "run")
    print("\n" + text)
    for line in text.splitlines()[1:]:
        assert abs(float(line.split()[-1])) < 3.0, line


def test_spiral_inductance_both_ways(record):
    """The record carries both values of L; the report prints them and refuses a gap."""
    found = record["spiral"]
    assert found["l_sheet_nh"] == pytest.approx(4.255, abs=0.001)
    assert found["l_greenhouse_nh"] == pytest.approx(3.949, abs=0.002)
    text = report.spiral_table(record)
    print("\n" + text)
    assert "4.255" in text and "3.949" in text and "-7.2" in text

    for broken in ({}, {"spiral": {"l_sheet_nh": 2.0}}, {"spiral": {"l_sheet_nh": 2.0,
                                                                   "l_greenhouse_nh": "x"}}):
        with pytest.raises(report.ReportError):
            report.spiral_table(broken)


def test_setting_and_budget_tables(record):
    for table in (report.settings_table, report.budget_table, report.coverage_table,
                  report.estimates_table):
        text = table(record)
        print("\n" + text)
        assert len(text.splitlines()) > 2

    settings = report.settings_table(record).splitlines()
    assert len(settings) == 1 + sum(len(row["settings"]) for row in record["predictions"].values())
    assert settings[0].split()[:5] == ["corner", "setting", "code", "VCTRL", "B1"]
    coverage = report.coverage_table(record).splitlines()
    assert len(coverage) == 1 + 2 * len(record["predictions"])


@pytest.mark.parametrize("table, damage", [
    (report.settings_table, lambda record: record["predictions"]["typical"].pop("settings")),
    (report.settings_table,
     lambda record: record["predictions"]["slow_hot"]["settings"]["lowest"].update(rp_ohm="x")),
    (report.budget_table, lambda record: record.pop("budget")),
    (report.budget_table, lambda record: record["budget"]["corners"]["typical"].pop("cnm_ff")),
    (report.coverage_table, lambda record: record["budget"]["coverage"].pop("greenhouse")),
    (report.estimates_table, lambda record: record["estimates"]["basis"].pop("route_ohm")),
    (report.estimates_table, lambda record: record["estimates"].update(route_ohm=math.nan)),
])
def test_tables_refuse_a_damaged_record(record, table, damage):
    broken = json.loads(json.dumps(record))
    damage(broken)
    with pytest.raises(report.ReportError):
        table(broken)


@pytest.mark.parametrize("order", [("slow_hot", "typical"), ("typical", "slow_hot")])
def test_target_lines_pick_the_weakest_in_both_orders(order):
    rows = {"slow_hot": {"swing_vpp": 0.71, "startup_margin": 0.65, "vgd_peak_v": 0.4,
                         "vds_peak_v": 0.8, "core_ma": 2.2, "generator_ma": 0.19},
            "typical":  {"swing_vpp": 1.30, "startup_margin": 1.90, "vgd_peak_v": 0.8,
                         "vds_peak_v": 0.9, "core_ma": 2.7, "generator_ma": 0.22}}
    tune = {"slow_hot": {"forward_v": 0.10, "gate_peak_v": 1.21},
            "typical":  {"forward_v": 0.19, "gate_peak_v": 1.10}}
    record = {"predictions": {name: rows[name] for name in order},
              "tune": {"corners": {name: tune[name] for name in order},
                       "kvco_over_corners": [{"end": "least over corners",
                                              "kvco_dev_pct": 27.1, "amplitude_v": 0.18}]},
              "basis": {"swing_min_vpp": 0.7, "startup_min": 0.6, "peak_max_v": 1.5,
                        "budget_ma": 4.0, "forward_max_v": 0.3, "kvco_target_pct": 28}}
    lines = report.target_lines(record).splitlines()
    assert "0.710" in lines[0] and "slow_hot" in lines[0]
    assert "0.650" in lines[1] and "slow_hot" in lines[1]
    assert "0.800" in lines[2] and "typical" in lines[2]
    assert "0.900" in lines[3] and "typical" in lines[3]
    assert "2.700" in lines[4] and "0.220" in lines[4]
    assert "0.190" in lines[5] and "typical" in lines[5]
    assert "1.210" in lines[6] and "slow_hot" in lines[6]
    assert "27.1" in lines[7]

    del record["basis"]["peak_max_v"]
    with pytest.raises(report.ReportError):
        report.target_lines(record)
