"""Tests of the model figures taken into the datasheet."""
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
import model_values as model  # noqa: E402

WAKE = ("tt: step_wake_mv 7.108, step_sleep_mv 0.2015, settle_ms 0.715, ready_ms 0.715, idd_end_ua 0\n"
        "slow: step_wake_mv 0.3, step_sleep_mv 8.5, settle_ms 0.9, ready_ms 0.9, idd_end_ua 0\n"
        "fast: step_wake_mv 7.071, step_sleep_mv 0.2006, settle_ms 0.715, ready_ms 0.715, idd_end_ua 0\n")
THD = ("       Hz   Vpp  step ns    thd dB  thd 24k dB\n"
       "  1093.75   0.5     18.6   -121.00     -121.09\n"
       "  1093.75     1     18.6   -117.98     -118.98\n"
       "  1093.75   1.4     18.6   -103.11     -117.64\n")


def test_wake_known_answer(tmp_path):
    print("model values: the larger step of wake and power-down, in either position")
    path = tmp_path / "wake.txt"
    path.write_text(WAKE)
    rows = {(row, corner): value for row, corner, value, _ in model.wake_rows(str(path))}
    assert rows[("pop", "tt")] == 7.108
    assert rows[("pop", "slow")] == 8.5
    assert rows[("wake_settle", "slow")] == 0.9


def test_thd_known_answer(tmp_path):
    print("model values: the full THD column, not the 24 kHz one")
    path = tmp_path / "thd.txt"
    path.write_text(THD)
    rows = {row: value for row, _, value, _ in model.thd_rows(str(path))}
    assert rows["thd"] == -117.98
    assert rows["thd_stretch_1v4"] == -103.11


def test_wake_missing_corner(tmp_path):
    path = tmp_path / "wake.txt"
    path.write_text(WAKE.split("\n", 1)[1])
    with pytest.raises(model.ModelValuesError):
        model.wake_rows(str(path))


def test_wake_garbled(tmp_path):
    path = tmp_path / "wake.txt"
    path.write_text(WAKE.replace("settle_ms 0.9", "settle_ms fast"))
    with pytest.raises(model.ModelValuesError):
        model.wake_rows(str(path))


def test_thd_without_1v4(tmp_path):
    path = tmp_path / "thd.txt"
    path.write_text(THD.rsplit("\n", 2)[0] + "\n")
    with pytest.raises(model.ModelValuesError):
        model.thd_rows(str(path))


def test_missing_runs(tmp_path):
    assert model.main(["model_values.py", str(tmp_path / "none")]) == 1
