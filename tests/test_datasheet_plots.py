"""Tests of the datasheet plot figures against signals with known answers."""
import math
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
import datasheet_plots as plots  # noqa: E402
from measure import MeasureError  # noqa: E402

FREQ = 1093.75


def write_table(path, t, columns):
    with open(path, "w") as handle:
        for k in range(len(t)):
            handle.write(" ".join(f"{t[k]:.12e} {c[k]:.12e}" for c in columns) + "\n")


# harmonic levels
def distorted(second, third, points=8000):
    t = np.linspace(0, 2 / FREQ, points)
    w = 2 * math.pi * FREQ * t
    return t, 0.5 * np.sin(w) + second * np.sin(2 * w) + third * np.sin(3 * w + 0.3)


def test_harmonic_levels_known_answer():
    print("harmonics: 5 mV second and 0.5 mV third on 0.5 V")
    t, v = distorted(5e-3, 0.5e-3)
    orders, levels, fundamental = plots.harmonic_levels(t, v, FREQ, 1 / FREQ)
    assert fundamental == pytest.approx(0.5, rel=1e-3)
    assert levels[orders == 2][0] == pytest.approx(-40.0, abs=0.05)
    assert levels[orders == 3][0] == pytest.approx(-60.0, abs=0.05)
    assert plots.total_db(levels) == pytest.approx(10 * math.log10(1e-4 + 1e-6), abs=0.05)


def test_harmonic_levels_swapped():
    print("harmonics: the same levels swapped between second and third")
    t, v = distorted(0.5e-3, 5e-3)
    orders, levels, _ = plots.harmonic_levels(t, v, FREQ, 1 / FREQ)
    assert levels[orders == 2][0] == pytest.approx(-60.0, abs=0.05)
    assert levels[orders == 3][0] == pytest.approx(-40.0, abs=0.05)


def test_harmonic_levels_no_tone():
    print("harmonics: no fundamental")
    t = np.linspace(0, 2 / FREQ, 4000)
    with pytest.raises(MeasureError):
        plots.harmonic_levels(t, np.zeros_like(t), FREQ, 1 / FREQ)


def test_harmonic_levels_window_outside():
    print("harmonics: a period past the data")
    t, v = distorted(5e-3, 0.0)
    with pytest.raises(MeasureError):
        plots.harmonic_levels(t, v, FREQ, 1.5 / FREQ)


def test_total_db_of_nothing():
    with pytest.raises(MeasureError):
        plots.total_db([-np.inf, -np.inf])


# loop curves
def write_loop(folder, gbw_load, pole_load, gbw_cap, pole_cap):
    f = np.logspace(2, 8, 241)
    columns = []
    for gbw, pole in ((gbw_load, pole_load), (gbw_cap, pole_cap)):
        loop = gbw / (1j * f) / (1 + 1j * f / pole) / (1 + 1j * f / (20 * pole))
        columns += [20 * np.log10(np.abs(loop)), np.degrees(np.angle(loop))]
    write_table(os.path.join(folder, "loop.txt"), f, columns)


def one_pole_margin(gbw, pole):
    f = np.logspace(2, 8, 200001)
    loop = gbw / (1j * f) / (1 + 1j * f / pole) / (1 + 1j * f / (20 * pole))
    k = np.argmin(np.abs(np.abs(loop) - 1))
    return f[k], 180 + np.degrees(np.angle(loop[k]))


def test_loop_curves_known_answer(tmp_path):
    print("loop: two loads with different crossovers, each kept apart")
    write_loop(tmp_path, 0.4e6, 0.8e6, 1.4e6, 1.4e6)
    _, curves = plots.loop_curves(str(tmp_path))
    for case, (gbw, pole) in (("load", (0.4e6, 0.8e6)), ("cap", (1.4e6, 1.4e6))):
        ugf, margin = one_pole_margin(gbw, pole)
        assert curves[case][2] == pytest.approx(ugf, rel=0.01)
        assert curves[case][3] == pytest.approx(margin, abs=0.5)
    assert curves["load"][3] > curves["cap"][3] + 10


