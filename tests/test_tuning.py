# ------------------------------------------------------------------------------
# test_tuning.py    KVCO figure, level choice and span prediction
# ------------------------------------------------------------------------------
import math

import numpy
import pytest

from leantank import tuning

L_DIFF = 4.0e-9
GRID_V = [round(0.05 * step, 2) for step in range(25)]
LEVELS = [round(0.5 + 0.1 * step, 2) for step in range(9)]
AMPS   = [0.1, 0.2, 0.35, 0.5, 0.65, 0.8]


def node_f(freq_hz):
    return 2 / (L_DIFF * (2 * math.pi * freq_hz) ** 2)


# ------------------------------------------------------------------------------
# KVCO figure
# ------------------------------------------------------------------------------
def test_even_steps_give_zero():
    freqs = [2.40e9 + 10e6 * step for step in range(7)]
    assert tuning.kvco_dev_pct(freqs) == pytest.approx(0, abs=1e-9)


def test_one_doubled_step_by_hand():
    # six steps of 10, 10, 10, 20, 10, 10 MHz: mean 70/0.6 MHz/V, the long
    # step 200 MHz/V, so (200 - 116.67) / 116.67 = 71.4%
    steps = [10e6, 10e6, 10e6, 20e6, 10e6, 10e6]
    freqs = [2.40e9]
    for step in steps:
        freqs.append(freqs[-1] + step)
    mean = 70e6 / 0.6
    assert tuning.kvco_dev_pct(freqs) == pytest.approx((200e6 - mean) / mean * 100, rel=1e-9)


def test_flat_and_falling_give_999():
    assert tuning.kvco_dev_pct([2.45e9] * 7) == 999
    assert tuning.kvco_dev_pct([2.45e9 + 0.05e6 * step for step in range(7)]) == 999
    assert tuning.kvco_dev_pct([2.45e9 - 10e6 * step for step in range(7)]) == 999


@pytest.mark.parametrize("freqs", [[], [2.4e9], [2.4e9, float("nan")], [2.4e9, -1.0],
                                   [2.4e9, "2.41e9x"]])
def test_garbled_frequencies_fail(freqs):
    with pytest.raises((ValueError, TypeError)):
        tuning.kvco_dev_pct(freqs)


def test_kvco_case_on_a_hand_made_table():
    """Capacitances that give the frequencies of the doubled step exactly."""
    steps = [10e6, 10e6, 10e6, 20e6, 10e6, 10e6]
    freqs = [2.40e9]
    for step in steps:
        freqs.append(freqs[-1] + step)
    totals = [node_f(freq) for freq in freqs]
    fixed = 1.5e-12
    varactor = [totals[0] - fixed + 50e-15] + [total - fixed for total in totals] \
        + [totals[-1] - fixed]
    plan = [totals[-1]]
    found = tuning.kvco_case(varactor, plan, L_DIFF)
    assert found == pytest.approx(tuning.kvco_dev_pct(freqs), rel=1e-9)
    assert found == pytest.approx(71.43, abs=0.01)


def test_kvco_case_of_a_flat_table():
    varactor = [200e-15] * 9
    assert tuning.kvco_case(varactor, [1.8e-12, 2.0e-12], L_DIFF) == 999


def test_kvco_case_takes_the_worst_code():
    steps = [10e6, 10e6, 10e6, 20e6, 10e6, 10e6]
    freqs = [2.40e9]
    for step in steps:
        freqs.append(freqs[-1] + step)
    totals = [node_f(freq) for freq in freqs]
    varactor = [totals[0] + 1e-15] + totals + [totals[-1]]
    varactor = [value - totals[-1] + 300e-15 for value in varactor]
    alone = tuning.kvco_case(varactor, [totals[-1]], L_DIFF)
    loaded = tuning.kvco_case(varactor, [totals[-1] + 2e-12], L_DIFF)
    assert loaded != pytest.approx(alone)
    for plan in ([totals[-1], totals[-1] + 2e-12], [totals[-1] + 2e-12, totals[-1]]):
        assert tuning.kvco_case(varactor, plan, L_DIFF) == pytest.approx(max(alone, loaded))


# ------------------------------------------------------------------------------
# A made-up unit: a tanh C-V at each level, widened by the amplitude
# ------------------------------------------------------------------------------
C_MAX, C_MIN, OFFSET, WIDTH = 30e-15, 8e-15, 0.40, 0.04


def made_c(level, vctrl, amplitude, offset=OFFSET):
    width = WIDTH + 0.9 * amplitude
    return C_MIN + (C_MAX - C_MIN) / 2 * (1 + math.tanh((level - offset - vctrl) / width))


