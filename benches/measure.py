#!/usr/bin/env python3
"""Pocalm bench measurements."""
import math
import os
import sys
from collections import deque

import numpy as np


class MeasureError(Exception):
    pass


# read ngspice wrdata output
def load_wrdata(path, names):
    if not os.path.isfile(path):
        raise MeasureError(f"missing data file {path}")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                rows.append([float(x) for x in fields])
            except ValueError:
                raise MeasureError(f"{path}:{number}: unparsed line")
    if len(rows) < 4:
        raise MeasureError(f"{path}: too few rows")
    width = {len(r) for r in rows}
    if len(width) != 1 or width.pop() != 2 * len(names):
        raise MeasureError(f"{path}: expected {2 * len(names)} columns")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite value")
    table = {"time": data[:, 0]}
    for index, name in enumerate(names):
        table[name] = data[:, 2 * index + 1]
    if np.any(np.diff(table["time"]) <= 0):
        raise MeasureError(f"{path}: time is not increasing")
    return table


def check_window(time, start, stop):
    if start < time[0] - 1e-12 or stop > time[-1] + 1e-12 or stop <= start:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the data")


# resample on a uniform grid
def resample(time, value, start, stop, step):
    check_window(time, start, stop)
    grid = np.arange(start, stop + step / 2, step)
    return grid, np.interp(grid, time, value)


# complex amplitude at one frequency over whole periods
def phasor(time, value, frequency, start, stop, points=4096):
    step = (stop - start) / points
    grid = np.arange(points) * step + start
    samples = np.interp(grid, time, value)
    if grid[0] < time[0] - 1e-12 or grid[-1] > time[-1] + 1e-12:
        raise MeasureError("tone window lies outside the data")
    return 2.0 * np.mean(samples * np.exp(-2j * math.pi * frequency * (grid - start)))


def tone_gain(time, vin, vout, frequency, start, periods):
    """Gain of vout against vin at one frequency: (magnitude in dB, phase in degrees)."""
    stop = start + periods / frequency
    a_in = phasor(time, vin, frequency, start, stop)
    a_out = phasor(time, vout, frequency, start, stop)
    if abs(a_in) < 1e-6:
        raise MeasureError("no tone at the input")
    ratio = a_out / a_in
    return 20 * math.log10(abs(ratio)), math.degrees(np.angle(ratio))


def one_period(time, value, frequency, start):
    """The simulator's points over one period from start, with both ends interpolated."""
    stop = start + 1.0 / frequency
    if start < time[0] - 1e-12 or stop > time[-1] + 1e-12:
        raise MeasureError("tone window lies outside the data")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]))
    return t, v


