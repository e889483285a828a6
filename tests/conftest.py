import os
import sys
import tomllib

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

from wakrim.sizing import dac6 as dac6_sizing  # noqa: E402

CONFIG = os.path.join(ROOT, "signoff", "primitives.toml")


@pytest.fixture(scope="module")
def rows():
    """The [[spec]] rows of signoff/primitives.toml by name."""
    with open(CONFIG, "rb") as handle:
        return {row["name"]: row for row in tomllib.load(handle)["spec"]}


@pytest.fixture(scope="module")
def sized():
    """The dac6 sizing that make wrote."""
    if not os.path.exists(dac6_sizing.OUTPUT):
        pytest.fail(f"{dac6_sizing.OUTPUT} is missing: run make first")
    return dac6_sizing.load(dac6_sizing.OUTPUT)
