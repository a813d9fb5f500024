# ------------------------------------------------------------------------------
# test_span_ratio.py    varactor span post script on hand-made inputs
# ------------------------------------------------------------------------------
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT   = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "span_ratio.py"
DECK   = ROOT / "benches" / "varactor.sp"
RATIO  = re.compile(r"^span_ratio = (\S+)$", re.MULTILINE)


def deck_output(low, high, span):
    return f"cvar_low_ff = {low}\ncvar_high_ff = {high}\nspan_ff = {span}\n"


def record(spans):
    return {"name": "leantank", "tune": {"span": {corner: {"span_ff": value}
                                                  for corner, value in spans.items()}}}


def run(tmp_path, output=None, sizing=None, corner="typical"):
    """The script as signoff starts it, with the run folder and the record in tmp_path."""
    folder = tmp_path / "run"
    folder.mkdir(parents=True)
    if output is not None:
        (folder / "varactor.txt").write_text(output)
    path = tmp_path / "sizing.json"
    if sizing is not None:
        path.write_text(sizing if isinstance(sizing, str) else json.dumps(sizing))

    environment = {key: value for key, value in os.environ.items()
                   if not key.startswith("SIGNOFF_")}
    environment["SIGNOFF_DIR"] = str(folder)
    if corner is not None:
        environment["SIGNOFF_CORNER"] = corner
    done = subprocess.run([sys.executable, str(SCRIPT), str(path)], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)
    return done, [float(value) for value in RATIO.findall(done.stdout)]


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("measured, predicted, ratio", [
    (79.99,  100.0, 0.7999),
    (125.01, 100.0, 1.2501),
    (219.661, 225.9, 219.661 / 225.9),
    (0.0,    225.9, 0.0),
    (-0.5,   100.0, -0.005),
    (1.38954e-06, 225.9, 1.38954e-06 / 225.9),
])
def test_ratio_printed_unclipped(tmp_path, measured, predicted, ratio):
    done, values = run(tmp_path, deck_output(323.5, 103.9, measured),
                       record({"typical": predicted, "slow_hot": 1.0}))
    assert done.returncode == 0, done.stderr
    assert values == [pytest.approx(ratio, rel=1e-12)]


def test_just_under_and_just_over_stay_outside(tmp_path):
    under, values = run(tmp_path / "under", deck_output(1, 1, 79.99999), record({"typical": 100}))
    assert under.returncode == 0 and values[0] < 0.8
    over, values = run(tmp_path / "over", deck_output(1, 1, 125.00001), record({"typical": 100}))
    assert over.returncode == 0 and values[0] > 1.25


def test_corner_picks_its_own_prediction(tmp_path):
    spans = {"typical": 200.0, "slow_hot": 250.0}
    for corner, ratio in (("typical", 1.1), ("slow_hot", 0.88)):
        done, values = run(tmp_path / corner, deck_output(1, 1, 220), record(spans), corner)
        assert done.returncode == 0, done.stderr
        assert values == [pytest.approx(ratio)]


def test_ngspice_exponent_is_read(tmp_path):
    done, values = run(tmp_path, deck_output(95.1, 95.1, "1.38954E-06"), record({"typical": 225.9}))
    assert done.returncode == 0, done.stderr
    assert values == [pytest.approx(1.38954e-06 / 225.9)]


# ------------------------------------------------------------------------------
# Refused inputs
# ------------------------------------------------------------------------------
GOOD = deck_output(323.5, 103.9, 219.7)


@pytest.mark.parametrize("output, sizing, corner", [
    (None, record({"typical": 225.9}), "typical"),
    ("", record({"typical": 225.9}), "typical"),
    ("cvar_low_ff = 323.5\ncvar_high_ff = 103.9\n", record({"typical": 225.9}), "typical"),
    (deck_output(323.5, 103.9, "21x.7"), record({"typical": 225.9}), "typical"),
    (deck_output(323.5, 103.9, "nan"), record({"typical": 225.9}), "typical"),
    (deck_output(323.5, 103.9, "1_000"), record({"typical": 225.9}), "typical"),
    (deck_output(323.5, 103.9, ""), record({"typical": 225.9}), "typical"),
    (GOOD + "span_ff = 219.7\n", record({"typical": 225.9}), "typical"),
    (GOOD, record({"slow_hot": 225.9}), "typical"),
    (GOOD, {"name": "leantank"}, "typical"),
    (GOOD, {"tune": {"span": {"typical": {}}}}, "typical"),
    (GOOD, None, "typical"),
    (GOOD, "{ not json", "typical"),
    (GOOD, record({"typical": 0}), "typical"),
    (GOOD, record({"typical": -225.9}), "typical"),
    (GOOD, record({"typical": "225.9"}), "typical"),
    (GOOD, record({"typical": None}), "typical"),
    (GOOD, record({"typical": True}), "typical"),
    (GOOD, '{"tune": {"span": {"typical": {"span_ff": NaN}}}}', "typical"),
    (GOOD, record({"typical": 225.9}), None),
], ids=["no deck output", "empty deck output", "no span line", "garbled span", "nan span",
        "underscored span", "empty span", "two span lines", "missing corner", "no tune record",
        "no predicted span", "no record", "garbled record", "zero predicted", "negative predicted",
        "string predicted", "null predicted", "boolean predicted", "nan predicted", "no corner set"])
def test_refused_without_a_figure(tmp_path, output, sizing, corner):
    done, values = run(tmp_path, output, sizing, corner)
    assert done.returncode != 0
    assert values == []
    assert "span_ratio =" not in done.stdout
    assert done.stderr.strip()


def test_small_positive_prediction_taken(tmp_path):
    done, values = run(tmp_path, GOOD, record({"typical": 1e-3}))
    assert done.returncode == 0, done.stderr
    assert values == [pytest.approx(219.7e3)]


def test_second_argument_refused(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "varactor.txt").write_text(GOOD)
    (tmp_path / "sizing.json").write_text(json.dumps(record({"typical": 225.9})))
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_CORNER="typical")
    done = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "sizing.json"), "extra"],
                          cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "span_ratio =" not in done.stdout


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
def test_deck_writes_the_span_where_the_script_reads_it():
    text = DECK.read_text()
    assert re.search(r'^echo "span_ff = \$&span_ff" >>? varactor\.txt$', text, re.MULTILINE)
    assert re.search(r"^\.options\s+rshunt=1e12$", text, re.MULTILINE)
    assert "{vdd}" in text
