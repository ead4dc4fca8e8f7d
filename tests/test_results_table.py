"""Tests of the README results table."""
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
import datasheet_table as sheet  # noqa: E402
import results_table as results  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"
ROWS = [
    {"name": "iq_mismatch", "figure": "idle.iq_ma", "min": 0.4, "max": 1.0, "unit": "mA", "about": "across mismatch"},
    {"name": "pm_load", "figure": "loop.pm_load_deg", "min": 55, "unit": "deg", "about": "with 16 ohm || 100 pF"},
    {"name": "pm_buffer", "figure": "buffer_loop.pm_deg", "min": 45, "unit": "deg"},
]


def table_of(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + text)
    return results.build(ROWS, sheet.read_values(str(path)), "CI of nokit")


def row_of(markdown, name):
    for line in markdown.splitlines():
        if line.startswith(f"| {name},") or line.startswith(f"| {name} "):
            return [cell.strip() for cell in line.strip("|").split(" | ")]
    raise AssertionError(f"no row {name}")


def test_spread_known_answer(tmp_path):
    print("results: mean and 3 sigma of three samples")
    text = "".join(f"iq_mismatch,tt sample {i},{v},mA,schematic\n" for i, v in enumerate((0.5, 0.7, 0.6)))
    cells = row_of(table_of(tmp_path, text), "iq_mismatch")
    assert cells[2] == "0.5 to 0.7 (mean 0.6 ± 0.3 at 3σ)"
    assert cells[3] == "not run"


def test_worst_margin_either_order(tmp_path):
    print("results: the least margin of several operating points, in both orders")
    first = row_of(table_of(tmp_path, "pm_load,slow,80,deg,s\npm_load,slow,60,deg,s\n"), "pm_load")
    second = row_of(table_of(tmp_path, "pm_load,slow,60,deg,s\npm_load,slow,80,deg,s\n"), "pm_load")
    assert first[3] == second[3] == "60.0"


def test_pipe_escaped_and_view(tmp_path):
    markdown = table_of(tmp_path, "pm_load,tt,61.5,deg,s\npm_buffer,tt,63.7,deg,s\n")
    assert "16 ohm \\|\\| 100 pF" in markdown
    assert row_of(markdown, "pm_buffer")[5] == "schematic (cm_buffer alone)"
    assert row_of(markdown, "pm_load")[5] == results.CORE


def test_one_sample_has_no_spread():
    with pytest.raises(sheet.TableError):
        results.spread([0.6])


def test_missing_values(tmp_path):
    assert results.main(["results_table.py", "--run", "x", str(tmp_path / "none.csv")]) == 1


def test_garbled_values(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "pm_load,tt,sixty,deg,s\n")
    assert results.main(["results_table.py", "--run", "x", "--config",
                         os.path.join(HERE, "..", "signoff", "pocalm.limits.toml"), str(path)]) == 1
