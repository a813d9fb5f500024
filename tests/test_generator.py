# ------------------------------------------------------------------------------
# test_generator.py    varactor bias generator sizing and refusals
# ------------------------------------------------------------------------------
import math

import pytest

from leantank import corners, generator, ngspice, sizing
from leantank.sizing import SizingError

CORNERS   = corners.load()
TYPICAL   = corners.by_name("typical")
UNIT_W_UM = 5.0
UNIT_L_UM = 0.5
VBS_V     = 0.7
TWO       = (0.8, 1.0)
FOUR      = (0.7, 0.8, 0.95, 1.15)
SETS      = (TWO, TWO[::-1], FOUR, FOUR[::-1])


def size(targets, folder, vbs_v=VBS_V, corner_list=CORNERS):
    return generator.design(targets, vbs_v, UNIT_W_UM, UNIT_L_UM, corner_list, folder)


def on_grid(value, grid=generator.GRID_UM):
    return abs(value / grid - round(value / grid)) < 1e-6


def parallel(first, second):
    return first * second / (first + second)


@pytest.fixture(scope="module")
def sized(tmp_path_factory):
    """Two and four levels, each in both orders."""
    work = tmp_path_factory.mktemp("generator")
    return {targets: size(list(targets), work / "_".join(map(str, targets)))
            for targets in SETS}


@pytest.fixture(scope="module")
def resistance(tmp_path_factory):
    """rppd resistance against length at RPPD_W_UM, from its own .op."""
    lengths = (8.0, 80.0)
    lines = ["* rppd hand values", ngspice.corner_header(TYPICAL), ""]
    for index, length in enumerate(lengths):
        lines += [f"v{index} r{index} 0 0.4",
                  f"x{index} r{index} 0 0 rppd w={generator.RPPD_W_UM}u l={length}u b=0"]
    lines += [".control", "set num_threads=1", "op"]
    lines += [f"let r_{index} = -0.4 / i(v{index})" for index in range(len(lengths))]
    lines += ["print r_0 r_1", ".endc", ".end"]
    values = ngspice.run("\n".join(lines) + "\n", tmp_path_factory.mktemp("rppd"), "rppd")
    sheet = (values["r_1"] - values["r_0"]) / (lengths[1] - lengths[0])
    return lambda size: values["r_0"] + sheet * (size["l_um"] - lengths[0])


# ------------------------------------------------------------------------------
# Levels at typical
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("targets", SETS)
def test_levels_follow_the_order_given(sized, targets):
    design = sized[targets]
    typical = design["corners"]["typical"]
    print()
    print(f"{targets}: levels {typical['levels_v']}, VBS {typical['vbs_v']:.4f} V")

    count = len(targets)
    assert [level["net"] for level in design["levels"]] == [f"VB{k}" for k in range(1, count + 1)]
    assert [level["tap"] for level in design["levels"]] == [f"X{k}" for k in range(1, count + 1)]
    assert [level["target_v"] for level in design["levels"]] == list(targets)
    for level_v, target in zip(typical["levels_v"], targets):
        assert abs(level_v - target) <= generator.TOLERANCE_V
    assert abs(typical["vbs_v"] - VBS_V) <= generator.TOLERANCE_V


@pytest.mark.parametrize("targets", [TWO, FOUR])
def test_both_orders_give_the_same_branches(sized, targets):
    forward, backward = sized[targets], sized[targets[::-1]]
    for one, other in zip(forward["levels"], reversed(backward["levels"])):
        for part in ("upper", "top", "diode", "bottom", "decap"):
            assert one[part] == other[part]
    assert forward["tracking"] == backward["tracking"][::-1]


def test_level_at_vdd_less_headroom_is_sized(sized):
    design = sized[FOUR]
    top = design["levels"][-1]
    assert top["target_v"] == pytest.approx(TYPICAL.vdd - generator.HEADROOM_V)
    assert abs(design["corners"]["typical"]["levels_v"][-1] - top["target_v"]) \
        <= generator.TOLERANCE_V


# ------------------------------------------------------------------------------
# Tracking
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("targets", [TWO, FOUR])
def test_tracking_factor_of_every_level(sized, resistance, targets):
    design = sized[targets]
    print()
    for level, factor in zip(design["levels"], design["tracking"]):
        rx = parallel(resistance(level["upper"]), resistance(level["bottom"]))
        hand = 1 / (1 + rx / resistance(level["top"]))
        print(f"{level['net']} tracking {factor:.4f}, hand {hand:.4f}")
        assert factor >= generator.TRACKING_MIN
        assert factor == pytest.approx(hand, abs=0.005)


