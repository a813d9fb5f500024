# ------------------------------------------------------------------------------
# test_varactor.py    varactor unit decks, fundamental and table parsing
# ------------------------------------------------------------------------------
import dataclasses
import math

import numpy
import pytest

from leantank import corners, ngspice, varactor

SIZES   = varactor.VaractorSizes(5.0, 0.5)
TYPICAL = corners.by_name("typical")
PERIOD  = 1 / varactor.FREQ_HZ


def sine_run(capacitance, amplitude, loss=0.0, periods=varactor.PERIODS, points=400):
    """Time, current and channel voltage of a linear capacitor driven by
    VDD + a sin(wt), with a conductance beside it."""
    times = numpy.linspace(0, periods * PERIOD, periods * points + 1)
    omega = 2 * math.pi * varactor.FREQ_HZ
    current = capacitance * amplitude * omega * numpy.cos(omega * times) \
        + loss * amplitude * numpy.sin(omega * times)
    channel = 0.9 + 0.7 * amplitude * numpy.sin(omega * times)
    return times, current, channel


def test_fundamental_reads_back_a_linear_capacitor():
    times, current, channel = sine_run(30e-15, 0.3, loss=2e-6)
    found = varactor.fundamental(times, current, channel, 0.3)
    assert found["c_f"] == pytest.approx(30e-15, rel=1e-3)
    assert found["vch_max"] == pytest.approx(0.9 + 0.21, abs=1e-3)
    assert found["vch_min"] == pytest.approx(0.9 - 0.21, abs=1e-3)


def test_fundamental_sense_follows_the_current():
    times, current, channel = sine_run(30e-15, 0.3)
    found = varactor.fundamental(times, -current, channel, 0.3)
    assert found["c_f"] == pytest.approx(-30e-15, rel=1e-3)


def test_short_transient_fails():
    times, current, channel = sine_run(30e-15, 0.3, periods=3)
    with pytest.raises(ngspice.SimulationError, match="shorter"):
        varactor.fundamental(times, current, channel, 0.3)


def test_deck_holds_every_grid_point_and_the_corner():
    text = varactor.large_deck(SIZES, TYPICAL, 8.0, 0.35)
    points = len(varactor.LEVELS_V) * len(varactor.VCTRL_V)
    fingers = varactor.FINGERS
    assert text.count(f"cap_cmim w=8u l=8u m={fingers}") == points
    assert text.count(f"sg13_lv_pmos w={5 * fingers}u l=0.5u ng={fingers} m=1") == points
    assert "sin({vdd} 0.35 2.45e+09)" in text
    assert ".lib cornerMOSlv.lib mos_tt" in text
    small = varactor.small_deck(SIZES, TYPICAL)
    assert small.count("rhigh w=0.5u") == len(varactor.RHIGH_L_UM)


def test_cache_key_follows_sizes_corner_and_kit():
    base = varactor.cache_key(SIZES, TYPICAL, "kit")
    assert varactor.cache_key(SIZES, TYPICAL, "kit") == base
    assert varactor.cache_key(dataclasses.replace(SIZES, w_um=10.0), TYPICAL, "kit") != base
    assert varactor.cache_key(SIZES, corners.by_name("fast_cold"), "kit") != base
    assert varactor.cache_key(SIZES, TYPICAL, "another") != base


@pytest.mark.parametrize("text", ["", "1 2 3\n", "garbage here\n"])
def test_garbled_transient_file_fails(tmp_path, text):
    path = tmp_path / "large.txt"
    path.write_text(text)
    with pytest.raises(ngspice.SimulationError):
        varactor.parse_large(path, 0.3)


def test_missing_transient_file_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        varactor.parse_large(tmp_path / "large.txt", 0.3)


def small_values():
    points = len(varactor.LEVELS_V) * len(varactor.VCTRL_V)
    values = {f"c_{point}": 20e-15 for point in range(points)}
    values.update({f"g_{point}": 1e-8 for point in range(points)})
    values.update({f"k_{index}": 90e-15 for index in range(len(varactor.COUPLING_UM))})
    for index, length in enumerate(varactor.RHIGH_L_UM):
        values.update({f"rhigh_r_{index}": 500 + 3200 * length,
                       f"rhigh_c_{index}": 0.05e-15 * length, f"rhigh_g_{index}": 1e-5})
    return values


def test_small_table_by_hand():
    small, coupling, rhigh = varactor.parse_small(small_values())
    assert rhigh["sheet_ohm"] == pytest.approx(3200 * varactor.RHIGH_W_UM)
    assert rhigh["end_ohm"] == pytest.approx(500)
    assert small["c_f"][0] == pytest.approx(20e-15 / varactor.FINGERS)
    assert coupling["c_f"] == [90e-15] * len(varactor.COUPLING_UM)


@pytest.mark.parametrize("name, value", [("c_3", None), ("k_0", None), ("rhigh_r_1", None),
                                         ("c_3", -1e-15), ("rhigh_c_0", float("nan")),
                                         ("rhigh_g_2", None), ("rhigh_r_1", 10.0)])
def test_missing_or_unphysical_small_value_fails(name, value):
    values = small_values()
    if value is None:
        del values[name]
    else:
        values[name] = value
    with pytest.raises(ngspice.SimulationError):
        varactor.parse_small(values)
