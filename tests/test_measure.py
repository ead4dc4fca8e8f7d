"""Tests of the bench measurements against signals with known answers."""
import math
import os
import re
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
    np.savetxt(path, np.column_stack([array for column in columns for array in (t, column)]), fmt="%.9e")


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
    assert measure.thd_db(t, v, FREQ, 1 / FREQ) == pytest.approx(-60.0, abs=0.05)


def test_thd_of_square_counts_every_harmonic():
    # a square wave's THD is sqrt(pi^2/8 - 1), -6.31 dB; harmonics 2 to 10 alone give -7.36 dB
    t = np.linspace(0, 2 / FREQ, 40001)
    v = np.where((t * FREQ) % 1.0 < 0.5, 1.0, -1.0)
    expected = 10 * math.log10(math.pi ** 2 / 8 - 1)
    assert measure.thd_db(t, v, FREQ, 0.5 / FREQ) == pytest.approx(expected, abs=0.1)


def test_thd_counts_high_harmonic_and_band_leaves_it_out():
    # the 25th harmonic at 27 kHz lies outside the 24 kHz band
    t = np.linspace(0, 2 / FREQ, 40001)
    w = 2 * math.pi * FREQ * t
    v = np.sin(w) + 1e-3 * np.sin(25 * w) + 1e-4 * np.sin(3 * w)
    assert measure.thd_db(t, v, FREQ, 0.3 / FREQ) == pytest.approx(10 * math.log10(1e-6 + 1e-8), abs=0.05)
    assert measure.thd_db(t, v, FREQ, 0.3 / FREQ, bandwidth=24e3) == pytest.approx(-80.0, abs=0.1)


def test_thd_of_clipped_sine_on_uneven_points():
    # a sine clipped at 80 % of its peak, on uneven points as a simulator writes them
    rng = np.random.default_rng(7)
    t = np.sort(np.concatenate(([0.0, 2 / FREQ], rng.uniform(0, 2 / FREQ, 30000))))
    v = np.clip(np.sin(2 * math.pi * FREQ * t), -0.8, 0.8)
    fine = np.linspace(0, 1 / FREQ, 200000, endpoint=False)
    reference = np.clip(np.sin(2 * math.pi * FREQ * fine), -0.8, 0.8)
    spectrum = np.fft.rfft(reference) / len(fine)
    expected = 10 * math.log10(np.sum(np.abs(2 * spectrum[2:]) ** 2) / abs(2 * spectrum[1]) ** 2)
    assert measure.thd_db(t, v, FREQ, 0.5 / FREQ) == pytest.approx(expected, abs=0.2)


def test_thd_needs_full_period():
    t, v = tone(0.5, periods=1)
    with pytest.raises(measure.MeasureError):
        measure.thd_db(t, v, FREQ, 0.5 / FREQ)


def test_least_share_of_idle_device():
    t = np.linspace(0, 1e-3, 1001)
    current = 0.6e-3 - 0.45e-3 * np.clip(np.sin(2 * math.pi * 1e3 * t), 0, None)
    assert measure.least_share(t, current, 0.6e-3, 0, 1e-3) == pytest.approx(0.25, abs=1e-3)
    with pytest.raises(measure.MeasureError):
        measure.least_share(t, current, 0.0, 0, 1e-3)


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


def test_largest_step_sees_short_pulse_between_grid_points():
    # an 8 mV pulse of 0.3 us that a 1 us grid never samples
    t = np.concatenate((np.arange(0, 100e-6, 1e-6), [100.2e-6, 100.3e-6, 100.5e-6, 100.6e-6],
                        np.arange(101e-6, 300e-6, 1e-6)))
    v = np.zeros_like(t)
    v[(t > 100.25e-6) & (t < 100.55e-6)] = 8e-3
    assert measure.largest_step(t, v, 20e-6, 0, 299e-6) == pytest.approx(8e-3)


def test_largest_step_takes_max_minus_min_in_window():
    # a dip then a rise inside 20 us: max - min is 6 mV, the end points differ by 1 mV
    t = np.linspace(0, 100e-6, 1001)
    v = np.zeros_like(t)
    v[(t > 40e-6) & (t < 45e-6)] = -5e-3
    v[(t > 50e-6) & (t < 55e-6)] = 1e-3
    assert measure.largest_step(t, v, 20e-6, 0, 100e-6) == pytest.approx(6e-3)
    assert measure.largest_step(t, -v, 20e-6, 0, 100e-6) == pytest.approx(6e-3)


def test_largest_step_window_outside():
    t = np.linspace(0, 1e-3, 101)
    with pytest.raises(measure.MeasureError):
        measure.largest_step(t, t, 20e-6, 0.995e-3, 2e-3)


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
    f, mag, phase = one_pole_loop(15, 100.0, 1e6)
    with pytest.raises(measure.MeasureError):
        measure.crossover(f, mag, phase)


def test_crossover_of_unstable_three_pole_loop_is_negative():
    # 80 dB with poles at 100 Hz, 10 kHz and 10 kHz: 46 kHz crossover, -65.6 deg of margin
    f = np.logspace(1, 8, 701)
    h = 1e4 / (1 + 1j * f / 100.0) / (1 + 1j * f / 1e4) ** 2
    mag = 20 * np.log10(np.abs(h))
    wrapped = np.degrees(np.angle(h))
    ugf, margin = measure.crossover(f, mag, wrapped)
    expected = 180 - math.degrees(math.atan(ugf / 100.0) + 2 * math.atan(ugf / 1e4))
    assert ugf == pytest.approx(46.4e3, rel=0.02)
    assert margin == pytest.approx(expected, abs=0.5)
    assert margin < -60


def test_crossover_refuses_positive_feedback():
    f, mag, phase = one_pole_loop(60, 100.0, 1e6)
    with pytest.raises(measure.MeasureError):
        measure.crossover(f, mag, phase + 180.0)