def thd_db(time, value, frequency, start, bandwidth=None):
    """THD over one period from start, in dB.

    With no bandwidth, the residual after the mean and the fundamental counts every
    harmonic that the time step resolves. With a bandwidth, the harmonics up to it
    are summed one by one."""
    t, v = one_period(time, value, frequency, start)
    step = float(np.max(np.diff(t)))
    points = int(math.ceil((t[-1] - t[0]) / step))
    points = max(points, 64)
    grid = t[0] + (t[-1] - t[0]) * np.arange(points) / points
    samples = np.interp(grid, t, v)
    spectrum = np.fft.rfft(samples) / points
    fundamental = 2 * abs(spectrum[1])
    if fundamental < 1e-6:
        raise MeasureError("no fundamental")
    if bandwidth is None:
        highest = len(spectrum) - 1
    else:
        highest = min(int(bandwidth // frequency), len(spectrum) - 1)
    if highest < 2:
        raise MeasureError("the time step resolves no harmonic")
    power = float(np.sum(np.abs(2 * spectrum[2:highest + 1]) ** 2))
    if power <= 0:
        raise MeasureError("no distortion at all, which no simulation gives")
    return 10 * math.log10(power / fundamental ** 2)


def least_share(time, current, floor, start, stop):
    """Least magnitude of current between start and stop, as a share of floor."""
    if floor <= 0:
        raise MeasureError("floor current is not positive")
    mask = (time >= start) & (time <= stop)
    if not np.any(mask):
        raise MeasureError("window holds no samples")
    return float(np.min(np.abs(current[mask]))) / floor


def largest_step(time, value, window, start, stop):
    """Largest max - min of value over any window of the given length inside [start, stop].

    Every window is taken on the simulator's own points, so a pulse shorter than
    any resampling grid still counts."""
    mask = (time >= start) & (time <= stop)
    t, v = time[mask], value[mask]
    if len(t) < 2 or t[-1] - t[0] < window:
        raise MeasureError("step window does not fit")
    highs, lows = deque(), deque()
    worst = 0.0
    last = 0
    for first in range(len(t)):
        while last < len(t) and t[last] <= t[first] + window:
            while highs and v[highs[-1]] <= v[last]:
                highs.pop()
            highs.append(last)
            while lows and v[lows[-1]] >= v[last]:
                lows.pop()
            lows.append(last)
            last += 1
        while highs[0] < first:
            highs.popleft()
        while lows[0] < first:
            lows.popleft()
        worst = max(worst, float(v[highs[0]] - v[lows[0]]))
    return worst


def settle_time(time, value, start, final_start, final_stop, band):
    """Time from start until value stays within band of its mean over [final_start, final_stop]."""
    mask = (time >= final_start) & (time <= final_stop)
    if not np.any(mask):
        raise MeasureError("final window holds no samples")
    final = float(np.mean(value[mask]))
    inside = (time >= start) & (time <= final_stop)
    outside = inside & (np.abs(value - final) > band)
    if not np.any(outside):
        return 0.0
    return float(time[outside][-1] - start)


def first_crossing(time, value, level, start=0.0, rising=True):
    """First time after start at which value crosses level in the given direction, or None."""
    mask = time >= start
    t, v = time[mask], value[mask]
    if rising:
        hits = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    else:
        hits = np.nonzero((v[:-1] > level) & (v[1:] <= level))[0]
    if len(hits) == 0:
        return None
    k = hits[0]
    return float(t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k]))


def largest_pair_voltage(table, nodes):
    """Largest absolute voltage between any two of the given node columns, and its time."""
    worst, when = 0.0, float(table["time"][0])
    for i, a in enumerate(nodes):
        for b in nodes[i + 1:]:
            across = np.abs(table[a] - table[b])
            k = int(np.argmax(across))
            if across[k] > worst:
                worst, when = float(across[k]), float(table["time"][k])
    return worst, when


ASLEEP_CURRENT = 1e-6
ASLEEP_HOLD = 100e-6


def asleep_since(time, supply, start):
    """Time after start from which the supply current stays under ASLEEP_CURRENT.

    The run must end asleep: the current has to have stayed under the limit for at
    least ASLEEP_HOLD before its last point."""
    mask = time >= start
    t, i = time[mask], np.abs(supply[mask])
    if len(t) < 2:
        raise MeasureError("no points after the power-down starts")
    awake = np.nonzero(i >= ASLEEP_CURRENT)[0]
    if len(awake) == 0:
        since = float(t[0])
    elif awake[-1] + 1 < len(t):
        since = float(t[awake[-1] + 1])
    else:
        since = math.inf
    if t[-1] - since < ASLEEP_HOLD:
        raise MeasureError(f"the run ends awake: the supply draws {i[-1] * 1e6:.4g} uA at "
                           f"{t[-1] * 1e3:.4g} ms, and has not stayed under "
                           f"{ASLEEP_CURRENT * 1e6:g} uA for {ASLEEP_HOLD * 1e6:g} us")
    return since


def value_at(time, value, when):
    if when < time[0] or when > time[-1]:
        raise MeasureError(f"time {when:g} s lies outside the data")
    return float(np.interp(when, time, value))


def report(name, value, unit_scale=1.0):
    if value is None or not math.isfinite(value):
        raise MeasureError(f"{name} could not be measured")
    print(f"{name} = {value * unit_scale:.6g}")


# read the times a deck wrote with echo
def load_params(path):
    if not os.path.isfile(path):
        raise MeasureError(f"missing parameter file {path}")
    fields = open(path).read().split()
    if len(fields) % 2 or not fields:
        raise MeasureError(f"{path}: garbled")
    try:
        return {fields[i]: float(fields[i + 1]) for i in range(0, len(fields), 2)}
    except ValueError:
        raise MeasureError(f"{path}: garbled")


WHOLE = ["out", "in", "hpcs", "en", "ready", "unclamp", "ready_p", "ready_n", "asleep", "idd", "iddd", "imp", "imn"]