def made_table(name="typical", offset=OFFSET):
    points = [(level, vctrl) for level in LEVELS for vctrl in GRID_V]
    large = [[{"c_f": made_c(level, vctrl, amplitude, offset),
               "vch_max": level + 0.3 * amplitude, "vch_min": level - 0.3 * amplitude}
              for level, vctrl in points] for amplitude in AMPS]
    coupling = 100e-15
    small = [made_c(level, vctrl, 0.0, offset) for level, vctrl in points]
    # the channel capacitance whose series with the coupling gives the tank value
    channel = [value * coupling / (coupling - value) for value in small]
    return {"corner": {"name": name}, "vctrl_v": GRID_V, "levels_v": LEVELS, "amplitude_v": AMPS,
            "large": {"8": large}, "small": {"c_f": channel, "g_s": [1e-9] * len(points)},
            "coupling": {"side_um": [8.0], "c_f": [coupling]},
            "rhigh": {"w_um": 0.5, "sheet_ohm": 1600.0, "end_ohm": 300.0,
                      "l_um": [5.0, 160.0], "r_ohm": [16300.0, 512300.0],
                      "c_f": [0.3e-15, 4.0e-15], "g_s": [6.1e-5, 4e-6]}}


def test_unit_reads_the_made_table_back():
    unit = tuning.Unit(made_table())
    for level, vctrl, amplitude in ((0.8, 0.45, 0.2), (1.0, 0.7, 0.5), (0.6, 0.1, 0.65)):
        found = unit.large_c("8", amplitude, level, [vctrl])[0]
        assert found == pytest.approx(made_c(level, vctrl, amplitude), rel=1e-9)
    between = unit.large_c("8", 0.275, 0.9, [0.5])[0]
    low, high = (made_c(0.9, 0.5, amplitude) for amplitude in (0.2, 0.35))
    assert between == pytest.approx((low + high) / 2, rel=1e-9)
    small = unit.small_tank_c("8", 0.9, [0.5])[0]
    assert small == pytest.approx(made_c(0.9, 0.5, 0.0), rel=1e-9)


def test_level_between_grid_points_follows_the_shift():
    unit = tuning.Unit(made_table())
    found = unit.large_c("8", 0.2, 0.95, numpy.array(GRID_V[4:20]))
    expected = [made_c(0.95, vctrl, 0.2) for vctrl in GRID_V[4:20]]
    assert numpy.allclose(found, expected, rtol=1e-6)


@pytest.mark.parametrize("amplitude, level", [(0.85, 0.9), (-0.1, 0.9), (0.2, 0.45), (0.2, 1.35)])
def test_outside_the_table_fails(amplitude, level):
    unit = tuning.Unit(made_table())
    with pytest.raises(ValueError):
        unit.large_c("8", amplitude, level, [0.5])


def test_garbled_table_fails():
    table = made_table()
    table["large"]["5.5"] = table["large"]["8"]
    with pytest.raises(ValueError):
        tuning.Unit(table)
    table = made_table()
    table["small"]["c_f"] = table["small"]["c_f"][:-3]
    with pytest.raises(ValueError):
        tuning.Unit(table)


def test_array_order_does_not_change_kvco():
    unit = tuning.Unit(made_table())
    arrays = tuning._arrays([0.7, 0.9, 1.1], ["8", "8", "8"], [1.0, 1.0, 1.5])
    counts = [6, 6, 9]
    levels = [0.7, 0.9, 1.1]
    forward = tuning.array_c(unit, arrays, counts, 0.2, levels, tuning.VCTRL_ALL)
    order = [2, 0, 1]
    turned = tuning.array_c(unit, [arrays[index] for index in order],
                            [counts[index] for index in order],
                            0.2, [levels[index] for index in order], tuning.VCTRL_ALL)
    assert numpy.allclose(forward, turned, rtol=1e-12)
    plan = [1.9e-12, 2.0e-12]
    assert tuning.kvco_case(forward, plan, L_DIFF) == pytest.approx(
        tuning.kvco_case(turned, plan, L_DIFF))


# ------------------------------------------------------------------------------
# Choice of arrays
# ------------------------------------------------------------------------------
def chooser(slow, typical, order=1):
    """Two corners with the same made-up unit, each at its own amplitude."""
    names = ["typical", "slow"][::order]
    tables = {name: tuning.Unit(made_table(name)) for name in names}
    amplitudes = {"typical": {"least": typical, "greatest": typical, "peak": typical},
                  "slow": {"least": slow, "greatest": slow, "peak": slow}}
    amplitudes = {name: amplitudes[name] for name in names}
    vdd = {name: 1.2 for name in names}
    plan = {name: [1.9e-12, 2.0e-12, 2.1e-12, 2.2e-12] for name in names}
    return tuning.Chooser(tables, vdd, amplitudes, plan, L_DIFF, 200e-15, 0.4)