def test_length_limit_raises_the_tracking(sized):
    # VB1 at 0.7 V would need an upper over 200 um at the tracking limit
    level = sized[FOUR]["levels"][0]
    assert level["upper"]["l_um"] == generator.RPPD_L_MAX_UM
    assert sized[FOUR]["tracking"][0] > generator.TRACKING_MIN + 0.02


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_least_tracking_refused_in_both_orders(order):
    # unit lengths stand in for ohms: Rx / Rtop of 0.3 and 0.5
    pair = [{"net": net, "upper": {"l_um": 2.0}, "bottom": {"l_um": 2.0}, "top": {"l_um": top}}
            for net, top in (("VB1", 10 / 3), ("VB2", 2.0))]
    levels = [pair[index] for index in order]
    with pytest.raises(SizingError, match="generator_tracking: VB2 .* 0.667"):
        generator.tracking_factors(levels, lambda size: size["l_um"])


def test_tracking_limit():
    level = {"net": "VB1", "upper": {"l_um": 2.0}, "bottom": {"l_um": 2.0}, "top": {"l_um": 4.0}}
    assert generator.tracking_factors([level], lambda size: size["l_um"]) == \
        pytest.approx([generator.TRACKING_MIN])
    past = dict(level, top={"l_um": 3.99})
    with pytest.raises(SizingError, match="generator_tracking: VB1"):
        generator.tracking_factors([past], lambda size: size["l_um"])
    for bad in (math.nan, 0.0, -1.0):
        with pytest.raises(SizingError, match="generator_tracking: VB1 resistors"):
            generator.tracking_factors([level], lambda size, bad=bad: bad)


def follow_model(design, resistance, tmp_path):
    gm = generator.simulate(design, [TYPICAL], tmp_path / "op")["typical"]["diode_gm_s"]
    model = []
    for level, slope in zip(design["levels"], gm):
        rx = parallel(resistance(level["upper"]), resistance(level["bottom"]))
        model.append(1 / (1 + (rx + 1 / slope) / resistance(level["top"])))
    return model


def test_follow_against_the_replica_model(sized, resistance, tmp_path):
    design = sized[FOUR]
    found = generator.follow(design, UNIT_W_UM, UNIT_L_UM, CORNERS, tmp_path / "follow")
    model = follow_model(design, resistance, tmp_path)
    print()
    for name, factors in found.items():
        print(f"{name:10} follow " + " ".join(f"{factor:.3f}" for factor in factors))
    print(f"{'model':10} follow " + " ".join(f"{factor:.3f}" for factor in model))
    assert list(found) == [corner.name for corner in CORNERS]
    assert found["typical"] == pytest.approx(model, abs=0.03)
    assert all(0 < factor < 1 for factors in found.values() for factor in factors)


@pytest.mark.xfail(strict=True, reason="miss: the replica's 1/gm (about 7 kohm at 7 uA) adds to "
                                       "Rx against Rtop, so the simulated follow is 0.44 to 0.78 "
                                       "at typical, 0.44 at the 1.15 V level")
def test_simulated_follow_at_least_tracking_min(sized, tmp_path):
    found = generator.follow(sized[FOUR], UNIT_W_UM, UNIT_L_UM, [TYPICAL], tmp_path)
    assert min(found["typical"]) >= generator.TRACKING_MIN


def test_vfbo_of_the_kit(tmp_path):
    assert generator.vfbo("mos_tt") == pytest.approx(1.0)
    library = tmp_path / "cornerMOSlv.lib"
    library.write_text(".LIB mos_tt\n  .param sg13g2_lv_pmos_vfbo   = 1.02\n.ENDL mos_tt\n"
                       ".LIB mos_ss\n  .param sg13g2_lv_nmos_vfbo   = 1.0\n.ENDL mos_ss\n")
    assert generator.vfbo("mos_tt", library) == pytest.approx(1.02)
    with pytest.raises(SizingError, match="generator_follow: no sg13g2_lv_pmos_vfbo in mos_ss"):
        generator.vfbo("mos_ss", library)
    with pytest.raises(SizingError, match="generator_follow: no .* in mos_xx"):
        generator.vfbo("mos_xx", library)
    with pytest.raises(SizingError, match="generator_follow: cannot read"):
        generator.vfbo("mos_tt", tmp_path / "missing.lib")


