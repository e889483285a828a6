"""dac6_simple's stretch rows, as its sign-off printed them at every corner.

signoff's spec check refuses a configuration whose rows are all stretch rows (pending row dac_simple:spec:run),
so this stands in for its verdict: `make test` runs it after the sign-off, and a row or a corner without a
number fails.
"""
import csv
import math
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
VALUES = ROOT / "build" / "signoff" / "dac_simple" / "spec" / "values.csv"
LIMITS = ROOT / "signoff" / "dac_simple.limits.toml"


def rows_and_corners():
    table = tomllib.loads(LIMITS.read_text())
    return [row["name"] for row in table["spec"]], [corner["name"] for corner in table["corner"]]


def test_every_row_printed_at_every_corner():
    rows, corners = rows_and_corners()
    if not VALUES.is_file():
        pytest.fail(f"{VALUES} is missing: run signoff run signoff/dac_simple.toml")
    found = {}
    with VALUES.open(newline="") as handle:
        for record in csv.DictReader(handle):
            found.setdefault((record["row"], record["where"]), []).append(record["value"])
    for row in rows:
        for corner in corners:
            values = found.get((row, corner), [])
            assert len(values) == 1, f"{row} at {corner}: {len(values)} values"
            try:
                value = float(values[0])
            except ValueError:
                pytest.fail(f"{row} at {corner}: {values[0]!r} is not a number")
            assert math.isfinite(value) and value >= 0, f"{row} at {corner}: {value}"
            print(f"{row} {corner}: {value:.3f} LSB")
