# ------------------------------------------------------------------------------
# span_ratio.py    measured varactor span over the sizing's prediction
# ------------------------------------------------------------------------------
import json
import math
import os
import re
import sys
from pathlib import Path

DECK_OUTPUT = "varactor.txt"
SPAN_LINE   = re.compile(r"^\s*span_ff\s*=\s*(.*?)\s*$")
NUMBER      = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


class SpanError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Measured span
# ------------------------------------------------------------------------------
def measured_span_ff(folder):
    path = Path(folder) / DECK_OUTPUT
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise SpanError(f"deck output {path}: {error}") from error

    found = [match.group(1) for match in map(SPAN_LINE.match, text.splitlines()) if match]
    if len(found) != 1:
        raise SpanError(f"deck output {path}: {len(found)} span_ff lines, expected one")
    if not NUMBER.match(found[0]):
        raise SpanError(f"deck output {path}: span_ff is not a number: {found[0]!r}")
    return float(found[0])


# ------------------------------------------------------------------------------
# Predicted span
# ------------------------------------------------------------------------------
def predicted_span_ff(record_path, corner):
    try:
        record = json.loads(Path(record_path).read_text())
    except (OSError, UnicodeDecodeError, ValueError) as error:
        raise SpanError(f"sizing record {record_path}: {error}") from error

    try:
        value = record["tune"]["span"][corner]["span_ff"]
    except (KeyError, TypeError) as error:
        raise SpanError(f"sizing record {record_path}: no tune span for corner {corner!r}") from error

    # bool is an int to Python, and json admits NaN and Infinity
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SpanError(f"sizing record {record_path}: span_ff at {corner} is not a number: {value!r}")
    if value <= 0:
        raise SpanError(f"sizing record {record_path}: span_ff at {corner} is not positive: {value!r}")
    return float(value)


# ------------------------------------------------------------------------------
# Entry
# ------------------------------------------------------------------------------
def main(arguments):
    if len(arguments) != 1:
        raise SpanError("usage: span_ratio.py SIZING_RECORD")
    folder = os.environ.get("SIGNOFF_DIR")
    corner = os.environ.get("SIGNOFF_CORNER")
    if not folder:
        raise SpanError("SIGNOFF_DIR is not set")
    if not corner:
        raise SpanError("SIGNOFF_CORNER is not set")

    measured = measured_span_ff(folder)
    predicted = predicted_span_ff(arguments[0], corner)

    # A span of zero or below is a figure, because a cut VCTRL strap must fail the row.
    print(f"span_ratio = {measured / predicted!r}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except SpanError as error:
        print(f"span_ratio.py: {error}", file=sys.stderr)
        sys.exit(1)
