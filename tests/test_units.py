# ------------------------------------------------------------------------------
# test_units.py    unit characterisation, cache and kit values
# ------------------------------------------------------------------------------
import dataclasses
import math
from pathlib import Path

import pytest

from leantank import corners, kit, ngspice, units

CASES   = Path(__file__).resolve().parent / "cases" / "units"
SIZES   = units.UnitSizes(pair_finger_um=2.0, pair_length_um=0.13, mirror_w_um=8.0,
                          mirror_l_um=1.0, mirror_ng=4, rppd_w_um=2.0)
TYPICAL = corners.by_name("typical")


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    folder = tmp_path_factory.mktemp("units")
    return units.characterise(SIZES, TYPICAL, folder / "runs", cache=folder / "cache")


# ------------------------------------------------------------------------------
# Cache
# ------------------------------------------------------------------------------
def test_cache_hit_runs_no_ngspice(tmp_path):
    before = units.runs
    first = units.characterise(SIZES, TYPICAL, tmp_path / "runs", cache=tmp_path / "cache")
    assert units.runs == before + 1
    stored = list((tmp_path / "cache").glob("typical-*.json"))
    assert len(stored) == 1
    stamp = stored[0].stat().st_mtime_ns

    second = units.characterise(SIZES, TYPICAL, tmp_path / "runs", cache=tmp_path / "cache")
    assert units.runs == before + 1
    assert stored[0].stat().st_mtime_ns == stamp
    assert second == first


@pytest.mark.parametrize("garbage", ["{\"pair\": ", "[]", "{\"pair\": {}, \"rppd\": {}}"])
def test_garbled_cache_entry_runs_again(tmp_path, garbage):
    first = units.characterise(SIZES, TYPICAL, tmp_path / "runs", cache=tmp_path / "cache")
    stored = next((tmp_path / "cache").glob("typical-*.json"))
    stored.write_text(garbage)

    before = units.runs
    again = units.characterise(SIZES, TYPICAL, tmp_path / "runs", cache=tmp_path / "cache")
    assert units.runs == before + 1
    assert again == first


def test_cache_key_follows_corner_sizes_and_kit():
    kit = units.kit_version()
    base = units.cache_key(SIZES, TYPICAL, kit)
    assert units.cache_key(SIZES, TYPICAL, kit) == base

    # tm2_rsh never reaches the deck, yet it is a field of the corner
    assert units.cache_key(SIZES, dataclasses.replace(TYPICAL, tm2_rsh=0.012), kit) != base
    assert units.cache_key(SIZES, corners.by_name("slow_hot"), kit) != base
    assert units.cache_key(dataclasses.replace(SIZES, pair_finger_um=2.5), TYPICAL, kit) != base
    assert units.cache_key(dataclasses.replace(SIZES, mirror_ng=2), TYPICAL, kit) != base
    assert units.cache_key(SIZES, TYPICAL, "another") != base


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(kit, "ROOT", tmp_path / "nokit")
    with pytest.raises(ngspice.SimulationError, match="kit file missing"):
        units.characterise(SIZES, TYPICAL, tmp_path / "runs", cache=tmp_path / "cache")
    assert not (tmp_path / "cache").exists()


def test_broken_deck_fails_and_is_not_cached(tmp_path, monkeypatch):
    broken = (CASES / "broken.sp").read_text()
    monkeypatch.setattr(units, "deck", lambda sizes, corner: broken)
    with pytest.raises(ngspice.SimulationError):
        units.characterise(SIZES, TYPICAL, tmp_path / "runs", cache=tmp_path / "cache")
    assert not list(tmp_path.glob("cache/*.json"))


# ------------------------------------------------------------------------------
# Printed values
# ------------------------------------------------------------------------------
def printed(table):
    """The values a unit deck prints, rebuilt from a parsed table. The deck's
    pair device has PAIR_FINGERS fingers, so its figures are that many."""
    values = {}
    pair = table["pair"]
    for index in range(len(units.PAIR_UA_PER_UM)):
        for key, name in (("id_a", "id"), ("gm_s", "gm"), ("gds_s", "gds"),
                          ("cgg_f", "cgg"), ("cdd_f", "cdd"), ("cgd_f", "cgd"),
                          ("cdg_f", "cdg")):
            values[f"pair_{name}_{index}"] = pair[key][index] * units.PAIR_FINGERS
        values[f"pair_vs_{index}"] = pair["vs_v"][index]
    for index, value in enumerate(table["rppd"]["r_ohm"]):
        values[f"rppd_r_{index}"] = value
    for index, value in enumerate(table["mirror"]["vgs_v"]):
        values[f"mirror_vgs_{index}"] = value
    return values


def test_parse_round_trip(typical):
    again = units.parse(printed(typical), SIZES)
    assert again["rppd"]["sheet_ohm"] == pytest.approx(typical["rppd"]["sheet_ohm"])
    assert again["pair"]["gm_id"] == pytest.approx(typical["pair"]["gm_id"])
    assert again["pair"]["cdd_f"] == pytest.approx(typical["pair"]["cdd_f"])


