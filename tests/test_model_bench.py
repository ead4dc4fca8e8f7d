"""Tests of the model bench's measurements."""
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import model_bench as mb  # noqa: E402
from measure import MeasureError, crossover  # noqa: E402


def test_slope_central_difference():
    print("slope: 2 mS from a three-point step")
    assert mb.slope(np.array([0.999, 1.0, 1.001]), np.array([-2e-6, 0.0, 2e-6])) == pytest.approx(2e-3)
    assert mb.slope(np.array([0.999, 1.0, 1.001]), np.array([2e-6, 0.0, -2e-6])) == pytest.approx(-2e-3)


def test_slope_refuses_bad_steps():
    with pytest.raises(MeasureError):
        mb.slope(np.array([0.0, 1.0]), np.array([0.0, 1.0]))
    with pytest.raises(MeasureError):
        mb.slope(np.array([1.0, 1.0, 1.0]), np.array([0.0, 1.0, 2.0]))


def test_capacitance_from_admittance():
    print("capacitance: 5 pF at 1 MHz")
    w = 2 * math.pi * 1e6
    assert mb.capacitance(complex(1e-5, w * 5e-12), 1e6) == pytest.approx(5e-12)
    assert mb.capacitance(complex(1e-5, -w * 5e-12), 1e6) == pytest.approx(-5e-12)
    with pytest.raises(MeasureError):
        mb.capacitance(complex(0, 1), 0.0)


def test_series_rc():
    print("series RC: 4 kohm with 100 pF at 1 MHz")
    w = 2 * math.pi * 1e6
    admittance = 1 / (4e3 + 1 / (1j * w * 100e-12))
    resistance, capacitance = mb.series_rc(admittance, 1e6)
    assert resistance == pytest.approx(4e3)
    assert capacitance == pytest.approx(100e-12)
    with pytest.raises(MeasureError):
        mb.series_rc(1 / (4e3 + 1j * w * 1e-6), 1e6)
    with pytest.raises(MeasureError):
        mb.series_rc(0j, 1e6)


def test_fit_nonlinearity_known_shape():
    print("fit: -23 mS with a cubic of 0.5 /V^2")
    gate = np.linspace(-0.5, 0.5, 41)
    current = -23e-3 * (gate + 0.5 * gate ** 3)
    linear, shape, residual = mb.fit_nonlinearity(gate, current)
    assert linear == pytest.approx(-23e-3, rel=1e-6)
    assert shape[0] == pytest.approx(0.0, abs=1e-6)
    assert shape[1] == pytest.approx(0.5, rel=1e-6)
    assert residual < 1e-12


def test_fit_nonlinearity_refuses_too_few_points():
    with pytest.raises(MeasureError):
        mb.fit_nonlinearity(np.linspace(-0.1, 0.1, 5), np.linspace(-1, 1, 5))
    with pytest.raises(MeasureError):
        mb.fit_nonlinearity(np.zeros(20), np.linspace(-1, 1, 20))


def single_pole(frequency, dc_gain, pole, second=None):
    gain = dc_gain / (1 + 1j * frequency / pole)
    if second is not None:
        gain = gain / (1 + 1j * frequency / second)
    return gain


def test_open_loop_crossover_known_answer():
    print("open loop: 1e5 with a 20 Hz pole crosses at 2 MHz with 90 deg")
    frequency = np.logspace(3, 8, 101)
    gain = single_pole(frequency, 1e5, 20.0)
    vd = np.full(len(frequency), 1e-3 + 0j)
    out = gain * vd
    f, magnitude, phase = mb.open_loop(frequency, out.real, out.imag, vd.real, vd.imag)
    ugf, margin = mb.amplifier_crossover(f, magnitude, phase)
    assert ugf == pytest.approx(2e6, rel=0.01)
    assert margin == pytest.approx(90.0, abs=0.5)


def test_open_loop_second_pole_margin():
    print("open loop: a second pole at the crossover leaves about 52 deg")
    frequency = np.logspace(3, 8, 201)
    gain = single_pole(frequency, 1e5, 20.0, second=2e6)
    f, magnitude, phase = mb.open_loop(frequency, gain.real, gain.imag, np.ones(len(frequency)), np.zeros(len(frequency)))
    ugf, margin = crossover(f, magnitude, phase)
    # |A| = 1 where x sqrt(1 + x^2) = 1 with x = f / 2 MHz
    x = math.sqrt((math.sqrt(5) - 1) / 2)
    assert ugf == pytest.approx(2e6 * x, rel=0.01)
    assert margin == pytest.approx(90.0 - math.degrees(math.atan(x)), abs=0.5)


def test_open_loop_sign_swap_is_refused():
    print("open loop: an inverted gain reads as positive feedback")
    frequency = np.logspace(3, 8, 101)
    gain = -single_pole(frequency, 1e5, 20.0)
    f, magnitude, phase = mb.open_loop(frequency, gain.real, gain.imag, np.ones(len(frequency)), np.zeros(len(frequency)))
    with pytest.raises(MeasureError):
        mb.amplifier_crossover(f, magnitude, phase)


def test_open_loop_low_gain_is_refused():
    frequency = np.logspace(3, 8, 101)
    gain = single_pole(frequency, 5.0, 1e5)
    f, magnitude, phase = mb.open_loop(frequency, gain.real, gain.imag, np.ones(len(frequency)), np.zeros(len(frequency)))
    with pytest.raises(MeasureError):
        crossover(f, magnitude, phase)


