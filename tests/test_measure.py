"""Tests of the bench measurements against signals with known answers."""
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402

FREQ = 1093.75


def tone(amplitude, phase_deg=0.0, harmonic=0.0, offset=0.0, points=20000, periods=3):
    t = np.linspace(0, periods / FREQ, points)
    w = 2 * math.pi * FREQ * t
    v = offset + amplitude * np.sin(w + math.radians(phase_deg)) + harmonic * np.sin(3 * w)
    return t, v


def write_table(path, t, columns):
    with open(path, "w") as handle:
        for k in range(len(t)):
            handle.write(" ".join(f"{t[k]:.9e} {c[k]:.9e}" for c in columns) + "\n")


# gain and phase
def test_gain_of_inverted_half():
    t, vin = tone(0.5)
    _, vout = tone(0.25, 180.0)
    gain, phase = measure.tone_gain(t, vin, vout, FREQ, 1 / FREQ, 1)
    assert gain == pytest.approx(-6.0206, abs=1e-3)
    assert abs(phase) == pytest.approx(180.0, abs=0.1)


def test_gain_sign_of_phase():
    t, vin = tone(0.5)
    _, lead = tone(0.5, 30.0)
    _, lag = tone(0.5, -30.0)
    assert measure.tone_gain(t, vin, lead, FREQ, 0, 2)[1] == pytest.approx(30.0, abs=0.1)
    assert measure.tone_gain(t, vin, lag, FREQ, 0, 2)[1] == pytest.approx(-30.0, abs=0.1)


def test_gain_needs_input_tone():
    t, vin = tone(0.0)
    with pytest.raises(measure.MeasureError):
        measure.tone_gain(t, vin, vin, FREQ, 0, 1)


# distortion
def test_thd_of_known_third():
    t, v = tone(0.5, harmonic=0.5e-3, offset=0.9)
    assert measure.thd_db(t, v, FREQ, 1 / FREQ, 1) == pytest.approx(-60.0, abs=0.05)


# largest step
def test_largest_step_of_ramp():
    t = np.linspace(0, 1e-3, 2001)
    v = np.where(t < 0.5e-3, 0.0, np.minimum((t - 0.5e-3) * 100.0, 0.01))
    # 100 V/s over 20 us is 2 mV, and the ramp lasts 100 us
    assert measure.largest_step(t, v, 20e-6, 0, 1e-3) == pytest.approx(2e-3, rel=0.01)


def test_largest_step_either_direction():
    t = np.linspace(0, 1e-3, 2001)
    rising = np.where(t < 0.5e-3, 0.0, 0.004)
    falling = np.where(t < 0.5e-3, 0.004, 0.0)
    assert measure.largest_step(t, rising, 20e-6, 0, 1e-3) == pytest.approx(0.004)
    assert measure.largest_step(t, falling, 20e-6, 0, 1e-3) == pytest.approx(0.004)


def test_largest_step_window_outside():
    t = np.linspace(0, 1e-3, 101)
    with pytest.raises(measure.MeasureError):
        measure.largest_step(t, t, 20e-6, 0, 2e-3)


# settling
def test_settle_time_of_exponential():
    t = np.linspace(0, 2e-3, 4001)
    v = 0.1 * np.exp(-t / 100e-6)
    # 0.1 exp(-t/tau) = 5 mV at t = tau ln 20
    assert measure.settle_time(t, v, 0, 1.9e-3, 2e-3, 5e-3) == pytest.approx(100e-6 * math.log(20), rel=0.01)


def test_settle_time_from_start():
    t = np.linspace(0, 2e-3, 4001)
    v = np.where(t < 0.6e-3, 0.02, 0.0)
    assert measure.settle_time(t, v, 0.1e-3, 1.9e-3, 2e-3, 5e-3) == pytest.approx(0.5e-3, abs=1e-6)


# crossings
def test_first_crossing_direction():
    t = np.linspace(0, 1, 1001)
    v = np.sin(2 * math.pi * t)
    assert measure.first_crossing(t, v, 0.5, 0, rising=True) == pytest.approx(1 / 12, abs=1e-3)
    assert measure.first_crossing(t, v, 0.5, 0, rising=False) == pytest.approx(5 / 12, abs=1e-3)
    assert measure.first_crossing(t, v, 2.0, 0) is None


# loop crossover
def one_pole_loop(gain_db, pole_hz, extra_pole_hz):
    f = np.logspace(1, 9, 801)
    h = 10 ** (gain_db / 20) / (1 + 1j * f / pole_hz) / (1 + 1j * f / extra_pole_hz)
    return f, 20 * np.log10(np.abs(h)), np.degrees(np.unwrap(np.angle(h)))