def test_loop_phase_unwrapped(tmp_path):
    print("loop: phase past -180 deg stays unwrapped")
    write_loop(tmp_path, 0.4e6, 0.8e6, 1.4e6, 1.4e6)
    _, curves = plots.loop_curves(str(tmp_path))
    phase = curves["cap"][1]
    assert phase[0] == pytest.approx(-90, abs=1)
    assert phase[-1] < -200
    assert np.all(np.abs(np.diff(phase)) < 30)


def test_loop_curves_missing(tmp_path):
    with pytest.raises(MeasureError):
        plots.loop_curves(str(tmp_path))


def test_loop_curves_garbled(tmp_path):
    write_loop(tmp_path, 0.4e6, 0.8e6, 1.4e6, 1.4e6)
    with open(tmp_path / "loop.txt", "a") as handle:
        handle.write("1e8 nan? 1e8 0 1e8 0 1e8 0\n")
    with pytest.raises(MeasureError):
        plots.loop_curves(str(tmp_path))


# noise density
def test_integrated_rms_known_answer():
    print("noise: flat 36 nV/rtHz over 20 Hz to 24 kHz")
    f = np.logspace(math.log10(20), math.log10(24e3), 200)
    rms = plots.integrated_rms(f, np.full_like(f, 36e-9))
    assert rms == pytest.approx(36e-9 * math.sqrt(24e3 - 20), rel=1e-9)


def test_integrated_rms_flicker():
    print("noise: 1/f power integrates to a logarithm")
    f = np.logspace(math.log10(20), math.log10(24e3), 4001)
    density = 1e-7 / np.sqrt(f)
    rms = plots.integrated_rms(f, density)
    assert rms == pytest.approx(1e-7 * math.sqrt(math.log(24e3 / 20)), rel=1e-3)


def test_integrated_rms_decreasing_frequency():
    f = np.array([100.0, 50.0, 20.0])
    with pytest.raises(MeasureError):
        plots.integrated_rms(f, np.ones(3))


def test_noise_density_garbled(tmp_path):
    path = tmp_path / "density.txt"
    path.write_text("20 1e-8\n30 1e-8\n40 one\n50 1e-8\n60 1e-8\n")
    with pytest.raises(MeasureError):
        plots.noise_density(str(path))


def test_noise_density_missing(tmp_path):
    with pytest.raises(MeasureError):
        plots.noise_density(str(tmp_path / "density.txt"))


# wake events
def whole_table(asleep_again=False):
    t = np.linspace(0, 4e-3, 40001)
    step = lambda when: np.where(t >= when, 1.2, 0.0)  # noqa: E731
    en = np.where((t >= 30e-6) & (t < 3e-3), 1.2, 0.0)
    idd = np.where((t >= 30e-6) & (t < 3.4e-3), -1e-3, -1e-9)
    if asleep_again:
        idd = np.where(t >= 3.8e-3, -2e-6, idd)
    zero = np.zeros_like(t)
    return {"time": t, "out": zero, "in": zero, "hpcs": zero, "en": en, "ready": step(0.8e-3),
            "unclamp": step(0.4e-3), "ready_p": step(0.25e-3), "ready_n": step(0.2e-3),
            "idd": idd, "imp": zero, "imn": zero}


def test_event_times_known_answer():
    print("wake: edges at known times")
    events = plots.event_times(whole_table(), {"ten": 30e-6, "tsleep": 3e-3}, 1.2)
    assert events["ready_p"] == pytest.approx(0.25e-3, abs=0.2e-6)
    assert events["ready_n"] == pytest.approx(0.2e-3, abs=0.2e-6)
    assert events["ready"] == pytest.approx(0.8e-3, abs=0.2e-6)
    assert events["en_fall"] == pytest.approx(3e-3, abs=0.2e-6)
    assert events["asleep"] == pytest.approx(3.4e-3, abs=0.2e-6)