def whole(folder, vdig, floor_ma=0.6):
    table = load_wrdata(os.path.join(folder, "whole.txt"), WHOLE)
    times = load_params(os.path.join(folder, "whole.params"))
    for key in ("ten", "ttone", "tsleep", "twake", "tlow", "tstop", "freq"):
        if key not in times:
            raise MeasureError(f"whole.params gives no {key}")
    t = table["time"]
    ten, ttone, tsleep, freq = times["ten"], times["ttone"], times["tsleep"], times["freq"]
    period = 1.0 / freq
    out = table["out"] - table["hpcs"]
    supply = -(table["idd"] + table["iddd"])

    # The deck stops once the driver is asleep, or with EN back high once it is awake
    # again, and never runs past tstop.
    if t[-1] > times["tstop"] * (1 + 1e-3):
        raise MeasureError(f"run ended at {t[-1] * 1e3:.4g} ms, past {times['tstop'] * 1e3:.4g} ms")

    # gain over the second period, which must come out inverted
    if tsleep < ttone + 2 * period:
        print("EN falls inside the first two periods; gain_err_db is not reported", file=sys.stderr)
    else:
        gain, phase = tone_gain(t, table["in"], table["out"], freq, ttone + period, 1)
        if abs(abs(phase) - 180.0) > 20.0:
            raise MeasureError(f"output is not inverted (phase {phase:.1f} deg)")
        report("gain_err_db", gain)

    # wake: settled only once the sequencer says unmute has finished
    t_ready = first_crossing(t, table["ready"], vdig / 2, ten)
    if t_ready is None or t_ready > ttone - 50e-6:
        print(f"READY did not rise before the tone; settle_ms is not reported", file=sys.stderr)
    else:
        settle = settle_time(t, out, ten, ttone - 50e-6, ttone - 1e-6, 5e-3)
        report("settle_ms", max(settle, t_ready - ten), 1e3)
        print(f"ready_ms = {(t_ready - ten) * 1e3:.6g}")

    # largest 20 us step in wake and in power-down
    step_wake = largest_step(t, out, 20e-6, ten, ttone - 1e-6)
    step_sleep = largest_step(t, out, 20e-6, tsleep, t[-1])
    print(f"step_wake_mv = {step_wake * 1e3:.6g}")
    print(f"step_sleep_mv = {step_sleep * 1e3:.6g}")
    report("step_mv", max(step_wake, step_sleep), 1e3)

    # ASLEEP after EN falls, which is the least EN-low time for a full wake
    asleep = first_crossing(t, table["asleep"], vdig / 2, tsleep)
    if asleep is not None:
        print(f"asleep_rise_ms = {(asleep - tsleep) * 1e3:.6g}")

    # EN back high: a second wake, which must settle and raise READY again
    if times["tlow"] > 0:
        twake = times["twake"]
        if value_at(t, table["en"], twake - 1e-6) > vdig / 2 or value_at(t, table["en"], twake + 1e-6) < vdig / 2:
            raise MeasureError("EN did not rise again when whole.params says")
        again = first_crossing(t, table["ready"], vdig / 2, twake)
        if again is None:
            raise MeasureError(f"READY did not rise again within {(t[-1] - twake) * 1e3:.4g} ms of EN")
        if t[-1] - again < 50e-6:
            raise MeasureError("READY rose again too late to judge the settling")
        settle = settle_time(t, out, twake, t[-1] - 50e-6, t[-1], 5e-3)
        print(f"again_ready_ms = {(again - twake) * 1e3:.6g}")
        report("again_settle_ms", max(settle, again - twake), 1e3)

    # floor loops: flag raised and device near its floor before unclamp
    t_unclamp = first_crossing(t, table["unclamp"], vdig / 2, ten)
    for side, flag, current in (("p", "ready_p", "imp"), ("n", "ready_n", "imn")):
        level = None
        raised = False
        if t_unclamp is not None:
            rise = first_crossing(t, table[flag], vdig / 2, ten)
            raised = rise is not None and rise < t_unclamp
            level = abs(value_at(t, table[current], t_unclamp - 5e-6)) * 1e3
            print(f"floor_{side}_ma = {level:.6g}")
        started = raised and level is not None and 0.7 * floor_ma <= level <= 1.3 * floor_ma
        print(f"floor_{side}_start = {1 if started else 0}")

    # asleep again at the end
    if times["tlow"] <= 0:
        since = asleep_since(t, supply, tsleep)
        print(f"asleep_ms = {(since - tsleep) * 1e3:.6g}")
        print(f"sleep_idd_ua = {abs(supply[-1]) * 1e6:.6g}")