def test_crossover_of_two_pole_loop():
    f, mag, phase = one_pole_loop(80, 100.0, 1e6)
    ugf, margin = measure.crossover(f, mag, phase)
    # crossover near 1e6/sqrt(2)*... solve numerically for the reference
    h = lambda x: 1e4 / abs((1 + 1j * x / 100.0) * (1 + 1j * x / 1e6))
    lo, hi = 1e4, 1e8
    for _ in range(100):
        mid = math.sqrt(lo * hi)
        lo, hi = (mid, hi) if h(mid) > 1 else (lo, mid)
    expected_margin = 180 - math.degrees(math.atan(lo / 100.0) + math.atan(lo / 1e6))
    assert ugf == pytest.approx(lo, rel=0.01)
    assert margin == pytest.approx(expected_margin, abs=0.5)


def test_crossover_needs_gain():
    f, mag, phase = one_pole_loop(-10, 100.0, 1e6)
    with pytest.raises(measure.MeasureError):
        measure.crossover(f, mag, phase)


# worst pair
def test_largest_pair_voltage_picks_worst_in_both_orders():
    table = {"a": np.array([0.0, 1.0]), "b": np.array([0.5, 0.0]), "c": np.array([1.3, 0.2])}
    assert measure.largest_pair_voltage(table, ["a", "b", "c"]) == pytest.approx(1.3)
    assert measure.largest_pair_voltage(table, ["c", "b", "a"]) == pytest.approx(1.3)


def test_floor_loop_picks_lower_margin(tmp_path):
    f, mag_good, phase_good = one_pole_loop(60, 1e3, 1e8)
    _, mag_bad, phase_bad = one_pole_loop(60, 1e3, 1.5e6)
    # p is worse when acting, n is worse near the common
    columns = [mag_good, phase_good, mag_bad, phase_bad, mag_bad, phase_bad, mag_good, phase_good]
    write_table(tmp_path / "floor_loop.txt", f, columns)
    import io
    buffer = io.StringIO()
    saved, sys.stdout = sys.stdout, buffer
    try:
        measure.floor_loop(str(tmp_path))
    finally:
        sys.stdout = saved
    figures = dict(line.split(" = ") for line in buffer.getvalue().splitlines())
    _, bad_margin = measure.crossover(f, mag_bad, phase_bad)
    _, good_margin = measure.crossover(f, mag_good, phase_good)
    assert good_margin > bad_margin + 10
    assert float(figures["pm_p_deg"]) == pytest.approx(bad_margin, abs=0.01)
    assert float(figures["pm_n_deg"]) == pytest.approx(bad_margin, abs=0.01)


# noise split
def test_noise_groups_devices_by_block(tmp_path, capsys):
    lines = [
        "inoise_total = 6.000000e-06",
        "inoise_total_n.xdut.xs1.xma.nsg13_lv_pmos = 2.000000e-06",
        "inoise_total_n.xdut.xs1.xma.nsg13_lv_pmos_flicker = 1.900000e-06",
        "inoise_total_n.xdut.xs1.xmb.nsg13_lv_pmos = 2.000000e-06",
        "inoise_total_n.xdut.xfb.xri1.nr1 = 3.000000e-06",
        "onoise_total = 5.000000e-06",
    ]
    (tmp_path / "noise.txt").write_text("\n".join(lines) + "\n")
    measure.noise(str(tmp_path))
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["vin_uv"]) == pytest.approx(6.0)
    assert float(figures["noise_xs1_uv2"]) == pytest.approx(8.0)
    assert float(figures["noise_xfb_uv2"]) == pytest.approx(9.0)


def test_noise_needs_total(tmp_path):
    (tmp_path / "noise.txt").write_text("inoise_total_n.xdut.xs1.xma.nsg13_lv_pmos = 2e-06\n")
    with pytest.raises(measure.MeasureError):
        measure.noise(str(tmp_path))


# files
def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.load_wrdata(str(tmp_path / "none.txt"), ["a"])


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "bad.txt"
    path.write_text("0 1\n1e-6 x\n2e-6 3\n3e-6 4\n4e-6 5\n")
    with pytest.raises(measure.MeasureError):
        measure.load_wrdata(str(path), ["a"])


def test_short_row_fails(tmp_path):
    path = tmp_path / "short.txt"
    path.write_text("0 1 0 2\n1e-6 1 1e-6 2\n2e-6 1\n3e-6 1 3e-6 2\n")
    with pytest.raises(measure.MeasureError):
        measure.load_wrdata(str(path), ["a", "b"])