def test_event_times_spike_after_the_fall():
    print("wake: a 20 uA spike after the first fall moves asleep to its end")
    table = whole_table()
    t = table["time"]
    table["idd"] = np.where((t >= 3.5e-3) & (t < 3.52e-3), -20e-6, table["idd"])
    events = plots.event_times(table, {"ten": 30e-6, "tsleep": 3e-3}, 1.2)
    assert events["asleep"] == pytest.approx(3.52e-3, abs=0.2e-6)


def test_event_times_wrong_edge():
    print("wake: EN falling where whole.params says it rises")
    with pytest.raises(MeasureError):
        plots.event_times(whole_table(), {"ten": 3e-3, "tsleep": 30e-6}, 1.2)


def test_event_times_wakes_again():
    with pytest.raises(MeasureError):
        plots.event_times(whole_table(asleep_again=True), {"ten": 30e-6, "tsleep": 3e-3}, 1.2)


def test_event_times_never_ready():
    table = whole_table()
    table["ready"] = np.zeros_like(table["time"])
    with pytest.raises(MeasureError):
        plots.event_times(table, {"ten": 30e-6, "tsleep": 3e-3}, 1.2)


# run naming
def test_run_label(tmp_path):
    (tmp_path / "run.txt").write_text("command = signoff sim x\ncommit = abc1234\nchanged_sources = 0\nexit = 0\n")
    assert "commit abc1234" in plots.run_label(str(tmp_path))


def test_run_label_failed_run(tmp_path):
    (tmp_path / "run.txt").write_text("command = signoff sim x\ncommit = abc1234\nchanged_sources = 0\nexit = 1\n")
    with pytest.raises(MeasureError):
        plots.run_label(str(tmp_path))


def test_run_label_missing(tmp_path):
    with pytest.raises(MeasureError):
        plots.run_label(str(tmp_path))


# noise totals
def test_inoise_total(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text("inoise_total_v.xdut.xfb.xr1 = 2.1e-06\ninoise_total = 5.91e-06\nonoise_total = 1.2e-05\n")
    assert plots.inoise_total(str(path)) == pytest.approx(5.91e-6)


def test_inoise_total_garbled(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text("inoise_total = 5.9l-06\n")
    with pytest.raises(MeasureError):
        plots.inoise_total(str(path))


def test_inoise_total_absent(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text("onoise_total = 1.2e-05\n")
    with pytest.raises(MeasureError):
        plots.inoise_total(str(path))


def test_held_to_known_answer():
    print("noise: a flat density held from 22.96 kHz to 24 kHz")
    f = np.linspace(20, 22963, 300)
    density = np.full_like(f, 35e-9)
    assert plots.held_to(f, density, 24e3) == pytest.approx(35e-9 * math.sqrt(24e3 - 20), rel=1e-9)


def test_held_to_inside_sweep():
    f = np.linspace(20, 24e3, 10)
    with pytest.raises(MeasureError):
        plots.held_to(f, np.ones(10), 20e3)


# model amplitude sweep
def test_amplitude_sweep_known_answer(tmp_path):
    path = tmp_path / "sweep.csv"
    path.write_text("vpp,thd_db\n0.1,-130.5\n0.5,-120.25\n1.4,-103.8\n")
    vpp, thd = plots.amplitude_sweep(str(path))
    assert list(vpp) == [0.1, 0.5, 1.4]
    assert list(thd) == [-130.5, -120.25, -103.8]


@pytest.mark.parametrize("text", ["", "vpp,thd\n0.1,-1\n0.2,-2\n", "vpp,thd_db\n0.1,-1\n0.2,lots\n",
                                  "vpp,thd_db\n0.2,-1\n0.1,-2\n", "vpp,thd_db\n0.1,-1\n", "vpp,thd_db\n0.1,-1,3\n0.2,-2\n"])
def test_amplitude_sweep_refuses_garbled(tmp_path, text):
    path = tmp_path / "sweep.csv"
    path.write_text(text)
    with pytest.raises(MeasureError):
        plots.amplitude_sweep(str(path))


def test_amplitude_sweep_missing(tmp_path):
    with pytest.raises(MeasureError):
        plots.amplitude_sweep(str(tmp_path / "none.csv"))