def crossover(frequency, magnitude_db, phase_deg, least_gain_db=20.0):
    """Unity-gain frequency and phase margin of a loop gain given in dB and degrees.

    The phase is unwrapped from its value at the lowest frequency, and the margin at a
    crossing of 0 dB is 180 degrees plus the phase there, so a loop past -180 degrees
    reads negative. Where the gain crosses 0 dB more than once, every crossing, up or
    down, is a point at which the Nyquist curve meets the unit circle, so the least
    margin of them all is returned with its frequency. A loop with less than
    least_gain_db at the lowest frequency, whose low-frequency phase shows positive
    feedback, or that is still above 0 dB at the highest frequency, is refused."""
    if magnitude_db[0] < least_gain_db:
        raise MeasureError(f"loop gain is {magnitude_db[0]:.1f} dB at the lowest frequency, "
                           f"under {least_gain_db:g} dB")
    phase = np.degrees(np.unwrap(np.radians(phase_deg)))
    phase -= 360.0 * round(phase[0] / 360.0)
    if abs(phase[0]) > 100.0:
        raise MeasureError(f"loop phase is {phase[0]:.0f} deg at the lowest frequency, positive feedback")
    above = magnitude_db > 0
    if above[-1]:
        raise MeasureError(f"loop gain is still {magnitude_db[-1]:.1f} dB at the highest frequency")
    crossings = np.nonzero(above[:-1] != above[1:])[0]
    if len(crossings) == 0:
        raise MeasureError("loop gain never falls through 0 dB")

    # margin at every crossing, least kept
    worst = None
    for k in crossings:
        share = magnitude_db[k] / (magnitude_db[k] - magnitude_db[k + 1])
        log_f = math.log10(frequency[k]) + share * (math.log10(frequency[k + 1]) - math.log10(frequency[k]))
        margin = 180.0 + phase[k] + share * (phase[k + 1] - phase[k])
        if worst is None or margin < worst[1]:
            worst = (10 ** log_f, margin)
    return worst


def thd(folder):
    names = ["out", "in", "imp", "imn"]
    table = load_wrdata(os.path.join(folder, "thd.txt"), names)
    freq = load_params(os.path.join(folder, "thd.params"))["freq"]
    t = table["time"]
    start = t[-1] - 1.0 / freq
    report("thd_db", thd_db(t, table["out"], freq, start))
    report("thd_24k_db", thd_db(t, table["out"], freq, start, bandwidth=24e3))
    gain, phase = tone_gain(t, table["in"], table["out"], freq, start, 1)
    print(f"gain_db = {gain:.6g}")

    # idle-side device against its floor, which the first point holds at rest
    shares = []
    for side, column in (("p", "imp"), ("n", "imn")):
        floor = abs(float(table[column][0]))
        share = least_share(t, table[column], floor, start, t[-1])
        print(f"floor_{side}_ma = {floor * 1e3:.6g}")
        print(f"least_{side}_share = {share:.6g}")
        shares.append(share)
    report("least_share", min(shares))


def loop(folder):
    names = ["mag_load", "phase_load", "mag_cap", "phase_cap"]
    table = load_wrdata(os.path.join(folder, "loop.txt"), names)
    for case in ("load", "cap"):
        ugf, margin = crossover(table["time"], table[f"mag_{case}"], table[f"phase_{case}"])
        report(f"ugf_{case}_mhz", ugf, 1e-6)
        report(f"pm_{case}_deg", margin)


def floor_loop(folder):
    names = []
    for side in ("p", "n"):
        for state in ("idle", "acting"):
            names += [f"mag_{side}_{state}", f"phase_{side}_{state}"]
    table = load_wrdata(os.path.join(folder, "floor_loop.txt"), names)
    for side in ("p", "n"):
        margins = []
        for state in ("idle", "acting"):
            magnitude = table[f"mag_{side}_{state}"]
            print(f"gain_{side}_{state}_db = {magnitude[0]:.6g}")
            ugf, margin = crossover(table["time"], magnitude, table[f"phase_{side}_{state}"])
            margins.append(margin)
            print(f"ugf_{side}_{state}_khz = {ugf * 1e-3:.6g}")
            print(f"pm_{side}_{state}_deg = {margin:.6g}")
        report(f"pm_{side}_deg", min(margins))