def notch_loop(f):
    # 80 dB, poles at 100 Hz and 2 MHz, and a notch at 100 kHz that dips under 0 dB
    s = 1j * f
    notch = (1 + 0.02 * s / 100e3 + (s / 100e3) ** 2) / (1 + s / 100e3 + (s / 100e3) ** 2)
    return 1e4 / (1 + s / 100.0) / (1 + s / 2e6) * notch


def peak_loop(f):
    # 80 dB, poles at 100 Hz and 50 MHz, and a Q = 15 resonance at 10 MHz that rises over 0 dB
    s = 1j * f
    return 1e4 / (1 + s / 100.0) / (1 + s / 50e6) / (1 + s / 150e6 + (s / 10e6) ** 2)


def bode(h, points_per_decade=200, low=10.0, high=1e9):
    f = np.logspace(math.log10(low), math.log10(high), int(points_per_decade * math.log10(high / low)) + 1)
    response = h(f)
    return f, 20 * np.log10(np.abs(response)), np.degrees(np.angle(response))


def reference_crossings(h, low=10.0, high=1e9):
    """Every 0 dB crossing of h, found by bisection, with 180 degrees plus its unwrapped phase."""
    f = np.logspace(math.log10(low), math.log10(high), 400001)
    response = h(f)
    above = np.abs(response) > 1
    phase = np.degrees(np.unwrap(np.angle(response)))
    crossings = []
    for k in np.nonzero(above[:-1] != above[1:])[0]:
        lo, hi = f[k], f[k + 1]
        for _ in range(60):
            mid = math.sqrt(lo * hi)
            lo, hi = (mid, hi) if (abs(h(mid)) > 1) == above[k] else (lo, mid)
        share = math.log10(lo / f[k]) / math.log10(f[k + 1] / f[k])
        crossings.append((lo, 180 + phase[k] + share * (phase[k + 1] - phase[k])))
    return crossings


def test_crossover_takes_least_margin_at_first_crossing():
    # down through 0 dB at 95 kHz with 15 deg, back up at 105 kHz, down again at 0.9 MHz with 72 deg
    crossings = reference_crossings(notch_loop)
    assert len(crossings) == 3
    assert crossings[0][1] < crossings[-1][1] - 40
    ugf, margin = measure.crossover(*bode(notch_loop))
    assert margin == pytest.approx(crossings[0][1], abs=0.5)
    assert ugf == pytest.approx(crossings[0][0], rel=0.01)


def test_crossover_takes_least_margin_at_last_crossing():
    # down at 1 MHz with 88 deg, then a resonance lifts it over 0 dB from 9.6 to 10.3 MHz, with -55 deg at the end
    crossings = reference_crossings(peak_loop)
    assert len(crossings) == 3
    assert crossings[-1][1] < crossings[0][1] - 40
    ugf, margin = measure.crossover(*bode(peak_loop))
    assert margin == pytest.approx(min(m for _, m in crossings), abs=0.5)
    assert margin == pytest.approx(crossings[-1][1], abs=0.5)
    assert ugf == pytest.approx(crossings[-1][0], rel=0.01)


def test_crossover_refuses_loop_above_0db_at_highest_frequency():
    f, mag, phase = bode(peak_loop, high=10e6)
    with pytest.raises(measure.MeasureError):
        measure.crossover(f, mag, phase)


# worst pair
def test_largest_pair_voltage_picks_worst_in_both_orders():
    table = {"time": np.array([0.0, 1e-3]), "a": np.array([0.0, 1.0]), "b": np.array([0.5, 0.0]),
             "c": np.array([1.3, 0.2])}
    assert measure.largest_pair_voltage(table, ["a", "b", "c"]) == (pytest.approx(1.3), 0.0)
    assert measure.largest_pair_voltage(table, ["c", "b", "a"]) == (pytest.approx(1.3), 0.0)
    table["c"] = np.array([0.2, 2.4])
    assert measure.largest_pair_voltage(table, ["c", "a"]) == (pytest.approx(1.4), 1e-3)


def test_floor_loop_picks_lower_margin(tmp_path):
    f, mag_good, phase_good = one_pole_loop(60, 1e3, 1e8)
    _, mag_bad, phase_bad = one_pole_loop(60, 1e3, 1.5e6)
    # p is worse when acting, n is worse at the idle point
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


# main loop bench
def write_loop_bench(folder, load, cap):
    f, mag_load, phase_load = bode(load, low=100.0, high=200e6)
    _, mag_cap, phase_cap = bode(cap, low=100.0, high=200e6)
    write_table(folder / "loop.txt", f, [mag_load, phase_load, mag_cap, phase_cap])


