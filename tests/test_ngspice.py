# ------------------------------------------------------------------------------
# test_ngspice.py    SPICE line reader shared by the report and extraction
# ------------------------------------------------------------------------------
import pytest

from leantank import ngspice


def test_continuations_join_and_comments_drop():
    text = "* title\n\nXL$1 a b\n+ c inductor3\n* note\nC1 a 0 1f\n"
    assert ngspice.logical_lines(text) == ["XL$1 a b c inductor3", "C1 a 0 1f"]


def test_leading_continuation_fails():
    with pytest.raises(ValueError, match="continuation"):
        ngspice.logical_lines("+ a b\n")
