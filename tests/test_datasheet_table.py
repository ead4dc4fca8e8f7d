"""Tests of the datasheet's electrical characteristics table."""
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
import datasheet_table as table  # noqa: E402

LIMITS = os.path.join(HERE, "..", "signoff", "pocalm.limits.toml")
CASE = os.path.join(HERE, "cases", "datasheet_values.csv")
HEADER = "row,where,value,unit,netlist\n"


def cells(markdown, name):
    for line in markdown.splitlines():
        fields = [field.strip() for field in line.strip("|").split("|")]
        if fields[0] == name:
            return fields
    raise AssertionError(f"no row {name}")


def column(markdown, title):
    header = [field.strip() for field in markdown.splitlines()[0].strip("|").split("|")]
    return header.index(title)


@pytest.fixture(scope="module")
def known():
    print("table: the small values.csv in tests/cases")
    return table.build_table(table.load_limits(LIMITS), [("schematic", CASE)])


def test_known_answer(known):
    load = cells(known, "Phase margin, 16 Ω ∥ 100 pF")
    assert load[column(known, "tt schematic")] == "61.5"
    assert load[column(known, "slow schematic")] == "58.2"
    assert load[column(known, "fast schematic")] == "not run"
    assert load[column(known, "tt extracted")] == "not run"
    assert load[2] == "at least 55"


def test_rows_kept_apart(known):
    print("table: 1 Vpp and 1.4 Vpp THD stay in their own rows")
    assert cells(known, "THD at 1 Vpp, every resolved harmonic")[column(known, "tt schematic")] == "−72.4"
    assert cells(known, "THD at 1.4 Vpp, stretch")[column(known, "tt schematic")] == "not run"


def test_two_sided_span(known):
    assert cells(known, "Quiescent current, 30 mismatch samples")[column(known, "tt schematic")] == "0.516 to 0.669"
    assert cells(known, "Output offset, mean ± 3σ of 30 samples")[column(known, "tt schematic")] == "−0.385 to 0.984"


def test_worst_of_states(known):
    assert cells(known, "Largest voltage on the sg13_lv pair")[column(known, "fast schematic")] == "0.877"


def test_corner_the_row_does_not_set(known):
    assert cells(known, "Quiescent power at 1.8 V")[column(known, "slow schematic")] == ""
    assert cells(known, "Power-down supply current")[column(known, "tt schematic")] == ""


def test_worst_in_both_orders():
    print("table: the worst is picked whatever the order")
    upper = {"name": "thd", "max": -70}
    lower = {"name": "pm", "min": 55}
    assert table.worst(upper, [-72.4, -71.0]) == (-71.0,)
    assert table.worst(upper, [-71.0, -72.4]) == (-71.0,)
    assert table.worst(lower, [61.0, 58.0]) == (58.0,)
    assert table.worst(lower, [58.0, 61.0]) == (58.0,)
    assert table.worst({"name": "iq", "min": 0.4, "max": 1}, [0.7, 0.5]) == (0.5, 0.7)


def test_missing_file(tmp_path):
    with pytest.raises(table.TableError):
        table.read_values(table.values_path(str(tmp_path / "none")))


def test_garbled_value(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "pm_load,tt,61.5,deg,schematic\npm_cap,tt,sixty,deg,schematic\n")
    with pytest.raises(table.TableError):
        table.read_values(str(path))


def test_short_line(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "pm_load,tt,61.5\n")
    with pytest.raises(table.TableError):
        table.read_values(str(path))


def test_unknown_corner(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "pm_load,nokit,61.5,deg,schematic\n")
    with pytest.raises(table.TableError):
        table.read_values(str(path))


def test_wrong_header(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,value\npm_load,61.5\n")
    with pytest.raises(table.TableError):
        table.read_values(str(path))


# view check
def write_cells(folder, text):
    bench = folder / "loop" / "tt"
    bench.mkdir(parents=True)
    (bench / "cells.spice").write_text(text)


SCHEMATIC = "* output_stage\n.subckt output_stage VDD VSS gp gn OUT ps ns\n.ends\n"
EXTRACTED = "* output_stage, extracted by Magic\n.subckt output_stage VDD VSS gp gn OUT ps ns\n.ends\n"


def test_view_schematic(tmp_path):
    write_cells(tmp_path, SCHEMATIC)
    assert table.simulated_view(str(tmp_path)) == "schematic"
    with pytest.raises(table.TableError):
        table.check_view(str(tmp_path), "extracted")


def test_view_extracted(tmp_path):
    write_cells(tmp_path, EXTRACTED)
    assert table.simulated_view(str(tmp_path)) == "extracted"
    with pytest.raises(table.TableError):
        table.check_view(str(tmp_path), "schematic")


def test_view_without_cells(tmp_path):
    with pytest.raises(table.TableError):
        table.check_view(str(tmp_path), "schematic")


def test_number_format():
    assert table.number(100.11) == "100.1"
    assert table.number(-72.407) == "−72.4"
    assert table.number(0.60219) == "0.602"
    assert table.number(-0.00005) == "−0.00005"
    assert table.number(1.0) == "1"
