import pytest

from wakrim.views import pins


def test_garbled_line_fails():
    with pytest.raises(ValueError, match="line 2"):
        pins.read("# header\nD met1 0 0 1\n")


def test_non_number_fails():
    with pytest.raises(ValueError, match="not numbers"):
        pins.read("D met1 0 0 one 1\n")


def test_empty_list_fails():
    with pytest.raises(ValueError, match="no pin"):
        pins.read("# nothing\n")