def test_open_loop_zero_input_is_refused():
    with pytest.raises(MeasureError):
        mb.open_loop([1e3, 1e4], [1, 1], [0, 0], [0, 1], [0, 0])


def test_error_pct_both_orders():
    print("error: 10 % whichever figure is higher")
    assert mb.error_pct(2.2, 2.0) == pytest.approx(10.0)
    assert mb.error_pct(1.8, 2.0) == pytest.approx(10.0)
    assert mb.error_pct(4.0, 2.0) == pytest.approx(100.0)
    with pytest.raises(MeasureError):
        mb.error_pct(1.0, 0.0)


def test_read_model_run(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text("".join(f"{f:e} 1 0 0.01 0\n" for f in (1e4, 1e5, 1e6, 1e7)))
    data = mb.read_model_run(str(path))
    assert data.shape == (4, 5)
    path.write_text("1e4 1 0 0.01 0\n1e5 1 zero 0.01 0\n1e6 1 0 0.01 0\n1e7 1 0 0.01 0\n")
    with pytest.raises(MeasureError):
        mb.read_model_run(str(path))
    path.write_text("".join(f"{f:e} 1 0 0.01 0\n" for f in (1e4, 1e6, 1e5, 1e7)))
    with pytest.raises(MeasureError):
        mb.read_model_run(str(path))
    with pytest.raises(MeasureError):
        mb.read_model_run(str(tmp_path / "absent.txt"))


def test_read_columns_and_pairs(tmp_path):
    path = tmp_path / "data.txt"
    path.write_text(" 1 2 1 3\n 2 4 2 5\n")
    scale, first, second = mb.read_columns(str(path), 2)
    assert list(scale) == [1, 2] and list(first) == [2, 4] and list(second) == [3, 5]
    with pytest.raises(MeasureError):
        mb.read_columns(str(path), 3)
    path.write_text(" 1 2 1 nan\n")
    with pytest.raises(MeasureError):
        mb.read_columns(str(path), 2)
    pairs = tmp_path / "pairs.txt"
    pairs.write_text("x1 1.01 gp 1.17\n")
    assert mb.read_pairs(str(pairs), ["x1", "gp"]) == {"x1": 1.01, "gp": 1.17}
    with pytest.raises(MeasureError):
        mb.read_pairs(str(pairs), ["x1", "gn"])
    pairs.write_text("x1 1.01 gp\n")
    with pytest.raises(MeasureError):
        mb.read_pairs(str(pairs), ["x1"])
    pairs.write_text("x1 one\n")
    with pytest.raises(MeasureError):
        mb.read_pairs(str(pairs), ["x1"])


CELLS = """.subckt stage1 VDD VSS inp inn x1 ibias sleep sleepb
.ends
.subckt stage2 VDD VSS x1 ref2 gp gn ibias sleep sleepb hold holdb hp hn
.ends
.subckt output_stage VDD VSS gp gn OUT ps ns
.ends
.subckt compensation x1 gp gn OUT VSS
.ends
"""

CORE = """.subckt pocalm_analog VDD VSS IN OUT
xs1 VDD VSS vcb inn x1 ib_s1 sleep sleepb stage1
xs2 VDD VSS x1 ref2 gp gn ib_s2 sleep sleepb hold holdb hp
+ hn stage2
xout VDDO VSSO gp gn OUT PS NS output_stage
xcomp x1 gp gn OUT VSS compensation
.ends pocalm_analog
"""


def test_cut_core_moves_every_pin():
    print("cut: every stage pin on its own net")
    text = mb.cut_core(CORE, mb.subckt_ports(CELLS))
    assert "xs1 VDD VSS vcb s1_inn s1_x1 ib_s1 sleep sleepb stage1" in text
    assert "xs2 VDD VSS x1 ref2 s2_gp s2_gn ib_s2 sleep sleepb hold holdb hp hn stage2" in text
    assert "xout VDDO VSSO o_gp o_gn o_out PS NS output_stage" in text
    assert "xcomp c_x1 c_gp c_gn c_out VSS compensation" in text
    assert text.splitlines()[0].endswith(" ".join(mb.CUT_PORTS))


def test_cut_core_refuses_a_moved_net():
    with pytest.raises(MeasureError):
        mb.cut_core(CORE.replace("vcb inn x1 ib_s1", "vcb inn y1 ib_s1"), mb.subckt_ports(CELLS))
    with pytest.raises(MeasureError):
        mb.cut_core(CORE.replace("xcomp x1 gp gn OUT VSS compensation\n", ""), mb.subckt_ports(CELLS))


def test_nodesets(tmp_path):
    path = tmp_path / "nodes.txt"
    path.write_text("".join(f"xdut.n{k} = {k * 0.01:e}\n" for k in range(60)) + "vdd#branch = -1e-3\n")
    lines = mb.nodesets(str(path)).splitlines()
    assert len(lines) == 60 and lines[1] == ".nodeset v(xdut.n1)=1.000000e-02"
    path.write_text("xdut.n1 = 0.1\n")
    with pytest.raises(MeasureError):
        mb.nodesets(str(path))