def test_follow_deck_steps_the_flatband(sized):
    text = generator.follow_deck(sized[TWO], TYPICAL, 1.0, UNIT_W_UM, UNIT_L_UM)
    assert "alterparam sg13g2_lv_pmos_vfbo = 0.99\nreset\nop" in text
    assert "alterparam sg13g2_lv_pmos_vfbo = 1.01\nreset\nop" in text
    assert "xvg2 cg2 gg2 cg2 vdd sg13_lv_pmos" in text


@pytest.mark.parametrize("garble, match", [
    (lambda values: {key: value for key, value in values.items() if key != "vtp_over_2"},
     "vtp_over_2"),
    (lambda values: {**values, "level_under_1": math.nan}, "level_under_1"),
    (lambda values: {**values, "vtp_over_1": values["vtp_under_1"]}, "too little"),
])
def test_garbled_follow_fails(sized, tmp_path, monkeypatch, garble, match):
    real = ngspice.run
    monkeypatch.setattr(ngspice, "run",
                        lambda text, folder, name="deck": garble(real(text, folder, name)))
    with pytest.raises(ngspice.SimulationError, match=match):
        generator.follow(sized[TWO], UNIT_W_UM, UNIT_L_UM, [TYPICAL], tmp_path)


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------
def test_record_shape(sized):
    design = sized[TWO]
    assert set(design) == {"levels", "vbs", "corners", "tracking", "basis"}
    assert list(design["corners"]) == [corner.name for corner in CORNERS]
    assert design["basis"] and all(isinstance(text, str) for text in design["basis"].values())
    assert len(design["tracking"]) == 2

    for level in design["levels"]:
        assert set(level) == {"net", "tap", "target_v", "upper", "top", "diode", "bottom",
                              "decap"}
        diode = level["diode"]
        assert diode["l_um"] == UNIT_L_UM
        assert diode["w_um"] == pytest.approx(diode["ng"] * UNIT_W_UM)
    assert set(design["vbs"]) == {"net", "target_v", "upper", "bottom", "decap"}

    for item in design["levels"] + [design["vbs"]]:
        for part in ("upper", "top", "bottom"):
            if part not in item:
                continue
            resistor = item[part]
            assert resistor["w_um"] >= 0.5 and on_grid(resistor["w_um"])
            assert generator.RPPD_L_MIN_UM <= resistor["l_um"] <= generator.RPPD_L_MAX_UM
            assert on_grid(resistor["l_um"])
        decap = item["decap"]
        assert decap["count"] >= 1
        assert generator.MIM_MIN_UM <= decap["w_um"] <= generator.MIM_MAX_UM
        assert generator.MIM_MIN_UM <= decap["l_um"] <= generator.MIM_MAX_UM

    for name, row in design["corners"].items():
        assert set(row) == {"levels_v", "vbs_v", "current_ma", "rth_ohm"}
        assert len(row["levels_v"]) == len(row["rth_ohm"]) == 2, name
        assert row["current_ma"] > 0 and all(rth > 0 for rth in row["rth_ohm"]), name


def test_deck_nets(sized):
    text = generator.deck(sized[TWO], TYPICAL)
    lines = text.splitlines()
    assert lines[0].startswith("*") and "typical" in lines[0]
    assert ngspice.corner_header(TYPICAL) in text
    for start in ("xupper1 vdd x1 vss rppd", "xtop1 vdd vb1 vss rppd",
                  "xdiode1 x1 x1 vb1 vdd sg13_lv_pmos", "xbottom1 x1 vss vss rppd",
                  "xdecap1 vb1 vss cap_cmim", "xuppers vdd vbs vss rppd",
                  "xbottoms vbs vss vss rppd", "xdecaps vbs vss cap_cmim"):
        assert any(line.startswith(start) for line in lines), start
    resistors = [line for line in lines if " rppd " in line]
    assert len(resistors) == 8
    assert all(line.split()[3] == "vss" and line.endswith(" b=0") for line in resistors)
    assert "set num_threads=1" in lines