IDLE_WINDOW = 20e-6
IDLE_CURRENT_SHARE = 0.002
IDLE_OFFSET_MOVE = 0.02e-3


def idle(folder, vdd, vdig):
    names = ["out", "hpcs", "idd", "iddd", "imp", "imn"]
    table = load_wrdata(os.path.join(folder, "idle.txt"), names)
    t = table["time"]
    if t[-1] - t[0] < 2 * IDLE_WINDOW:
        raise MeasureError(f"the run is shorter than two {IDLE_WINDOW * 1e6:g} us windows")
    mask = t >= t[-1] - IDLE_WINDOW
    i_mp = abs(float(np.mean(table["imp"][mask])))
    i_mn = abs(float(np.mean(table["imn"][mask])))
    offset = float(np.mean((table["out"] - table["hpcs"])[mask]))

    # The operating point must already be the idle state, so the window before the
    # last one has to give the same figures. A latch left metastable would move them.
    before = (t >= t[-1] - 2 * IDLE_WINDOW) & (t < t[-1] - IDLE_WINDOW)
    earlier = min(abs(float(np.mean(table["imp"][before]))), abs(float(np.mean(table["imn"][before]))))
    earlier_offset = float(np.mean((table["out"] - table["hpcs"])[before]))
    if abs(earlier - min(i_mp, i_mn)) > IDLE_CURRENT_SHARE * min(i_mp, i_mn) \
            or abs(earlier_offset - offset) > IDLE_OFFSET_MOVE:
        raise MeasureError(f"the idle point is still moving: standing current {earlier * 1e3:.4g} then "
                           f"{min(i_mp, i_mn) * 1e3:.4g} mA, offset {earlier_offset * 1e3:.4g} then "
                           f"{offset * 1e3:.4g} mV")
    power = -float(np.mean(table["idd"][mask])) * vdd - float(np.mean(table["iddd"][mask])) * vdig
    if power <= 0:
        raise MeasureError(f"the supplies deliver {power * 1e3:.3g} mW, so their currents are misread")
    print(f"i_mp_ma = {i_mp * 1e3:.6g}")
    print(f"i_mn_ma = {i_mn * 1e3:.6g}")
    print(f"iload_ma = {(i_mp - i_mn) * 1e3:.6g}")
    report("iq_ma", min(i_mp, i_mn), 1e3)
    report("power_mw", power, 1e3)
    report("offset_mv", offset, 1e3)


def stress(folder):
    names = ["inp", "inn", "fa", "fb", "tail", "out", "idd", "iddd", "ready"]
    table = load_wrdata(os.path.join(folder, "stress.txt"), names)
    run = load_params(os.path.join(folder, "stress.params"))
    for key in ("state", "tstop", "ready_by", "tdown", "vdig"):
        if key not in run:
            raise MeasureError(f"stress.params gives no {key}")
    t = table["time"]

    # A state that powers down stops once asleep. Any other run cut short must not pass.
    if t[-1] > run["tstop"] * (1 + 1e-3):
        raise MeasureError(f"state {run['state']:g} ended at {t[-1] * 1e3:.4g} ms, past {run['tstop'] * 1e3:.4g} ms")
    if run["tdown"] <= 0 and t[-1] < run["tstop"] * (1 - 1e-6):
        raise MeasureError(f"state {run['state']:g} ended at {t[-1] * 1e3:.4g} ms, short of {run['tstop'] * 1e3:.4g} ms")

    # the awake states count only if the wake has finished
    if value_at(t, table["ready"], run["ready_by"]) < run["vdig"] / 2:
        raise MeasureError(f"state {run['state']:g}: READY is low at {run['ready_by'] * 1e3:.4g} ms")

    # a state that powers the driver down must end asleep
    if run["tdown"] > 0:
        since = asleep_since(t, -(table["idd"] + table["iddd"]), run["tdown"])
        print(f"asleep_ms = {(since - run['tdown']) * 1e3:.6g}")

    # The bulk is tied to the tail, so gate, drain and tail pairs cover every terminal pair.
    worst = {device: largest_pair_voltage(table, nodes)
             for device, nodes in (("a", ["inp", "fa", "tail"]), ("b", ["inn", "fb", "tail"]))}
    print(f"lv_pair_a_v = {worst['a'][0]:.6g}")
    print(f"lv_pair_b_v = {worst['b'][0]:.6g}")
    value, when = max(worst.values())
    print(f"lv_pair_ms = {when * 1e3:.6g}")
    report("lv_pair_v", value)


