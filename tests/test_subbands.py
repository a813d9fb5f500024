# ------------------------------------------------------------------------------
# test_subbands.py    sub-bands, overlaps and cover on hand-made tables
# ------------------------------------------------------------------------------
import pytest

from leantank import subbands

COVERED = {0: (2.48, 2.62), 1: (2.40, 2.53), 2: (2.33, 2.45), 3: (2.26, 2.37)}


def turned(table):
    return dict(reversed(list(table.items())))


@pytest.mark.parametrize("table", [COVERED, turned(COVERED)])
def test_covered_band(table):
    found = subbands.margins(table, 2.40, 2.50)
    assert found["cover_low_ghz"] == pytest.approx(2.26)
    assert found["cover_high_ghz"] == pytest.approx(2.62)
    assert found["low_margin_mhz"] == pytest.approx(140)
    assert found["high_margin_mhz"] == pytest.approx(120)
    overlaps = subbands.overlaps(table)
    assert [item["codes"] for item in overlaps] == [(3, 2), (2, 1), (1, 0)]
    assert [item["overlap_mhz"] for item in overlaps] == pytest.approx([40, 50, 50])


@pytest.mark.parametrize("order", [1, -1])
def test_gap_between_two_codes(order):
    table = {0: (2.52, 2.62), 1: (2.44, 2.51), 2: (2.35, 2.45), 3: (2.28, 2.37)}
    table = dict(list(table.items())[::order])
    overlaps = {item["codes"]: item["overlap_mhz"] for item in subbands.overlaps(table)}
    assert overlaps[(1, 0)] == pytest.approx(-10)
    found = subbands.margins(table, 2.40, 2.50)
    # the merged interval holding 2.45 GHz ends at code 1's top, short of 2.50
    assert found["cover_low_ghz"] == pytest.approx(2.28)
    assert found["cover_high_ghz"] == pytest.approx(2.51)
    assert found["high_margin_mhz"] == pytest.approx(10)
    gap = {0: (2.47, 2.62), 1: (2.40, 2.44), 2: (2.33, 2.41), 3: (2.26, 2.37)}
    missed = subbands.margins(gap, 2.40, 2.50)
    assert missed["cover_low_ghz"] == missed["cover_high_ghz"] == pytest.approx(2.45)
    assert missed["low_margin_mhz"] == pytest.approx(-50)
    assert missed["high_margin_mhz"] == pytest.approx(-50)


def test_band_that_ends_inside_a_code():
    table = {0: (2.47, 2.49), 1: (2.42, 2.48), 2: (2.41, 2.44), 3: (2.30, 2.42)}
    found = subbands.margins(table, 2.40, 2.50)
    assert found["cover_high_ghz"] == pytest.approx(2.49)
    assert found["high_margin_mhz"] == pytest.approx(-10)
    assert found["low_margin_mhz"] == pytest.approx(100)


def test_falling_code_keeps_its_ends():
    table = {0: (2.62, 2.48), 1: (2.40, 2.53)}
    assert subbands.sub_bands(table)[0] == (2.48, 2.62)


@pytest.mark.parametrize("table", [{}, {0: (2.4,)}, {0: (2.4, float("nan"))}, {0: (2.4, -1.0)},
                                   {0: ("2.4", 2.5)}, {0: None}, [(2.4, 2.5)]])
def test_garbled_table_fails(table):
    with pytest.raises(subbands.BandError):
        subbands.margins(table, 2.40, 2.50)