@pytest.mark.parametrize("order", [1, -1])
def test_two_arrays_hold_at_large_amplitudes(order):
    found = chooser(0.35, 0.65, order).choose()
    assert len(found["arrays"]) == 2
    assert found["kvco_dev_pct"] <= tuning.KVCO_TARGET_PCT


@pytest.mark.parametrize("order", [1, -1])
def test_small_amplitude_needs_a_third_array(order):
    found = chooser(0.1, 0.65, order).choose()
    assert len(found["arrays"]) >= 3
    two = chooser(0.1, 0.65, order)
    best_two = min((two.evaluate(arrays) for arrays in two.candidates(2)),
                   key=lambda found: found["kvco_dev_pct"])
    assert best_two["kvco_dev_pct"] > tuning.KVCO_TARGET_PCT


@pytest.mark.parametrize("order", [1, -1])
def test_amplitudes_in_both_orders_choose_alike(order):
    """The least amplitude at either corner, and the corners listed either way."""
    first = chooser(0.1, 0.65, order).choose()
    second = chooser(0.65, 0.1, order).choose()
    assert len(first["arrays"]) >= 3
    assert [array["level_v"] for array in first["arrays"]] == \
        [array["level_v"] for array in second["arrays"]]
    assert first["counts"] == second["counts"]
    assert first["kvco_dev_pct"] == pytest.approx(second["kvco_dev_pct"])


def test_no_arrangement_is_refused_naming_the_figure():
    with pytest.raises(tuning.TuningError, match="kvco_dev_pct"):
        chooser(0.0, 0.0).choose()


# ------------------------------------------------------------------------------
# Span
# ------------------------------------------------------------------------------
def test_span_puts_each_end_in_series():
    """Each end times the unit count in series with the coupling, then the
    difference; never the unit span put in series."""
    unit = tuning.Unit(made_table())
    arrays = tuning._arrays([0.9], ["8"], [1.0])
    count, length = 6, 40.0
    found = tuning.span_f(unit, arrays, [count], [0.9], [length])
    channel = unit.at_level(unit.small_c, 0.9, [0.2, 1.0])
    extra = unit.rhigh_c_f(length)
    coupling = count * 100e-15
    ends = [(count * value + extra) * coupling / (count * value + extra + coupling)
            for value in channel]
    assert found["span_ff"] == pytest.approx((ends[0] - ends[1]) * 1e15, rel=1e-9)
    wrong = count * (channel[0] - channel[1])
    wrong = wrong * coupling / (wrong + coupling) * 1e15
    assert abs(wrong / found["span_ff"] - 1) > 0.05


# ------------------------------------------------------------------------------
# Bias resistors
# ------------------------------------------------------------------------------
def least_q(units, array, count, length):
    return min(tuning.quality(tuning.array_admittance(unit, array, count, 0.9, 1.0, length))
               for unit in units.values())


@pytest.mark.parametrize("order", [1, -1])
def test_bias_length_is_the_shortest_that_holds_the_target(order):
    names = ["typical", "slow"][::order]
    units = {name: tuning.Unit(made_table(name)) for name in names}
    units[names[0]].rhigh = dict(units[names[0]].rhigh, g_s=[8e-5, 5e-6])
    levels = {name: [0.9] for name in names}
    array = tuning._arrays([0.9], ["8"], [1.0])[0]
    length = tuning.bias_length_um(units, levels, array, 12, 0)
    assert least_q(units, array, 12, length) >= tuning.Q_VAR_MIN
    assert least_q(units, array, 12, length - 0.05) < tuning.Q_VAR_MIN


def test_bias_length_takes_the_greatest_q_where_none_holds():
    units = {"typical": tuning.Unit(made_table())}
    levels = {"typical": [0.9]}
    array = tuning._arrays([0.9], ["8"], [1.0])[0]
    length = tuning.bias_length_um(units, levels, array, 1, 0)
    best = least_q(units, array, 1, length)
    assert best < tuning.Q_VAR_MIN
    for other in (tuning.RHIGH_MIN_UM, 40.0, tuning.RHIGH_MAX_UM):
        assert least_q(units, array, 1, other) <= best + 1e-9


def test_rhigh_outside_its_table_fails():
    unit = tuning.Unit(made_table())
    with pytest.raises(ValueError):
        unit.rhigh_admittance(4.0)
    with pytest.raises(ValueError):
        unit.rhigh_admittance(161.0)