def window_mean(time, value, start, stop):
    """Time-weighted mean of value over [start, stop], on the simulator's own points."""
    check_window(time, start, stop)
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.interp(t, time, value)
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2 / (stop - start))


def window_drift(time, value, start, stop, points=400):
    """Change of value across [start, stop] along its least-squares straight line."""
    grid, samples = resample(time, value, start, stop, (stop - start) / points)
    return float(np.polyfit(grid - start, samples, 1)[0]) * (stop - start)


def sequencer_handover(time, ready_p, ready_n, tfloor, half, ready_filter, clock):
    """Clock edge at which the sequencer raises handover, from both loop flags.

    CLK rises at half a clock and every clock after. The flags pass two synchroniser
    flops and must then hold for ready_filter clocks."""
    rises = []
    for flag in (ready_p, ready_n):
        if value_at(time, flag, tfloor) >= half:
            raise MeasureError("a ready flag is already up at floor_en")
        rises.append(first_crossing(time, flag, half, tfloor))
    if None in rises:
        raise MeasureError("a floor loop never raised its ready flag")
    ready = max(rises)
    first_edge = math.ceil((ready - clock / 2) / clock) * clock + clock / 2
    return ready, first_edge + (ready_filter + 1) * clock


PD = ["idd", "iddd", "en", "handover", "ready_p", "ready_n", "out", "hpcs"]
PD_SHARE = 0.02
PD_FLOOR = 1e-9


def pd(folder):
    """Power-down supply current from a cold start and after a wake and sleep, in uA.

    The cold figure is taken over the final window before EN rises, and the other over
    the final window of the run. Each must hold still there: its straight-line drift
    across the window may be at most PD_SHARE of its mean or PD_FLOOR, whichever is
    larger."""
    table = load_wrdata(os.path.join(folder, "pd.txt"), PD)
    run = load_params(os.path.join(folder, "pd.params"))
    for key in ("vdig", "clock", "ten", "tfloor", "ready_filter", "thandover", "tsleep", "tstop", "twindow"):
        if key not in run:
            raise MeasureError(f"pd.params gives no {key}")
    t = table["time"]
    half = run["vdig"] / 2
    supply = -(table["idd"] + table["iddd"])

    # a run cut short by a failed time step must not pass
    if t[-1] < run["tstop"] * (1 - 1e-6):
        raise MeasureError(f"run ended at {t[-1] * 1e3:.4g} ms, short of {run['tstop'] * 1e3:.4g} ms")
    windows = {"cold": (run["ten"] - 1e-6 - run["twindow"], run["ten"] - 1e-6),
               "wake": (run["tstop"] - run["twindow"], run["tstop"])}
    if windows["cold"][0] < 100e-6:
        raise MeasureError("the cold window starts within 100 us of the power-up")
    if windows["wake"][0] <= run["tsleep"]:
        raise MeasureError("the final window starts before EN falls")

    # the wake must follow the sequencer and end awake
    if value_at(t, table["en"], run["ten"] - 1e-6) > half or value_at(t, table["en"], run["ten"] + 1e-6) < half:
        raise MeasureError("EN did not rise when pd.params says")
    ready, handover = sequencer_handover(t, table["ready_p"], table["ready_n"], run["tfloor"], half,
                                         int(run["ready_filter"]), run["clock"])
    if abs(handover - run["thandover"]) > 0.1e-6:
        raise MeasureError(f"handover driven at {run['thandover'] * 1e6:.6g} us where the sequencer "
                           f"gives {handover * 1e6:.6g} us")
    flags = (t >= ready + 0.1e-6) & (t <= run["thandover"])
    if np.min(np.minimum(table["ready_p"][flags], table["ready_n"][flags])) < half:
        raise MeasureError("a ready flag fell before handover")
    driven = first_crossing(t, table["handover"], half, run["tfloor"])
    if driven is None or abs(driven - run["thandover"]) > 1e-6:
        raise MeasureError("handover_d did not rise when pd.params says")
    if value_at(t, table["en"], run["tsleep"] - 1e-6) < half or value_at(t, table["en"], run["tsleep"] + 1e-6) > half:
        raise MeasureError("EN did not fall when pd.params says")
    awake = value_at(t, supply, run["tsleep"] - 1e-6)
    print(f"ready_us = {(ready - run['ten']) * 1e6:.6g}")
    print(f"idd_awake_ma = {awake * 1e3:.6g}")
    if awake < 0.4e-3:
        raise MeasureError(f"the driver draws {awake * 1e3:.3g} mA before EN falls, so it never woke")

    # asleep well before the final window
    since = asleep_since(t, supply, run["tsleep"])
    print(f"asleep_ms = {(since - run['tsleep']) * 1e3:.6g}")
    if since > windows["wake"][0]:
        raise MeasureError(f"the driver falls asleep {(since - run['tsleep']) * 1e3:.4g} ms after EN, "
                           f"inside the final window")

    # mean and drift of the supply current over each window
    figures, moving = {}, []
    for case, (start, stop) in windows.items():
        figures[case] = window_mean(t, supply, start, stop)
        drift = window_drift(t, supply, start, stop)
        print(f"idd_{case}_ua = {figures[case] * 1e6:.6g}")
        print(f"idd_{case}_drift_ua = {drift * 1e6:.6g}")
        if abs(drift) > max(PD_SHARE * abs(figures[case]), PD_FLOOR):
            moving.append(f"{case} moved {drift * 1e6:.3g} uA")
    if moving:
        raise MeasureError(f"not settled over a final {run['twindow'] * 1e3:.4g} ms: " + ", ".join(moving))
    report("idd_ua", max(figures.values()), 1e6)


