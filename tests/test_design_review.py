"""Every finding of the design review has a row in doc/design_review.rst, and a row whose test does not
exist yet is open in signoff/pending."""
import os
import re

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FINDINGS = [f"R{k}" for k in range(1, 19)] + ["S1", "S2", "S3"]


def table_rows(text):
    """Finding name and the text of its row, from the list-tables of the review."""
    rows = {}
    for block in re.split(r"\n   \* - ", text)[1:]:
        name = block.split("\n", 1)[0].strip()
        if re.fullmatch(r"[RS]\d+", name):
            if name in rows:
                raise ValueError(f"finding {name} has two rows")
            rows[name] = block
    return rows


def pending_rows(text):
    keys = set()
    for line in text.splitlines():
        if line.startswith("wakrim:review:"):
            key = line.split()[0]
            if len(line.split()) < 2:
                raise ValueError(f"pending row {key} has no reason")
            keys.add(key.split(":")[2])
    return keys


@pytest.fixture(scope="module")
def review():
    with open(os.path.join(ROOT, "doc", "design_review.rst")) as handle:
        return table_rows(handle.read())


@pytest.fixture(scope="module")
def pending():
    with open(os.path.join(ROOT, "signoff", "pending")) as handle:
        return pending_rows(handle.read())


def test_every_finding_has_a_row(review):
    assert sorted(review) == sorted(FINDINGS)


@pytest.mark.parametrize("finding", FINDINGS)
def test_open_findings_are_pending(finding, review, pending):
    waiting = "(pending)" in " ".join(review[finding].split())
    assert waiting == (finding in pending), f"{finding}: review says pending {waiting}, signoff/pending {finding in pending}"


def test_a_finding_with_two_rows_fails():
    text = "\n   * - R1\n     - a\n   * - R1\n     - b\n"
    with pytest.raises(ValueError, match="two rows"):
        table_rows(text)


def test_a_pending_row_without_reason_fails():
    with pytest.raises(ValueError, match="no reason"):
        pending_rows("wakrim:review:R1\n")