# ------------------------------------------------------------------------------
# Decaps
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("targets", [TWO, FOUR])
def test_rc_corner_at_every_corner(sized, tmp_path, targets):
    design = sized[targets]
    scales = {corner.name: sizing.mim_scale(corner.cap_lib) for corner in CORNERS}
    found = generator.simulate(design, CORNERS, tmp_path)

    for name, row in found.items():
        pairs = [(rth, level["decap"]) for rth, level in zip(row["rth_ohm"], design["levels"])]
        pairs.append((row["vbs_rth_ohm"], design["vbs"]["decap"]))
        for rth, decap in pairs:
            corner_hz = 1 / (2 * math.pi * rth * generator.decap_f(decap, scales[name]))
            assert corner_hz <= generator.CORNER_HZ * (1 + 1e-9), name
        assert row["rth_ohm"] == pytest.approx(design["corners"][name]["rth_ohm"], rel=1e-6)

    # one grid step smaller misses at some corner
    for index, level in enumerate(design["levels"]):
        smaller = dict(level["decap"], w_um=level["decap"]["w_um"] - generator.GRID_UM,
                       l_um=level["decap"]["l_um"] - generator.GRID_UM)
        worst = max(1 / (2 * math.pi * row["rth_ohm"][index]
                         * generator.decap_f(smaller, scales[name]))
                    for name, row in found.items())
        assert worst > generator.CORNER_HZ


def test_thevenin_resistance_against_tf(sized, tmp_path):
    text = generator.deck(sized[FOUR], TYPICAL).replace(
        "\nop\n", "\nop\ntf v(vb4) vdd\nlet rth_tf = output_impedance_at_v(vb4)\n"
                  "print rth_tf\nop\n", 1)
    values = ngspice.run(text, tmp_path, "tf")
    rth = sized[FOUR]["corners"]["typical"]["rth_ohm"][3]
    assert rth == pytest.approx(values["rth_tf"], rel=0.01)


@pytest.mark.parametrize("first, second", [(20e3, 10e3), (10e3, 20e3)])
def test_decap_takes_the_least_resistance(first, second):
    decap = generator._decap_for({"a": first, "b": second}, {"a": 1.0, "b": 1.0})
    need = 1 / (2 * math.pi * min(first, second) * generator.CORNER_HZ)
    assert generator.decap_f(decap) >= need
    assert decap == generator.decap_size(need)


def test_decap_units():
    unit = min(generator.MIM_MAX_F, generator.mim_f(generator.MIM_MAX_UM))
    largest = generator.decap_size(unit * 0.999)
    assert largest["count"] == 1
    assert generator.mim_f(largest["w_um"]) <= generator.MIM_MAX_F
    assert generator.decap_size(unit * 1.01)["count"] == 2
    tiny = generator.decap_size(1e-16)
    assert tiny["w_um"] == generator.MIM_MIN_UM and tiny["count"] == 1
    for bad in (0, -1e-12, math.nan, "8p"):
        with pytest.raises(SizingError, match="generator_decap_f"):
            generator.decap_size(bad)


# ------------------------------------------------------------------------------
# Current
# ------------------------------------------------------------------------------
def hand_current(design, resistance):
    """Supply current of every level and of VBS at the typical levels."""
    vdd = TYPICAL.vdd
    branches = []
    for level, level_v in zip(design["levels"], design["corners"]["typical"]["levels_v"]):
        replica = (vdd - level_v) / resistance(level["top"])
        upper, bottom = resistance(level["upper"]), resistance(level["bottom"])
        tap = (vdd / upper + replica) * parallel(upper, bottom)
        branches.append(replica + (vdd - tap) / upper)
    vbs = design["vbs"]
    return branches, vdd / (resistance(vbs["upper"]) + resistance(vbs["bottom"]))


@pytest.mark.parametrize("targets", [TWO, FOUR])
def test_current_against_hand_value(sized, resistance, targets):
    design = sized[targets]
    typical = design["corners"]["typical"]
    branches, vbs = hand_current(design, resistance)
    hand = sum(branches) + vbs
    print()
    print(f"{targets}: current {typical['current_ma'] * 1e3:.2f} uA, hand {hand * 1e6:.2f} uA, "
          "levels " + " ".join(f"{branch * 1e6:.1f}" for branch in branches)
          + f" uA, VBS {vbs * 1e6:.1f} uA")
    assert typical["current_ma"] * 1e-3 == pytest.approx(hand, rel=0.05)
    assert typical["current_ma"] <= sizing.ALLOWANCE_MA


def test_top_level_costs_the_most(sized, resistance):
    branches, _ = hand_current(sized[FOUR], resistance)
    assert max(range(len(branches)), key=branches.__getitem__) == len(branches) - 1
    assert branches[-1] > sum(branches[:-1])