def loop_figures(folder, capsys):
    measure.loop(str(folder))
    return {key: float(value) for key, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def two_pole(second_pole):
    return lambda f: 1e4 / (1 + 1j * f / 100.0) / (1 + 1j * f / second_pole)


@pytest.mark.parametrize("load_pole, cap_pole", [(3e6, 0.6e6), (0.6e6, 3e6)])
def test_loop_bench_reports_each_load(tmp_path, capsys, load_pole, cap_pole):
    # 80 dB with a second pole at 3 MHz gives 72 deg, at 0.6 MHz 42 deg
    write_loop_bench(tmp_path, two_pole(load_pole), two_pole(cap_pole))
    figures = loop_figures(tmp_path, capsys)
    (ugf_load, pm_load), = reference_crossings(two_pole(load_pole), 100.0, 200e6)
    (ugf_cap, pm_cap), = reference_crossings(two_pole(cap_pole), 100.0, 200e6)
    assert abs(pm_load - pm_cap) > 30
    assert figures["pm_load_deg"] == pytest.approx(pm_load, abs=0.2)
    assert figures["pm_cap_deg"] == pytest.approx(pm_cap, abs=0.2)
    assert figures["ugf_load_mhz"] == pytest.approx(ugf_load * 1e-6, rel=0.01)
    assert figures["ugf_cap_mhz"] == pytest.approx(ugf_cap * 1e-6, rel=0.01)


def test_loop_bench_takes_least_margin_of_a_loop_crossing_0db_three_times(tmp_path, capsys):
    write_loop_bench(tmp_path, notch_loop, peak_loop)
    figures = loop_figures(tmp_path, capsys)
    assert figures["pm_load_deg"] == pytest.approx(reference_crossings(notch_loop)[0][1], abs=0.5)
    assert figures["pm_cap_deg"] == pytest.approx(reference_crossings(peak_loop)[-1][1], abs=0.5)


def test_loop_bench_fails_on_missing_or_garbled_input(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.loop(str(tmp_path))
    f, mag, phase = bode(two_pole(3e6), low=100.0, high=200e6)
    write_table(tmp_path / "loop.txt", f, [mag, phase])
    with pytest.raises(measure.MeasureError):
        measure.loop(str(tmp_path))
    assert measure.main(["measure.py", "loop", str(tmp_path)]) == 1


# noise split
def write_band(folder, low, high):
    (folder / "noise_band.txt").write_text(f"band_low = {low:e}\nband_high = {high:e}\n")


# A sweep that stops at 22.96 kHz, one from 25 Hz, or one far past the band is refused.
@pytest.mark.parametrize("low, high", [(20.0, 22963.0), (25.0, 24000.8), (19.963, 240000.0), (2.0, 24000.8)])
def test_noise_refuses_a_sweep_off_the_band(tmp_path, low, high):
    (tmp_path / "noise.txt").write_text("inoise_total = 6.0e-06\n")
    write_band(tmp_path, low, high)
    with pytest.raises(measure.MeasureError):
        measure.noise(str(tmp_path))


def test_noise_needs_its_band(tmp_path):
    (tmp_path / "noise.txt").write_text("inoise_total = 6.0e-06\n")
    with pytest.raises(measure.MeasureError):
        measure.noise(str(tmp_path))
    (tmp_path / "noise_band.txt").write_text("band_low = 19.963\nband_high = lots\n")
    with pytest.raises(measure.MeasureError):
        measure.noise(str(tmp_path))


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
    write_band(tmp_path, 19.963, 24000.8)
    measure.noise(str(tmp_path))
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["vin_uv"]) == pytest.approx(6.0)
    assert float(figures["noise_xs1_uv2"]) == pytest.approx(8.0)
    assert float(figures["noise_xfb_uv2"]) == pytest.approx(9.0)


def test_noise_needs_total(tmp_path):
    write_band(tmp_path, 19.963, 24000.8)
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


# thd bench
def write_thd_bench(folder, dip_p, dip_n):
    t = np.linspace(0, 3 / FREQ, 30001)
    w = 2 * math.pi * FREQ * t
    out = 0.9 - 0.5 * np.sin(w)
    vin = 0.9 + 0.5 * np.sin(w)
    imp = 0.6e-3 * (1 - (1 - dip_p) * np.clip(-np.sin(w), 0, None))
    imn = -0.6e-3 * (1 - (1 - dip_n) * np.clip(np.sin(w), 0, None))
    write_table(folder / "thd.txt", t, [out, vin, imp, imn])
    (folder / "thd.params").write_text(f"freq {FREQ}\n")


@pytest.mark.parametrize("dip_p, dip_n", [(0.3, 0.6), (0.6, 0.3)])
def test_thd_bench_reports_worse_idle_side(tmp_path, capsys, dip_p, dip_n):
    write_thd_bench(tmp_path, dip_p, dip_n)
    measure.thd(str(tmp_path))
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["least_share"]) == pytest.approx(0.3, abs=1e-3)
    assert float(figures["least_p_share"]) == pytest.approx(dip_p, abs=1e-3)
    assert float(figures["floor_n_ma"]) == pytest.approx(0.6, abs=1e-6)


def test_thd_bench_fails_without_currents(tmp_path):
    t, v = tone(0.5)
    write_table(tmp_path / "thd.txt", t, [v, v])
    (tmp_path / "thd.params").write_text(f"freq {FREQ}\n")
    assert measure.main(["measure.py", "thd", str(tmp_path)]) == 1


# idle bench
def write_idle_bench(folder, imp, imn, offset, idd=-1.5e-3, iddd=-0.1e-3, hpcs=0.901, settle_at=15e-6,
                     stop=60e-6):
    # Every column sits off its final value until settle_at, so a figure taken too early shows.
    t = np.linspace(0, stop, int(round(stop / 0.5e-6)) + 1)
    settled = lambda value: np.where(t < settle_at, 1.5 * value, value)
    out = hpcs + np.where(t < settle_at, -offset - 5e-3, offset)
    write_table(folder / "idle.txt", t, [out, np.full_like(t, hpcs), settled(idd), settled(iddd), settled(imp),
                                         settled(imn)])