POP_SIGNAL = ["out", "hpcs", "in", "en", "idd", "iddd"]


def pop_signal(folder):
    """Largest 20 us output step from EN's fall at a tone peak until asleep, in mV."""
    table = load_wrdata(os.path.join(folder, "pop_signal.txt"), POP_SIGNAL)
    run = load_params(os.path.join(folder, "pop_signal.params"))
    for key in ("peak", "vtone", "tready_out", "tsleep", "tstop", "vdig"):
        if key not in run:
            raise MeasureError(f"pop_signal.params gives no {key}")
    if run["tready_out"] > run["tsleep"] - 50e-6:
        raise MeasureError(f"READY, the end of the FADE count, comes at {run['tready_out'] * 1e3:.4g} ms, "
                           f"too close to EN's fall at {run['tsleep'] * 1e3:.4g} ms")
    t = table["time"]
    half = run["vdig"] / 2
    out = table["out"] - table["hpcs"]
    supply = -(table["idd"] + table["iddd"])
    tsleep = run["tsleep"]

    # The deck stops once the driver is asleep, and never runs past tstop.
    if t[-1] > run["tstop"] * (1 + 1e-3):
        raise MeasureError(f"run ended at {t[-1] * 1e3:.4g} ms, past {run['tstop'] * 1e3:.4g} ms")

    # EN falls once, at the peak of the named sign, with the driver awake and inverting
    if value_at(t, table["en"], tsleep - 1e-6) < half or value_at(t, table["en"], tsleep + 1e-6) > half:
        raise MeasureError("EN did not fall when pop_signal.params says")
    level = value_at(t, table["in"] - table["hpcs"], tsleep)
    if level * run["peak"] < 0.95 * run["vtone"]:
        raise MeasureError(f"IN is {level * 1e3:.4g} mV from the common as EN falls, not at the "
                           f"{'positive' if run['peak'] > 0 else 'negative'} peak")
    held = value_at(t, out, tsleep)
    awake = value_at(t, supply, tsleep - 1e-6)
    print(f"in_at_sleep_mv = {level * 1e3:.6g}")
    print(f"out_at_sleep_mv = {held * 1e3:.6g}")
    print(f"idd_awake_ma = {awake * 1e3:.6g}")
    if awake < 0.4e-3:
        raise MeasureError(f"the driver draws {awake * 1e3:.3g} mA before EN falls, so it is not awake")
    if abs(held + level) > 0.1 * abs(level):
        raise MeasureError(f"OUT holds {held * 1e3:.4g} mV against IN at {level * 1e3:.4g} mV, so the "
                           f"driver does not invert the tone")

    # asleep before the end, then the step over the whole power-down
    since = asleep_since(t, supply, tsleep)
    print(f"asleep_ms = {(since - tsleep) * 1e3:.6g}")
    print(f"idd_end_ua = {abs(supply[-1]) * 1e6:.6g}")
    report("step_mv", largest_step(t, out, 20e-6, tsleep, t[-1]), 1e3)