def test_pair_finger_is_taken_from_a_many_finger_device(typical, tmp_path):
    """The per-finger drain capacitance of one ng=90 device, by its own .ac run,
    against the table's figure at the same current: single fingers would read
    about 57% high (164 fF against 104 fF for 90 fingers of 2 um at 1.8 mA)."""
    corner = corners.by_name("typical")
    deck = "\n".join([
        "* leantank pair of 90 fingers",
        ngspice.corner_header(corner),
        "vd d 0 dc {vdd} ac 1",
        "vg g 0 dc {vdd}",
        f"x1 d g s 0 sg13_lv_nmos w={90 * SIZES.pair_finger_um:g}u "
        f"l={SIZES.pair_length_um:g}u ng=90",
        "is s 0 1.8m",
        "cs s 0 1",
        ".control",
        "set num_threads=1",
        "ac lin 1 2.45e9 2.45e9",
        "let cdd = imag(-i(vd)) / (2 * pi * 2.45e9)",
        "print cdd",
        ".endc",
        ".end",
    ]) + "\n"
    whole = ngspice.run(deck, tmp_path)["cdd"]
    table = units.pair_at(typical, 1.8e-3 / 90)
    print(f"\n90 fingers: {whole * 1e15:.1f} fF, table {90 * table['cdd_f'] * 1e15:.1f} fF")
    assert 90 * table["cdd_f"] == pytest.approx(whole, rel=0.05)


@pytest.mark.parametrize("change", ["missing", "nan", "negative gm", "wrong current"])
def test_garbled_values_fail(typical, change):
    values = printed(typical)
    if change == "missing":
        del values["pair_cgd_3"]
    elif change == "nan":
        values["mirror_vgs_2"] = math.nan
    elif change == "negative gm":
        values["pair_gm_1"] = -values["pair_gm_1"]
    else:
        values["pair_id_0"] *= 1.01
    with pytest.raises(ngspice.SimulationError):
        units.parse(values, SIZES)


# ------------------------------------------------------------------------------
# Kit values
# ------------------------------------------------------------------------------
def test_rppd_against_the_kit(typical):
    """res_typ sets rsh_rppd = 260 ohm/sq. The rppd subcircuit widens the body
    by 6 nm (weff = w + 0.006 um) and adds rzspec / w = 35e-6 / 2e-6 = 17.5 ohm
    at each end, so a 2 um wide resistor reads 260 x 2 / 2.006 = 259.2 ohm/sq
    on its drawn width and 35 ohm for both ends."""
    rppd = typical["rppd"]
    print(f"\nrppd sheet {rppd['sheet_ohm']:.1f} ohm/sq, ends {rppd['end_ohm']:.1f} ohm")
    assert rppd["sheet_ohm"] == pytest.approx(259.2, rel=0.10)
    assert rppd["end_ohm"] == pytest.approx(35.0, rel=0.10)
    assert units.rppd_ohm(typical, 20.0) == pytest.approx(259.2 * 10 + 35, rel=0.10)


def test_pair_trends(typical):
    pair = typical["pair"]
    # gm/Id falls and VGS rises with current density
    assert all(a > b for a, b in zip(pair["gm_id"], pair["gm_id"][1:]))
    assert all(a > b for a, b in zip(pair["vs_v"], pair["vs_v"][1:]))
    assert 1e-15 < pair["cgg_f"][3] < 10e-15
    assert pair["cgd_f"][3] < pair["cgg_f"][3]


# ------------------------------------------------------------------------------
# Look-ups
# ------------------------------------------------------------------------------
def test_lookup_inside_and_past_the_sweep(typical):
    currents = typical["pair"]["id_a"]
    assert units.pair_at(typical, currents[-1])["gm_s"] == pytest.approx(typical["pair"]["gm_s"][-1])
    assert units.pair_at(typical, currents[0])["gm_s"] == pytest.approx(typical["pair"]["gm_s"][0])
    middle = math.sqrt(currents[2] * currents[3])
    assert typical["pair"]["gm_id"][3] < units.pair_at(typical, middle)["gm_id"] \
        < typical["pair"]["gm_id"][2]

    for current in (currents[-1] * 1.001, currents[0] * 0.999, math.nan):
        with pytest.raises(ValueError):
            units.pair_at(typical, current)
    mirror = typical["mirror"]["id_a"]
    with pytest.raises(ValueError):
        units.mirror_vgs(typical, mirror[-1] * 1.001)


def test_lookup_falls_back_to_the_project_cache(tmp_path):
    own, build = tmp_path / "own", tmp_path / "build"
    table = {"a": {"x": 1}, "b": {"y": 2}}
    units.store(own / "typical-key.json", table)
    assert units.lookup(build, own, "typical-key.json", ("a", "b")) == table
    assert units.lookup(build, own, "typical-other.json", ("a", "b")) is None
    assert units.lookup(build, own, "typical-key.json", ("a", "c")) is None
    (own / "typical-key.json").write_text("{garbled")
    assert units.lookup(build, own, "typical-key.json", ("a", "b")) is None
    units.store(build / "typical-key.json", table)
    assert units.lookup(build, own, "typical-key.json", ("a", "b")) == table