def test_garbled_params_fail(tmp_path):
    path = tmp_path / "p.params"
    path.write_text("ten 2e-5 ttone\n")
    with pytest.raises(measure.MeasureError):
        measure.load_params(str(path))


def test_cli_fails_without_data(tmp_path):
    assert measure.main(["measure.py", "thd", str(tmp_path)]) == 1
    assert measure.main(["measure.py", "nobench", str(tmp_path)]) == 1


# input pair stress
def stress_run(tmp_path, stop=1e-3, ready_by=0.5e-3, peak=None, short=False):
    t = np.linspace(0, stop, 1001)
    columns = {name: np.zeros_like(t) for name in ("inp", "inn", "fa", "fb", "tail", "out", "idd", "ready")}
    columns["inp"][:] = columns["inn"][:] = 0.9
    columns["fa"][:] = columns["fb"][:] = 0.5
    columns["tail"][:] = 1.4
    columns["ready"][:] = np.where(t >= 0.4e-3, 1.2, 0.0)
    for name, when, level in peak or []:
        columns[name][int(round(when / stop * 1000))] = level
    rows = len(t) - 100 if short else len(t)
    order = ("inp", "inn", "fa", "fb", "tail", "out", "idd", "ready")
    write_table(tmp_path / "stress.txt", t[:rows], [columns[name][:rows] for name in order])
    (tmp_path / "stress.params").write_text(f"state 1 tstop {stop:g} ready_by {ready_by:g} vdig 1.2\n")


def stress_figures(tmp_path, capsys):
    measure.stress(str(tmp_path))
    return {key: float(value) for key, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def test_stress_known_pair_voltage(tmp_path, capsys):
    # fa falls to 0.25 V at 0.6 ms, so fa to tail is 1.15 V on device a
    stress_run(tmp_path, peak=[("fa", 0.6e-3, 0.25)])
    figures = stress_figures(tmp_path, capsys)
    assert figures["lv_pair_v"] == pytest.approx(1.15)
    assert figures["lv_pair_a_v"] == pytest.approx(1.15)
    assert figures["lv_pair_b_v"] == pytest.approx(0.9)
    assert figures["lv_pair_ms"] == pytest.approx(0.6)


def test_stress_picks_worst_in_both_orders(tmp_path, capsys):
    # the worst on device b, then on device a, and gate to drain against drain to tail
    stress_run(tmp_path, peak=[("fa", 0.6e-3, 0.3), ("fb", 0.7e-3, 0.2)])
    figures = stress_figures(tmp_path, capsys)
    assert figures["lv_pair_v"] == pytest.approx(1.2)
    assert figures["lv_pair_ms"] == pytest.approx(0.7)
    stress_run(tmp_path, peak=[("fa", 0.6e-3, 0.2), ("fb", 0.7e-3, 0.3)])
    figures = stress_figures(tmp_path, capsys)
    assert figures["lv_pair_v"] == pytest.approx(1.2)
    assert figures["lv_pair_ms"] == pytest.approx(0.6)
    stress_run(tmp_path, peak=[("inn", 0.8e-3, -0.4), ("fb", 0.7e-3, 0.3)])
    figures = stress_figures(tmp_path, capsys)
    assert figures["lv_pair_b_v"] == pytest.approx(1.8)
    assert figures["lv_pair_ms"] == pytest.approx(0.8)


def test_stress_fails_on_missing_or_garbled_input(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.stress(str(tmp_path))
    stress_run(tmp_path)
    (tmp_path / "stress.params").unlink()
    with pytest.raises(measure.MeasureError):
        measure.stress(str(tmp_path))
    stress_run(tmp_path)
    (tmp_path / "stress.params").write_text("state 1 tstop\n")
    with pytest.raises(measure.MeasureError):
        measure.stress(str(tmp_path))
    stress_run(tmp_path)
    (tmp_path / "stress.txt").write_text("0 0.9 0 0.9\nnan\n")
    with pytest.raises(measure.MeasureError):
        measure.stress(str(tmp_path))
    assert measure.main(["measure.py", "stress", str(tmp_path)]) == 1


def test_stress_fails_on_a_short_run_or_no_wake(tmp_path):
    stress_run(tmp_path, short=True)
    with pytest.raises(measure.MeasureError):
        measure.stress(str(tmp_path))
    stress_run(tmp_path, ready_by=0.3e-3)
    with pytest.raises(measure.MeasureError):
        measure.stress(str(tmp_path))
