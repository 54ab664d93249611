# ==============================================================================
# test_characteristics.py    Known answers for the datasheet tables
# ==============================================================================

import os
import sys

import pytest

ROOT  = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "doc"))

import characteristics                    # noqa: E402
from characteristics import TableError   # noqa: E402


def test_worst_of_a_lone_max_is_the_greatest_in_either_order():
    row = {"max": 10}
    assert characteristics.worst(row, [("tt", 4.0), ("ff_hot", 7.0)]) == ("ff_hot", 7.0)
    assert characteristics.worst(row, [("ff_hot", 7.0), ("tt", 4.0)]) == ("ff_hot", 7.0)


def test_worst_of_a_lone_min_is_the_least_in_either_order():
    row = {"min": 150}
    assert characteristics.worst(row, [("tt", 226.0), ("ss_cold", 184.1)]) == ("ss_cold", 184.1)
    assert characteristics.worst(row, [("ss_cold", 184.1), ("tt", 226.0)]) == ("ss_cold", 184.1)


def test_worst_of_a_window_is_nearest_either_edge():
    row = {"min": 0.8, "max": 1.2}
    assert characteristics.worst(row, [("tt", 1.15), ("ss_cold", 0.9)]) == ("tt", 1.15)
    assert characteristics.worst(row, [("tt", 1.05), ("ss_cold", 0.82)]) == ("ss_cold", 0.82)


def test_limit_text():
    assert characteristics.limit_text({"min": 0.8, "max": 1.2}) == "0.8 to 1.2"
    assert characteristics.limit_text({"min": 150}) == "at least 150"
    assert characteristics.limit_text({"max": 4}) == "at most 4"


def test_values_missing_file_fails(tmp_path):
    with pytest.raises(TableError, match="missing"):
        characteristics.values_of(os.path.join(tmp_path, "values.csv"))


def test_values_garbled_fails():
    with pytest.raises(TableError, match="unreadable"):
        characteristics.values_of(os.path.join(CASES, "values_garbled.csv"))


def test_every_row_needs_a_value(tmp_path):
    for name in ("stirail", "stirail_core"):
        os.makedirs(os.path.join(tmp_path, name, "spec"))
        with open(os.path.join(tmp_path, name, "spec", "values.csv"), "w") as handle:
            handle.write("row,where,value,unit,netlist\nbw_mid,tt,184.1,kHz,layout\n")
    with pytest.raises(TableError, match="no value"):
        characteristics.table(str(tmp_path), "a test run")


def test_view_names_the_extracted_leaves():
    row = {"figure": "function.err_pct"}
    assert characteristics.view(row) == "transistors, five extracted leaves"
    assert characteristics.view(row, "stirail_out") == "transistors, stirail_out extracted"
    assert characteristics.view(row, "stirail_top") == "transistors, whole macro extracted"
    assert characteristics.view({"figure": "model.err_mid_pct"}) == "model against transistors"
