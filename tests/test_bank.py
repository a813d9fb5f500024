# ------------------------------------------------------------------------------
# test_bank.py    bank unit characterisation and its sizing
# ------------------------------------------------------------------------------
import math

import pytest

from leantank import bank, banksize, corners, ngspice

SIZES = bank.BankSizes(10.0, 10.0)
OMEGA = 2 * math.pi * 2.45e9


@pytest.fixture(scope="module")
def tables(tmp_path_factory):
    folder = tmp_path_factory.mktemp("bank")
    return bank.characterise_all(SIZES, corners.load(), folder / "runs", cache=folder / "cache")


def test_set_bit_has_vgs_of_the_supply(tables):
    for name, table in tables.items():
        vdd = corners.by_name(name).vdd
        for vgs in table["on"]["vgs_v"]:
            assert vgs >= 0.9 * vdd, f"{name}: VGS {vgs:.3f} V with the bit set"


def test_set_bit_steps_the_capacitance(tables):
    for table in tables.values():
        for on, off in zip(table["on"]["c_node_f"], table["off"]["c_node_f"]):
            assert on > 4 * off


def ron_deck(corner, width_um):
    return "\n".join([
        f"* switch on-resistance, {corner.name}", ngspice.corner_header(corner), "",
        "vdd vdd 0 {vdd}", "vs s 0 0", "id 0 d 1e-4",
        f"xs d vdd s 0 sg13_lv_nmos w={width_um:g}u l=0.13u ng={round(width_um / 2)}",
        ".control", "set num_threads=1", "op", "let ron = v(d) / 1e-4", "print ron", ".endc",
        ".end", ""])


def test_q_against_the_switch_resistance(tables, tmp_path):
    """Q of a set bit by hand: the switch's on-resistance in series with the
    two unit capacitors, 1 / (w Ron C/2), against the characterised figure."""
    corner = corners.by_name("typical")
    width = 40.0
    ron = ngspice.run(ron_deck(corner, width), tmp_path)["ron"]
    unit = 1.5e-15 * 100 + 40e-18 * 40
    hand = 1 / (OMEGA * ron * unit / 2)
    found = banksize.q_on(tables["typical"], width)
    print(f"Ron {ron:.2f} ohm, Q by hand {hand:.1f}, characterised {found:.1f}")
    assert found == pytest.approx(hand, rel=0.15)


def test_off_node_follows_the_swing(tables):
    for table in tables.values():
        peaks = table["peaks"]
        for amplitude, top, bottom in zip(peaks["amplitude_v"], peaks["node_max_v"],
                                          peaks["node_min_v"]):
            assert top - bank.VBS_V == pytest.approx(amplitude, rel=0.25)
            assert bank.VBS_V - bottom == pytest.approx(amplitude, rel=0.25)


# ------------------------------------------------------------------------------
# Parsing
# ------------------------------------------------------------------------------
def small_values():
    values = {}
    for index, _ in enumerate(bank.SWITCH_UM):
        values[f"vgs_{index}"] = 1.2
        for state, capacitance in (("on", 75e-15), ("off", 10e-15)):
            values[f"c_{state}{index}"] = capacitance
            values[f"g_{state}{index}"] = 1e-5
            values[f"r_{state}{index}"] = 20.0
    return values


def test_small_values_by_hand():
    found = bank.parse_small(small_values())
    assert found["on"]["c_node_f"][0] == pytest.approx(150e-15)
    assert found["off"]["c_node_f"][-1] == pytest.approx(20e-15)


@pytest.mark.parametrize("name, value", [("c_on2", None), ("g_off0", None), ("vgs_1", None),
                                         ("c_on3", float("nan")), ("r_on0", -1.0),
                                         ("c_off4", 80e-15)])
def test_missing_or_unphysical_value_fails(name, value):
    values = small_values()
    if value is None:
        del values[name]
    else:
        values[name] = value
    with pytest.raises(ngspice.SimulationError):
        bank.parse_small(values)


# ------------------------------------------------------------------------------
# Sizing pieces
# ------------------------------------------------------------------------------
def made_table(q_at_40):
    """A made-up unit whose set bit's Q grows in proportion to the switch width."""
    widths = list(bank.SWITCH_UM)
    capacitance = 150e-15
    return {"switch_um": widths,
            "on": {"c_node_f": [capacitance] * len(widths),
                   "g_diff_s": [OMEGA * capacitance / 2 / (q_at_40 * width / 40) for width in widths],
                   "vgs_v": [1.2] * len(widths)},
            "off": {"c_node_f": [20e-15] * len(widths), "g_diff_s": [1e-6] * len(widths)}}


@pytest.mark.parametrize("order", [1, -1])
def test_switch_width_is_the_least_that_holds_q(order):
    tables = {"strong": made_table(80.0), "weak": made_table(40.0)}
    tables = dict(list(tables.items())[::order])
    width = banksize.switch_width(tables)
    assert min(banksize.q_on(table, width) for table in tables.values()) >= banksize.Q_BANK_MIN
    narrower = width - banksize.SWITCH_STEP_UM
    assert min(banksize.q_on(table, narrower) for table in tables.values()) < banksize.Q_BANK_MIN


def test_switch_width_refused_when_no_width_holds():
    with pytest.raises(banksize.BankError, match="bank_q"):
        banksize.switch_width({"weak": made_table(5.0)})


def test_unit_outside_the_grid_fails():
    with pytest.raises(banksize.BankError, match="bank_switch_um"):
        banksize.unit_at(made_table(40.0), bank.SWITCH_UM[-1] + 1)


@pytest.mark.parametrize("capacitance", [50e-15, 470e-15, 7e-12, 20e-12])
def test_fixed_units_give_their_capacitance(capacitance):
    fixed = banksize.fixed_side(capacitance)
    assert fixed["w_um"] <= banksize.FIXED_MAX_UM
    assert banksize.fixed_f(fixed) == pytest.approx(capacitance, rel=2e-3)


def test_fixed_units_under_the_least_unit():
    least = banksize.fixed_f({"w_um": banksize.FIXED_MIN_UM, "l_um": banksize.FIXED_MIN_UM,
                              "count": 1})
    assert banksize.fixed_side(least * 0.49)["count"] == 0
    assert banksize.fixed_side(least * 0.51)["count"] == 1
    assert banksize.fixed_side(least * 0.51)["w_um"] == banksize.FIXED_MIN_UM