def idle_figures(folder, capsys):
    measure.idle(str(folder), 1.8, 1.2)
    return {key: float(value) for key, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


@pytest.mark.parametrize("imp, imn", [(0.7e-3, 0.55e-3), (0.55e-3, 0.7e-3), (0.7e-3, -0.55e-3)])
def test_idle_standing_current_is_the_smaller_device_current(tmp_path, capsys, imp, imn):
    write_idle_bench(tmp_path, imp, imn, 3e-3)
    figures = idle_figures(tmp_path, capsys)
    assert figures["iq_ma"] == pytest.approx(0.55, abs=1e-6)
    assert figures["i_mp_ma"] == pytest.approx(abs(imp) * 1e3, abs=1e-6)
    assert figures["i_mn_ma"] == pytest.approx(abs(imn) * 1e3, abs=1e-6)
    assert figures["iload_ma"] == pytest.approx((abs(imp) - abs(imn)) * 1e3, abs=1e-6)


def test_idle_power_from_both_supplies(tmp_path, capsys):
    # 1.5 mA from 1.8 V and 0.1 mA from 1.2 V
    write_idle_bench(tmp_path, 0.6e-3, 0.6e-3, 3e-3)
    assert idle_figures(tmp_path, capsys)["power_mw"] == pytest.approx(2.82, abs=1e-6)
    write_idle_bench(tmp_path, 0.6e-3, 0.6e-3, 3e-3, idd=-1e-3, iddd=-0.5e-3)
    assert idle_figures(tmp_path, capsys)["power_mw"] == pytest.approx(2.4, abs=1e-6)


@pytest.mark.parametrize("offset", [3e-3, -2.5e-3])
def test_idle_offset_keeps_its_sign(tmp_path, capsys, offset):
    write_idle_bench(tmp_path, 0.6e-3, 0.6e-3, offset)
    assert idle_figures(tmp_path, capsys)["offset_mv"] == pytest.approx(offset * 1e3, abs=1e-6)


@pytest.mark.parametrize("settle_at", [35e-6, 50e-6])
def test_idle_refuses_a_point_still_moving(tmp_path, settle_at):
    # settled 25 us or 10 us before the end, inside the window before the last one
    write_idle_bench(tmp_path, 0.6e-3, 0.7e-3, 3e-3, settle_at=settle_at)
    with pytest.raises(measure.MeasureError):
        measure.idle(str(tmp_path), 1.8, 1.2)


def test_idle_refuses_a_run_shorter_than_two_windows(tmp_path):
    write_idle_bench(tmp_path, 0.6e-3, 0.7e-3, 3e-3, settle_at=0.0, stop=35e-6)
    with pytest.raises(measure.MeasureError):
        measure.idle(str(tmp_path), 1.8, 1.2)


def test_idle_fails_on_missing_garbled_or_reversed_input(tmp_path, monkeypatch):
    with pytest.raises(measure.MeasureError):
        measure.idle(str(tmp_path), 1.8, 1.2)
    write_idle_bench(tmp_path, 0.6e-3, 0.6e-3, 3e-3)
    lines = (tmp_path / "idle.txt").read_text().splitlines()
    (tmp_path / "idle.txt").write_text("\n".join(" ".join(line.split()[:10]) for line in lines) + "\n")
    with pytest.raises(measure.MeasureError):
        measure.idle(str(tmp_path), 1.8, 1.2)
    write_idle_bench(tmp_path, 0.6e-3, 0.6e-3, 3e-3, idd=1.5e-3, iddd=0.1e-3)
    with pytest.raises(measure.MeasureError):
        measure.idle(str(tmp_path), 1.8, 1.2)
    write_idle_bench(tmp_path, 0.6e-3, 0.6e-3, 3e-3)
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert measure.main(["measure.py", "idle", str(tmp_path)]) == 1
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_VDIG", "1.2")
    assert measure.main(["measure.py", "idle", str(tmp_path)]) == 0


# whole bench
def write_whole_bench(folder, wake_pop, sleep_pop, sleep_periods=2.0, tone_gain=-1.0, out_change=None,
                      asleep_after=1.5e-3, tlow=0.0, again_ready=None, short=False, **changes):
    # EN at 30 us, flags at 0.3 ms, unclamp at 0.6 ms, READY at 0.9 ms, tone at 1.1 ms. The
    # supply falls to 20 nA and ASLEEP rises asleep_after EN falls, and the run ends 3 ms
    # after that, or with tlow set, EN rises again tlow after it fell and READY follows
    # again_ready later.
    ten, ttone = 30e-6, 1.1e-3
    period = 1 / FREQ
    tsleep = ttone + sleep_periods * period + 50e-6
    twake = tsleep + tlow
    stop = twake + 2e-3 if tlow > 0 else tsleep + 3e-3
    t = np.linspace(0, stop, int(round(stop / 0.5e-6)) + 1)
    tone_on = (t >= ttone) & (t < min(ttone + 2 * period, tsleep))
    vin = 0.92 + np.where(tone_on, 0.5 * np.sin(2 * math.pi * FREQ * (t - ttone)), 0.0)
    out = 0.88 + tone_gain * np.where(tone_on, 0.5 * np.sin(2 * math.pi * FREQ * (t - ttone)), 0.0)
    out = out + np.where((t > 0.5e-3) & (t < tsleep), wake_pop, 0.0) + np.where(t > tsleep + 0.3e-3, sleep_pop, 0.0)
    if out_change:
        out = out + out_change(t)
    high = lambda first: np.where((t > first) & (t < tsleep), 1.2, 0.0)
    asleep = np.where(t > tsleep + asleep_after, 1.2, 0.0)
    en = high(ten)
    supply = np.where((t > tsleep + asleep_after), 20e-9, 1.4e-3)
    ready = high(0.9e-3)
    if tlow > 0:
        en = en + np.where(t > twake, 1.2, 0.0)
        asleep = np.where(t > twake + 0.1e-3, 0.0, asleep)
        supply = np.where(t > twake + 0.1e-3, 1.4e-3, supply)
        if again_ready is not None:
            ready = ready + np.where(t > twake + again_ready, 1.2, 0.0)
    columns = {"out": out, "in": vin, "hpcs": np.full_like(t, 0.9), "en": en, "ready": ready,
               "unclamp": high(0.6e-3), "ready_p": high(0.3e-3), "ready_n": high(0.3e-3), "asleep": asleep,
               "idd": -0.95 * supply, "iddd": -0.05 * supply, "imp": np.where(t > 0.2e-3, 0.6e-3, 0.0),
               "imn": np.where(t > 0.2e-3, 0.58e-3, 0.0)}
    for name, shape in changes.items():
        columns[name] = shape(t)
    rows = len(t) - 100 if short else len(t)
    write_table(folder / "whole.txt", t[:rows], [columns[name][:rows] for name in measure.WHOLE])
    (folder / "whole.params").write_text(f"ten {ten:.12g} ttone {ttone:.12g} tsleep {tsleep:.12g} twake {twake:.12g} "
                                         f"tlow {tlow:.12g} tstop {stop:.12g} freq {FREQ}\n")


def whole_figures(folder, capsys):
    measure.whole(str(folder), 1.2)
    return {key: float(value) for key, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


@pytest.mark.parametrize("wake_pop, sleep_pop", [(6e-3, 3e-3), (3e-3, 6e-3)])
def test_whole_bench_known_figures(tmp_path, capsys, wake_pop, sleep_pop):
    write_whole_bench(tmp_path, wake_pop, sleep_pop)
    figures = whole_figures(tmp_path, capsys)
    assert figures["gain_err_db"] == pytest.approx(0.0, abs=0.01)
    assert figures["step_mv"] == pytest.approx(6.0, abs=0.01)
    assert figures["step_wake_mv"] == pytest.approx(wake_pop * 1e3, abs=0.01)
    assert figures["step_sleep_mv"] == pytest.approx(sleep_pop * 1e3, abs=0.01)
    assert figures["settle_ms"] == pytest.approx(0.87, abs=0.002)
    assert figures["floor_p_ma"] == pytest.approx(0.6)
    assert figures["floor_n_start"] == 1


def test_whole_bench_refuses_a_gain_that_does_not_invert(tmp_path, capsys):
    write_whole_bench(tmp_path, 2e-3, 1e-3, tone_gain=-0.5)
    assert whole_figures(tmp_path, capsys)["gain_err_db"] == pytest.approx(-6.0206, abs=0.01)
    write_whole_bench(tmp_path, 2e-3, 1e-3, tone_gain=1.0)
    with pytest.raises(measure.MeasureError):
        measure.whole(str(tmp_path), 1.2)
    assert measure.main(["measure.py", "whole", str(tmp_path)]) == 1


@pytest.mark.parametrize("held", [20e-3, -20e-3])
def test_whole_bench_settles_on_out_after_ready(tmp_path, capsys, held):
    # OUT is held 20 mV off until 0.95 ms, after READY, then decays with 20 us: within 5 mV 27.7 us later
    change = lambda t: np.where(t < 0.95e-3, held, held * np.exp(-(t - 0.95e-3) / 20e-6))
    write_whole_bench(tmp_path, 0.0, 0.0, out_change=change)
    figures = whole_figures(tmp_path, capsys)
    assert figures["ready_ms"] == pytest.approx(0.87, abs=0.001)
    assert figures["settle_ms"] == pytest.approx(0.92 + 0.02 * math.log(4), abs=0.001)


@pytest.mark.parametrize("side", ["p", "n"])
def test_whole_bench_misses_a_floor_reached_after_unclamp(tmp_path, capsys, side):
    # the device carries 0.25 mA when unclamp rises at 0.6 ms and reaches 0.6 mA only at 0.8 ms
    late = lambda t: np.where(t > 0.8e-3, 0.6e-3, np.where(t > 0.2e-3, 0.25e-3, 0.0))
    write_whole_bench(tmp_path, 2e-3, 1e-3, **{f"im{side}": late})
    figures = whole_figures(tmp_path, capsys)
    other = {"p": "n", "n": "p"}[side]
    assert figures[f"floor_{side}_ma"] == pytest.approx(0.25, abs=1e-6)
    assert figures[f"floor_{side}_start"] == 0
    assert figures[f"floor_{other}_start"] == 1


@pytest.mark.parametrize("side", ["p", "n"])
def test_whole_bench_reads_the_floor_as_unclamp_rises(tmp_path, capsys, side):
    # at the floor when unclamp rises, then 0.3 mA from 2 ms until EN falls
    sags = lambda t: np.where(t > 2e-3, 0.3e-3, np.where(t > 0.2e-3, 0.6e-3, 0.0))
    write_whole_bench(tmp_path, 2e-3, 1e-3, **{f"im{side}": sags})
    figures = whole_figures(tmp_path, capsys)
    assert figures[f"floor_{side}_ma"] == pytest.approx(0.6, abs=1e-6)
    assert figures[f"floor_{side}_start"] == 1


@pytest.mark.parametrize("side", ["p", "n"])
def test_whole_bench_misses_a_floor_without_its_flag(tmp_path, capsys, side):
    # the flag never rises, then rises only after unclamp
    flag = f"ready_{side}"
    write_whole_bench(tmp_path, 2e-3, 1e-3, **{flag: lambda t: np.zeros_like(t)})
    assert whole_figures(tmp_path, capsys)[f"floor_{side}_start"] == 0
    write_whole_bench(tmp_path, 2e-3, 1e-3, **{flag: lambda t: np.where((t > 0.7e-3) & (t < 2.5e-3), 1.2, 0.0)})
    figures = whole_figures(tmp_path, capsys)
    assert figures[f"floor_{side}_ma"] == pytest.approx({"p": 0.6, "n": 0.58}[side], abs=1e-6)
    assert figures[f"floor_{side}_start"] == 0


def test_whole_bench_early_sleep_skips_gain(tmp_path, capsys):
    write_whole_bench(tmp_path, 2e-3, 1e-3, sleep_periods=0.25)
    figures = whole_figures(tmp_path, capsys)
    assert "gain_err_db" not in figures
    assert figures["step_mv"] == pytest.approx(2.0, abs=0.01)


def test_whole_bench_refuses_a_run_that_ends_awake(tmp_path, capsys):
    # asleep 1.5 ms after EN passes, asleep 2.95 ms after it (50 us before the end) fails
    write_whole_bench(tmp_path, 2e-3, 1e-3)
    figures = whole_figures(tmp_path, capsys)
    assert figures["asleep_ms"] == pytest.approx(1.5, abs=0.001)
    assert figures["asleep_rise_ms"] == pytest.approx(1.5, abs=0.001)
    assert figures["sleep_idd_ua"] == pytest.approx(0.02, rel=1e-3)
    write_whole_bench(tmp_path, 2e-3, 1e-3, asleep_after=2.95e-3)
    with pytest.raises(measure.MeasureError):
        measure.whole(str(tmp_path), 1.2)
    # cut short 50 us before the end, while awake, or with EN back high
    write_whole_bench(tmp_path, 2e-3, 1e-3, asleep_after=2.9e-3, short=True)
    with pytest.raises(measure.MeasureError):
        measure.whole(str(tmp_path), 1.2)
    write_whole_bench(tmp_path, 0.0, 0.0, tlow=50e-6, again_ready=1.92e-3, short=True)
    with pytest.raises(measure.MeasureError):
        measure.whole(str(tmp_path), 1.2)


@pytest.mark.parametrize("again_ready", [0.6e-3, 1.2e-3])
def test_whole_bench_settles_again_after_a_short_en_low(tmp_path, capsys, again_ready):
    # EN low for 50 us, READY again_ready after EN; OUT off by 30 mV until 0.5 ms after EN
    change = lambda t: np.where((t > 3.0e-3) & (t < 3.0e-3 + 0.05e-3 + 0.5e-3), 0.03, 0.0)
    write_whole_bench(tmp_path, 0.0, 0.0, tlow=50e-6, again_ready=again_ready, out_change=change)
    twake = 1.1e-3 + 2 / FREQ + 50e-6 + 50e-6
    figures = whole_figures(tmp_path, capsys)
    assert figures["again_ready_ms"] == pytest.approx(again_ready * 1e3, abs=0.001)
    settle = max(again_ready, 3.0e-3 + 0.55e-3 - twake)
    assert figures["again_settle_ms"] == pytest.approx(settle * 1e3, abs=0.001)
    assert figures["step_sleep_mv"] == pytest.approx(30.0, abs=0.01)
    assert "asleep_ms" not in figures


def test_whole_bench_fails_when_the_second_wake_sticks(tmp_path):
    write_whole_bench(tmp_path, 0.0, 0.0, tlow=50e-6, again_ready=None)
    with pytest.raises(measure.MeasureError):
        measure.whole(str(tmp_path), 1.2)
    write_whole_bench(tmp_path, 0.0, 0.0, tlow=50e-6, again_ready=1.97e-3)
    with pytest.raises(measure.MeasureError):
        measure.whole(str(tmp_path), 1.2)


def test_whole_bench_fails_without_data(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.whole(str(tmp_path), 1.2)
    write_whole_bench(tmp_path, 2e-3, 1e-3)
    (tmp_path / "whole.params").write_text("ten 3e-05 ttone\n")
    with pytest.raises(measure.MeasureError):
        measure.whole(str(tmp_path), 1.2)


# input pair stress
def stress_run(tmp_path, stop=1e-3, ready_by=0.5e-3, peak=None, short=False, down=0.0, asleep_at=None):
    t = np.linspace(0, stop, 1001)
    order = ("inp", "inn", "fa", "fb", "tail", "out", "idd", "iddd", "ready")
    columns = {name: np.zeros_like(t) for name in order}
    columns["inp"][:] = columns["inn"][:] = 0.9
    columns["fa"][:] = columns["fb"][:] = 0.5
    columns["tail"][:] = 1.4
    columns["ready"][:] = np.where(t >= 0.4e-3, 1.2, 0.0)
    supply = np.where(t >= (asleep_at if asleep_at is not None else math.inf), 30e-9, 1.4e-3)
    columns["idd"], columns["iddd"] = -0.9 * supply, -0.1 * supply
    for name, when, level in peak or []:
        columns[name][int(round(when / stop * 1000))] = level
    rows = len(t) - 100 if short else len(t)
    write_table(tmp_path / "stress.txt", t[:rows], [columns[name][:rows] for name in order])
    (tmp_path / "stress.params").write_text(
        f"state {4 if down else 1} tstop {stop:g} ready_by {ready_by:g} tdown {down:g} vdig 1.2\n")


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


def test_stress_refuses_a_power_down_that_ends_awake(tmp_path, capsys):
    # EN falls at 0.6 ms: asleep at 0.8 ms passes, at 0.95 ms or never fails
    stress_run(tmp_path, down=0.6e-3, asleep_at=0.8e-3)
    assert stress_figures(tmp_path, capsys)["asleep_ms"] == pytest.approx(0.2, abs=0.002)
    for asleep_at in (0.95e-3, None):
        stress_run(tmp_path, down=0.6e-3, asleep_at=asleep_at)
        with pytest.raises(measure.MeasureError):
            measure.stress(str(tmp_path))
    stress_run(tmp_path)
    assert "asleep_ms" not in stress_figures(tmp_path, capsys)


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


# power-down current
PD_EN = 2.5e-3
PD_FLOOR_EN = 2.545e-3
PD_READY = 2.6432e-3
PD_HANDOVER = 2.675e-3
PD_SLEEP = 3.235e-3


def pd_run(tmp_path, cold_ua=0.2, wake_ua=0.5, excess_ua=5.0, tau=0.3e-3, cold_tau=0.0, stop=8.5e-3,
           window=2e-3, handover=PD_HANDOVER, awake_ma=1.3, ready=PD_READY, short=False):
    # Cold, the driver sits at cold_ua, or settles onto it with cold_tau. It draws awake_ma
    # while EN is high, then settles from excess_ua above wake_ua with tau.
    t = np.concatenate((np.linspace(0, 2e-3, 1001)[:-1], np.linspace(2e-3, 3.5e-3, 15001)[:-1],
                        np.linspace(3.5e-3, stop, 4000)))
    if cold_tau:
        cold = cold_ua * 1e-6 * (1 + np.exp(-t / cold_tau))
    else:
        cold = np.where(t >= 20e-6, cold_ua * 1e-6, 1e-3)
    awake = (t >= PD_EN) & (t < PD_SLEEP)
    after = (wake_ua + excess_ua * np.exp(-(t - PD_SLEEP) / tau)) * 1e-6
    supply = np.where(t < PD_EN, cold, np.where(awake, awake_ma * 1e-3, after))
    high = lambda first: np.where((t >= first) & (t < PD_SLEEP), 1.2, 0.0)
    columns = [-0.8 * supply, -0.2 * supply, high(PD_EN), high(handover), high(ready), high(ready - 3e-6),
               np.full_like(t, 0.9), np.full_like(t, 0.9)]
    rows = len(t) - 100 if short else len(t)
    write_table(tmp_path / "pd.txt", t[:rows], [c[:rows] for c in columns])
    (tmp_path / "pd.params").write_text(
        f"vdig 1.2 clock 1e-05 ten {PD_EN:g} tfloor {PD_FLOOR_EN:g} ready_filter 2 thandover {handover:g} "
        f"tsleep {PD_SLEEP:g} tstop {stop:g} twindow {window:g}\n")


def pd_refused(tmp_path, **changes):
    pd_run(tmp_path, **changes)
    with pytest.raises(measure.MeasureError):
        measure.pd(str(tmp_path))


def pd_figures(tmp_path, capsys):
    measure.pd(str(tmp_path))
    return {key: float(value) for key, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def test_pd_known_currents(tmp_path, capsys):
    # 5 uA above 0.5 uA decays with 0.3 ms, long before the final 2 ms
    pd_run(tmp_path)
    figures = pd_figures(tmp_path, capsys)
    assert figures["idd_cold_ua"] == pytest.approx(0.2, rel=1e-3)
    assert figures["idd_wake_ua"] == pytest.approx(0.5, rel=1e-3)
    assert figures["idd_ua"] == pytest.approx(0.5, rel=1e-3)
    assert figures["idd_awake_ma"] == pytest.approx(1.3, rel=1e-3)
    assert figures["ready_us"] == pytest.approx(143.2, abs=0.1)
    assert figures["asleep_ms"] == pytest.approx(0.3e-3 * math.log(10) * 1e3, abs=0.01)


def test_pd_refuses_a_run_that_ends_awake(tmp_path):
    # 1.5 uA, held still through the final window
    pd_refused(tmp_path, wake_ua=1.5)


def test_pd_picks_worse_in_both_orders(tmp_path, capsys):
    pd_run(tmp_path, cold_ua=0.7, wake_ua=0.3)
    assert pd_figures(tmp_path, capsys)["idd_ua"] == pytest.approx(0.7, rel=1e-3)
    pd_run(tmp_path, cold_ua=0.3, wake_ua=0.7)
    assert pd_figures(tmp_path, capsys)["idd_ua"] == pytest.approx(0.7, rel=1e-3)


def test_pd_handover_follows_the_sequencer():
    # the later flag up at 163.2 us: first clock 165 us, then 3 more; at 165.2 us the first is 175 us
    t = np.linspace(0, 400e-6, 40001)
    late = np.where(t >= 163.2e-6, 1.2, 0.0)
    earlier = np.where(t >= 120e-6, 1.2, 0.0)
    assert measure.sequencer_handover(t, late, earlier, 45e-6, 0.6, 2, 10e-6)[1] == pytest.approx(195e-6)
    assert measure.sequencer_handover(t, earlier, late, 45e-6, 0.6, 2, 10e-6)[1] == pytest.approx(195e-6)
    assert measure.sequencer_handover(t, earlier, late, 45e-6, 0.6, 8, 10e-6)[1] == pytest.approx(255e-6)
    later = np.where(t >= 165.2e-6, 1.2, 0.0)
    assert measure.sequencer_handover(t, later, earlier, 45e-6, 0.6, 2, 10e-6)[1] == pytest.approx(205e-6)
    with pytest.raises(measure.MeasureError):
        measure.sequencer_handover(t, np.where(t >= 40e-6, 1.2, 0.0), late, 45e-6, 0.6, 2, 10e-6)


def test_pd_fails_while_still_moving(tmp_path):
    # with a 10 ms time constant the current still falls, or still climbs, at the end
    pd_refused(tmp_path, tau=10e-3)
    pd_refused(tmp_path, excess_ua=-0.4, tau=10e-3)
    pd_refused(tmp_path, cold_tau=3e-3)
    pd_run(tmp_path, excess_ua=-0.4, tau=0.3e-3)
    measure.pd(str(tmp_path))


def test_pd_fails_on_a_wake_unlike_the_sequencer(tmp_path):
    pd_refused(tmp_path, handover=PD_HANDOVER - 1e-6)
    pd_refused(tmp_path, awake_ma=0.01)
    pd_refused(tmp_path, ready=PD_SLEEP)


def test_pd_fails_on_missing_short_or_garbled_input(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.pd(str(tmp_path))
    pd_refused(tmp_path, short=True)
    pd_run(tmp_path)
    (tmp_path / "pd.params").write_text("vdig 1.2 clock 1e-05 ten 2.5e-3 tfloor 2.545e-3 tstop 8.5e-3\n")
    with pytest.raises(measure.MeasureError):
        measure.pd(str(tmp_path))
    pd_refused(tmp_path, window=2.45e-3)
    pd_refused(tmp_path, stop=5e-3)
    pd_run(tmp_path)
    lines = (tmp_path / "pd.txt").read_text().splitlines()
    (tmp_path / "pd.txt").write_text("\n".join(" ".join(line.split()[:14]) for line in lines) + "\n")
    with pytest.raises(measure.MeasureError):
        measure.pd(str(tmp_path))
    pd_run(tmp_path)
    (tmp_path / "pd.txt").write_text("0 1e-6 0 1e-6\nnan\n")
    with pytest.raises(measure.MeasureError):
        measure.pd(str(tmp_path))
    assert measure.main(["measure.py", "pd", str(tmp_path)]) == 1


def test_pd_bench_counts_as_the_sequencer():
    # the bench's clock counts must be the sequencer's own
    root = os.path.join(os.path.dirname(__file__), "..")
    rtl = open(os.path.join(root, "rtl", "sequencer.sv")).read()
    deck = open(os.path.join(root, "benches", "pd.sp")).read()
    for rtl_name, deck_name in (("FLOOR_DELAY", "floor_delay"), ("READY_FILTER", "ready_filter"),
                                ("HANDOVER_TIME", "handover_time"), ("CLAMP_RELEASE", "clamp_release"),
                                ("FADE", "fade")):
        rtl_value = re.search(rf"localparam int unsigned {rtl_name}\s*=\s*(\d+);", rtl)
        deck_value = re.search(rf"\b{deck_name}=(\d+)\b", deck)
        assert rtl_value and deck_value, rtl_name
        assert int(rtl_value.group(1)) == int(deck_value.group(1)), rtl_name


# power-down at a tone peak
POP_SLEEP = 0.2e-3


def pop_run(tmp_path, peak=1, step_mv=4.0, asleep_at=2.5e-3, stop=6.2e-3, en_at=POP_SLEEP, gain=-1.0,
            short=False, glitch=0.0, ready_out=0.1e-3):
    # A 20 Hz tone peaks at 0.2 ms and EN falls there. OUT holds the inverted peak, then
    # fades to the common along a ramp of step_mv in any 20 us, and the supply falls from
    # 1.4 mA to 20 nA at asleep_at.
    t = np.concatenate((np.linspace(0, 0.4e-3, 401)[:-1], np.linspace(0.4e-3, stop, int(round((stop - 0.4e-3) / 3e-6)) + 1)))
    vin = peak * 0.5 * np.sin(2 * math.pi * 20 * (t - POP_SLEEP) + math.pi / 2)
    fade = np.clip(1 - (t - POP_SLEEP) / (0.5 * 20e-6 / step_mv * 1e3), 0, 1)
    out = 0.9 + gain * vin * np.where(t < POP_SLEEP, 1.0, fade)
    out = out + np.where((t > 0.1e-3) & (t < 0.11e-3), glitch, 0.0)
    supply = np.where(t < asleep_at, 1.4e-3, 20e-9)
    en = np.where(t < en_at, 1.2, 0.0)
    columns = [out, np.full_like(t, 0.9), 0.9 + vin, en, -0.9 * supply, -0.1 * supply]
    rows = len(t) - 100 if short else len(t)
    write_table(tmp_path / "pop_signal.txt", t[:rows], [c[:rows] for c in columns])
    (tmp_path / "pop_signal.params").write_text(
        f"peak {peak} freq 20 vtone 0.5 tready_out {ready_out:g} tsleep {POP_SLEEP:g} tstop {stop:g} vdig 1.2\n")


def pop_figures(tmp_path, capsys):
    measure.pop_signal(str(tmp_path))
    return {key: float(value) for key, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


@pytest.mark.parametrize("peak", [1, -1])
def test_pop_signal_known_step(tmp_path, capsys, peak):
    # the held 0.5 V fades at 4 mV in 20 us, plus what the tone itself moves there
    pop_run(tmp_path, peak=peak)
    figures = pop_figures(tmp_path, capsys)
    assert figures["step_mv"] == pytest.approx(4.0, abs=0.05)
    assert figures["out_at_sleep_mv"] == pytest.approx(-500 * peak, abs=0.1)
    assert figures["asleep_ms"] == pytest.approx(2.3, abs=0.005)
    assert figures["idd_end_ua"] == pytest.approx(0.02, rel=1e-3)
    pop_run(tmp_path, peak=peak, step_mv=12.0)
    assert pop_figures(tmp_path, capsys)["step_mv"] == pytest.approx(12.0, abs=0.1)


def test_pop_signal_counts_from_en_falling(tmp_path, capsys):
    # a 30 mV glitch 0.1 ms before EN falls is not part of the power-down
    pop_run(tmp_path, glitch=30e-3)
    assert pop_figures(tmp_path, capsys)["step_mv"] == pytest.approx(4.0, abs=0.05)


def test_pop_signal_refuses_a_run_that_ends_awake(tmp_path, capsys):
    # asleep 150 us before the end passes, 50 us before it or never fails
    pop_run(tmp_path, asleep_at=6.05e-3)
    assert pop_figures(tmp_path, capsys)["asleep_ms"] == pytest.approx(5.85, abs=0.005)
    for asleep_at in (6.15e-3, 7e-3):
        pop_run(tmp_path, asleep_at=asleep_at)
        with pytest.raises(measure.MeasureError):
            measure.pop_signal(str(tmp_path))
    assert measure.main(["measure.py", "pop_signal", str(tmp_path)]) == 1


def test_pop_signal_refuses_the_wrong_peak_or_no_inversion(tmp_path):
    pop_run(tmp_path)
    (tmp_path / "pop_signal.params").write_text(
        f"peak -1 freq 20 vtone 0.5 tready_out 1e-4 tsleep {POP_SLEEP:g} tstop 6.2e-3 vdig 1.2\n")
    with pytest.raises(measure.MeasureError):
        measure.pop_signal(str(tmp_path))
    pop_run(tmp_path, gain=1.0)
    with pytest.raises(measure.MeasureError):
        measure.pop_signal(str(tmp_path))
    pop_run(tmp_path, en_at=0.3e-3)
    with pytest.raises(measure.MeasureError):
        measure.pop_signal(str(tmp_path))
    pop_run(tmp_path, ready_out=0.17e-3)
    with pytest.raises(measure.MeasureError):
        measure.pop_signal(str(tmp_path))


def test_pop_signal_fails_on_missing_short_or_garbled_input(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.pop_signal(str(tmp_path))
    # cut short 0.3 ms before the end, while still awake, or run past tstop
    pop_run(tmp_path, short=True, asleep_at=5.85e-3)
    with pytest.raises(measure.MeasureError):
        measure.pop_signal(str(tmp_path))
    pop_run(tmp_path)
    (tmp_path / "pop_signal.params").write_text(
        f"peak 1 freq 20 vtone 0.5 tready_out 1e-4 tsleep {POP_SLEEP:g} tstop 5e-3 vdig 1.2\n")
    with pytest.raises(measure.MeasureError):
        measure.pop_signal(str(tmp_path))
    pop_run(tmp_path)
    (tmp_path / "pop_signal.params").write_text("peak 1 freq 20 tsleep\n")
    with pytest.raises(measure.MeasureError):
        measure.pop_signal(str(tmp_path))
    pop_run(tmp_path)
    (tmp_path / "pop_signal.params").write_text("peak 1 freq 20 vtone 0.5 tstop 6.2e-3 vdig 1.2\n")
    with pytest.raises(measure.MeasureError):
        measure.pop_signal(str(tmp_path))
    pop_run(tmp_path)
    (tmp_path / "pop_signal.txt").write_text("0 0.9 0 0.9\nnan\n")
    with pytest.raises(measure.MeasureError):
        measure.pop_signal(str(tmp_path))