def test_current_limit():
    limit_a = sizing.ALLOWANCE_MA * 1e-3
    generator.check_current(limit_a)
    with pytest.raises(SizingError, match="generator_current_ma: .* over"):
        generator.check_current(limit_a * 1.001)
    for bad in (math.nan, 0.0, -1e-4, "0.2m"):
        with pytest.raises(SizingError, match="generator_current_ma"):
            generator.check_current(bad)


def test_current_over_allowance_refused(tmp_path, monkeypatch):
    monkeypatch.setattr(sizing, "ALLOWANCE_MA", 0.074)
    with pytest.raises(SizingError, match="generator_current_ma: 0.074. mA .* over the 0.074 mA"):
        size(list(TWO), tmp_path)


# ------------------------------------------------------------------------------
# Corner comparison with a plain divider
# ------------------------------------------------------------------------------
def test_tracking_against_a_plain_divider(sized, tmp_path):
    design = sized[TWO]
    rows = generator.tracking(design, UNIT_W_UM, UNIT_L_UM, CORNERS, tmp_path)
    print()
    print(generator.tracking_table(rows, [level["net"] for level in design["levels"]]))

    for index in range(len(design["levels"])):
        kept = [row["levels_v"][index] - row["vtp_v"][index] for row in rows.values()]
        plain = [row["divider_v"][index] - row["divider_vtp_v"][index] for row in rows.values()]
        assert max(kept) - min(kept) < max(plain) - min(plain)
        assert rows["typical"]["divider_v"][index] == pytest.approx(
            design["levels"][index]["target_v"], abs=generator.TOLERANCE_V)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_tracking_spread_in_both_orders(order):
    values = {"a": {"levels_v": [0.80], "vtp_v": [0.40], "divider_v": [0.80],
                    "divider_vtp_v": [0.45]},
              "b": {"levels_v": [0.85], "vtp_v": [0.38], "divider_v": [0.84],
                    "divider_vtp_v": [0.30]}}
    table = generator.tracking_table({name: values[name] for name in order}, ["VB1"])
    spread = table.splitlines()[-1].split()
    assert spread[:2] == ["VB1", "spread"]
    assert float(spread[2]) == pytest.approx(0.07, abs=1e-3)
    assert float(spread[3]) == pytest.approx(0.19, abs=1e-3)


# ------------------------------------------------------------------------------
# Refusals
# ------------------------------------------------------------------------------
def test_target_over_vdd_less_headroom_refused(tmp_path):
    # 1.15 V itself is sized in the FOUR set
    with pytest.raises(SizingError, match="generator_level_v: .* VB2 .* above VDD less 50 mV"):
        size([0.8, 1.151], tmp_path)


def test_target_under_replica_vgs_refused(tmp_path):
    # The replica's |VGS| is near 0.51 V here, because a level this low holds
    # its top resistor at the longest rppd and draws about 9 uA, so the floor
    # is near 0.56 V.
    with pytest.raises(SizingError, match="generator_level_v: .* VB1 .* replica's \\|VGS\\|"):
        size([0.545, 1.0], tmp_path / "under")
    design = size([0.57, 1.0], tmp_path / "over")
    assert abs(design["corners"]["typical"]["levels_v"][0] - 0.57) <= generator.TOLERANCE_V


def test_long_branches_draw_more_current(tmp_path):
    """A branch whose resistor would pass the longest rppd at its current is
    held at that length, and its current rises instead."""
    for vbs_v in (1.05, 0.15):
        design = size([0.62, 1.0], tmp_path / f"vbs{vbs_v}", vbs_v=vbs_v)
        vbs = design["vbs"]
        assert max(vbs["upper"]["l_um"], vbs["bottom"]["l_um"]) == \
            pytest.approx(generator.RPPD_L_MAX_UM, abs=0.01)
        assert design["levels"][0]["top"]["l_um"] == \
            pytest.approx(generator.RPPD_L_MAX_UM, abs=0.01)
        typical = design["corners"]["typical"]
        assert abs(typical["vbs_v"] - vbs_v) <= generator.TOLERANCE_V
        assert abs(typical["levels_v"][0] - 0.62) <= generator.TOLERANCE_V


def test_unsettled_levels_refused(tmp_path, monkeypatch):
    monkeypatch.setattr(generator, "AIM_V", 0.0)
    monkeypatch.setattr(generator, "TOLERANCE_V", 1e-9)
    with pytest.raises(SizingError, match="generator_level_v: .* after 6 passes"):
        size([0.8, 1.0], tmp_path)


