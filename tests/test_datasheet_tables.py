"""The worst figure that the README's results table quotes."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))

import datasheet_tables  # noqa: E402


@pytest.mark.parametrize("order", [("ss_hot", "tt"), ("tt", "ss_hot")])
def test_worst_of_a_lower_limit_is_the_least(order):
    found = dict(zip(order, (0.95, 1.2) if order[0] == "ss_hot" else (1.2, 0.95)))
    assert datasheet_tables.worst({"min": 0.9}, found) == (0.95, "ss_hot")


@pytest.mark.parametrize("order", [("ff_hot", "tt"), ("tt", "ff_hot")])
def test_worst_of_an_upper_limit_is_the_greatest(order):
    found = {order[0]: 1.5, order[1]: 0.2} if order[0] == "ff_hot" else {order[0]: 0.2,
                                                                         order[1]: 1.5}
    assert datasheet_tables.worst({"max": 2}, found) == (1.5, "ff_hot")


def test_worst_of_a_window_is_the_nearer_edge():
    found = {"tt": 1.0, "ss_hot": 0.92, "ff_cold": 1.05}
    assert datasheet_tables.worst({"min": 0.9, "max": 1.1}, found) == (0.92, "ss_hot")
    found["ff_cold"] = 1.09
    assert datasheet_tables.worst({"min": 0.9, "max": 1.1}, found) == (1.09, "ff_cold")


def test_met_and_missed():
    assert datasheet_tables.met({"max": 2}, 1.9)
    assert not datasheet_tables.met({"max": 2}, 2.1)
    assert not datasheet_tables.met({"min": 0}, None)


def test_missing_values_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        datasheet_tables.values(tmp_path / "values.csv")
    empty = tmp_path / "empty.csv"
    empty.write_text("row,where,value,unit,netlist\n")
    with pytest.raises(SystemExit):
        datasheet_tables.values(empty)