NOISE_PARTS = ("flicker", "ibd", "ibs", "idid", "ididedge", "igd", "igig", "igs",
               "rbulk", "rdrain", "rgate", "rjund", "rjuns", "rsource", "rwell")


# noise band, from 20 Hz to 24 kHz or a little wider
NOISE_BAND = (20.0, 24e3)


def noise_band(folder):
    """Lowest and highest frequency of the noise sweep, which must cover the band."""
    path = os.path.join(folder, "noise_band.txt")
    if not os.path.isfile(path):
        raise MeasureError(f"missing data file {path}")
    band = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if len(fields) == 3 and fields[1] == "=" and fields[0] in ("band_low", "band_high"):
                try:
                    band[fields[0]] = float(fields[2])
                except ValueError:
                    raise MeasureError(f"{path}:{number}: unparsed value")
    if set(band) != {"band_low", "band_high"}:
        raise MeasureError(f"{path}: band_low or band_high missing")
    low, high = band["band_low"], band["band_high"]
    if low > NOISE_BAND[0] or high < NOISE_BAND[1]:
        raise MeasureError(f"noise sweep {low:g} to {high:g} Hz does not cover "
                           f"{NOISE_BAND[0]:g} to {NOISE_BAND[1]:g} Hz")
    if low < 0.9 * NOISE_BAND[0] or high > 1.1 * NOISE_BAND[1]:
        raise MeasureError(f"noise sweep {low:g} to {high:g} Hz runs well outside the band")
    return low, high


def noise(folder):
    """Input-referred noise in uVrms, and each block's share in uV^2."""
    low, high = noise_band(folder)
    print(f"band_low_hz = {low:.6g}")
    print(f"band_high_hz = {high:.6g}")
    path = os.path.join(folder, "noise.txt")
    if not os.path.isfile(path):
        raise MeasureError(f"missing data file {path}")
    total = None
    blocks = {}
    with open(path) as handle:
        lines = handle.readlines()
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if len(fields) != 3 or fields[1] != "=":
            continue
        name = fields[0]
        try:
            value = float(fields[2])
        except ValueError:
            raise MeasureError(f"{path}:{number}: unparsed value")
        if name == "inoise_total":
            total = value
            continue
        if not name.startswith("inoise_total_"):
            continue
        device = name[len("inoise_total_"):]
        # skip the parts of a device, which its own total already holds
        if any(device.endswith("_" + part) for part in NOISE_PARTS):
            continue
        path_parts = device.split(".")
        if len(path_parts) < 3 or path_parts[1] != "xdut":
            continue
        block = path_parts[2]
        blocks[block] = blocks.get(block, 0.0) + value ** 2
    if total is None:
        raise MeasureError(f"{path}: no inoise_total")
    for block in sorted(blocks):
        print(f"noise_{block}_uv2 = {blocks[block] * 1e12:.6g}")
    report("vin_uv", total, 1e6)


def environment(name):
    try:
        return float(os.environ[name])
    except (KeyError, ValueError):
        raise MeasureError(f"{name} is not set to a number")


def main(argv):
    if len(argv) < 2:
        raise SystemExit("usage: measure.py BENCH [FOLDER]")
    bench = argv[1]
    folder = argv[2] if len(argv) > 2 else os.environ.get("SIGNOFF_DIR", ".")

    benches = {
        "whole": lambda: whole(folder, environment("SIGNOFF_VDIG")),
        "thd": lambda: thd(folder),
        "loop": lambda: loop(folder),
        "floor_loop": lambda: floor_loop(folder),
        "idle": lambda: idle(folder, environment("SIGNOFF_VDD"), environment("SIGNOFF_VDIG")),
        "stress": lambda: stress(folder),
        "pd": lambda: pd(folder),
        "pop_signal": lambda: pop_signal(folder),
        "noise": lambda: noise(folder),
    }
    try:
        if bench not in benches:
            raise MeasureError(f"unknown bench {bench}")
        benches[bench]()
    except MeasureError as error:
        print(f"measure.py {bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