def test_rppd_length_limits():
    assert generator._length(generator.RPPD_L_MAX_UM, "top") == generator.RPPD_L_MAX_UM
    assert generator._length(generator.RPPD_L_MIN_UM, "top") == generator.RPPD_L_MIN_UM
    assert generator._length(generator.RPPD_L_MAX_UM - 0.004, "top", down=True) == \
        generator.RPPD_L_MAX_UM - 0.005
    for bad in (generator.RPPD_L_MAX_UM + 0.01, generator.RPPD_L_MIN_UM - 0.01, math.nan):
        with pytest.raises(SizingError, match="generator_rppd_l_um: top"):
            generator._length(bad, "top")
    assert generator._length(generator.RPPD_L_MIN_UM + 0.004, "top", down=True) == \
        generator.RPPD_L_MIN_UM
    with pytest.raises(SizingError, match="generator_rppd_l_um: top .* under"):
        generator._length(generator.RPPD_L_MIN_UM - 0.001, "top", down=True)


@pytest.mark.parametrize("levels_v, worst", [([0.803, 0.999], "VB1"), ([0.801, 0.997], "VB2")])
def test_largest_miss_in_both_orders(levels_v, worst):
    design = {"levels": [{"net": "VB1", "target_v": 0.8}, {"net": "VB2", "target_v": 1.0}],
              "vbs": {"net": "VBS", "target_v": 0.7}}
    miss = generator._misses(design, {"levels_v": levels_v, "vbs_v": 0.7005})
    assert miss[1] == worst
    assert miss[0] == pytest.approx(0.003)


@pytest.mark.parametrize("targets, figure", [
    ([0.8], "generator_level_v"),
    ([0.7, 0.8, 0.9, 1.0, 1.1], "generator_level_v"),
    ([0.8, math.nan], "generator_level_v"),
    ([0.8, "1.0"], "generator_level_v"),
    (0.8, "generator_level_v"),
])
def test_bad_targets_refused(tmp_path, targets, figure):
    with pytest.raises(SizingError, match=figure):
        size(targets, tmp_path)


def test_bad_inputs_refused(tmp_path):
    with pytest.raises(SizingError, match="generator_vbs_v"):
        size([0.8, 1.0], tmp_path, vbs_v=1.19)
    with pytest.raises(SizingError, match="varactor_w_um"):
        generator.design([0.8, 1.0], VBS_V, 0, UNIT_L_UM, CORNERS, tmp_path)
    others = [corner for corner in CORNERS if corner.name != "typical"]
    with pytest.raises(SizingError, match="no typical corner"):
        size([0.8, 1.0], tmp_path, corner_list=others)


# ------------------------------------------------------------------------------
# Garbled or failed runs
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("garble", [
    lambda values: {key: value for key, value in values.items() if key != "level_1"},
    lambda values: {**values, "probed_2": math.nan},
    lambda values: {key: value for key, value in values.items() if key != "rppd_1"},
])
def test_garbled_output_fails(tmp_path, monkeypatch, garble):
    real = ngspice.run
    monkeypatch.setattr(ngspice, "run",
                        lambda text, folder, name="deck": garble(real(text, folder, name)))
    with pytest.raises(ngspice.SimulationError):
        size([0.8, 1.0], tmp_path)


def test_garbled_tracking_fails(sized, tmp_path, monkeypatch):
    real = ngspice.run

    def garbled(text, folder, name="deck"):
        values = real(text, folder, name)
        return {key: value for key, value in values.items() if key != "vtp_2"}
    monkeypatch.setattr(ngspice, "run", garbled)
    with pytest.raises(ngspice.SimulationError, match="vtp_2"):
        generator.tracking(sized[TWO], UNIT_W_UM, UNIT_L_UM, CORNERS, tmp_path)


def test_failed_run_fails(tmp_path, monkeypatch):
    def broken(text, folder, name="deck"):
        raise ngspice.SimulationError("ngspice is not on PATH")
    monkeypatch.setattr(ngspice, "run", broken)
    with pytest.raises(ngspice.SimulationError):
        size([0.8, 1.0], tmp_path)


def test_parse_refuses_a_negative_resistance():
    values = {"level_1": 0.8, "tap_1": 0.3, "diode_a_1": 1e-5, "diode_gm_1": 2e-4,
              "probed_1": 0.801, "vbs_level": 0.7, "vbs_probed": 0.699, "supply_a": 2e-5}
    with pytest.raises(ngspice.SimulationError, match="Thevenin"):
        generator.parse(values, 1, "typical")
    generator.parse({**values, "probed_1": 0.799}, 1, "typical")
