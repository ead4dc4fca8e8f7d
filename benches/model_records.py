#!/usr/bin/env python3
"""Pocalm model records: distortion against amplitude and frequency, wake and power-down."""
import math
import os
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, largest_step, settle_time  # noqa: E402

TONE_HZ = 1093.75
AMPLITUDES_VPP = [round(0.1 * k, 1) for k in range(1, 15)]
FREQUENCIES_HZ = [20, 50, 100, 200, 500, 1000, 2000, 5000, 10000, 20000]
SAMPLES = 8192
LONGEST_STEP_NS = 20.0
BAND_HZ = 24e3


def progress(text):
    print(f"model records: {text}", file=sys.stderr, flush=True)


def tone_step_ns(frequency, samples=SAMPLES, longest=LONGEST_STEP_NS):
    """The longest step up to longest that divides one period into a whole multiple of samples."""
    period_ns = 1e9 / frequency
    multiple = math.ceil(period_ns / (samples * longest))
    return period_ns / (samples * multiple)


def read_sums(path):
    """The correlation sums that the distortion testbench writes."""
    if not os.path.isfile(path):
        raise MeasureError(f"missing {path}")
    fields = open(path).read().split()
    names = ["frequency", "vpp", "steps", "sum", "sum_squares", "sum_sin", "sum_cos", "residual_squares"]
    if len(fields) != 2 * len(names) or fields[0::2] != names:
        raise MeasureError(f"{path}: garbled")
    try:
        values = {name: float(value) for name, value in zip(fields[0::2], fields[1::2])}
    except ValueError:
        raise MeasureError(f"{path}: garbled")
    if values["steps"] < 64 or not all(math.isfinite(v) for v in values.values()):
        raise MeasureError(f"{path}: too few steps or a non-finite sum")
    return values


def thd_from_sums(sums):
    """THD in dB over one whole period: the residual after the mean and the fundamental,
    which holds every harmonic that the step resolves. The residual is summed about the
    mean and fundamental of the period before, and must agree with the one left in this
    period's plain sums wherever those resolve it."""
    count = sums["steps"]
    mean = sums["sum"] / count
    sine = 2 * sums["sum_sin"] / count
    cosine = 2 * sums["sum_cos"] / count
    fundamental = (sine ** 2 + cosine ** 2) / 2
    if fundamental < 1e-12:
        raise MeasureError("no fundamental")
    residual = sums["residual_squares"] / count
    if residual <= fundamental * 1e-24:
        raise MeasureError("the residual is under -240 dB, below what double arithmetic resolves")
    plain = sums["sum_squares"] / count - mean ** 2 - fundamental
    if plain > fundamental * 1e-10 and abs(plain - residual) > 0.01 * plain:
        raise MeasureError("the residual sum disagrees with the plain sums, so the tone is not periodic")
    return 10 * math.log10(residual / fundamental)


def read_samples(path, count=SAMPLES):
    if not os.path.isfile(path):
        raise MeasureError(f"missing {path}")
    try:
        samples = np.loadtxt(path, ndmin=1)
    except ValueError:
        raise MeasureError(f"{path}: garbled")
    if samples.ndim != 1 or len(samples) != count:
        raise MeasureError(f"{path}: {samples.size} samples, expected {count}")
    if not np.all(np.isfinite(samples)):
        raise MeasureError(f"{path}: non-finite sample")
    return samples


def thd_band_db(samples, frequency, bandwidth=BAND_HZ):
    """THD in dB of one period of uniform samples, summing the harmonics up to bandwidth,
    or None for a tone whose second harmonic lies above it."""
    spectrum = np.fft.rfft(samples) / len(samples)
    fundamental = 2 * abs(spectrum[1])
    if fundamental < 1e-6:
        raise MeasureError("no fundamental")
    highest = min(int(bandwidth // frequency), len(spectrum) - 1)
    if highest < 2:
        return None
    power = float(np.sum(np.abs(2 * spectrum[2:highest + 1]) ** 2))
    if power <= 0:
        raise MeasureError("no distortion inside the band")
    return 10 * math.log10(power / fundamental ** 2)


def run(command, log, cwd):
    with open(log, "w") as handle:
        status = subprocess.run(command, cwd=cwd, stdout=handle, stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise MeasureError(f"{command[0]} exited with {status}; see {log}")


def tone_case(params, folder, root, frequency, vpp):
    """Run one tone through the model and give both THD figures in dB."""
    name = f"thd_{frequency:g}hz_{vpp:g}vpp"
    step = tone_step_ns(frequency)
    image = os.path.join(folder, name + ".vvp")
    run(["iverilog", "-g2012", "-Wall", "-I", params, "-s", "model_thd_tb",
         f"-Pmodel_thd_tb.FREQUENCY={frequency!r}", f"-Pmodel_thd_tb.VPP={vpp!r}",
         f"-Pmodel_thd_tb.STEP_NS={step!r}", f"-Pmodel_thd_tb.SAMPLES={SAMPLES}", "-o", image,
         os.path.join(root, "model", "pocalm_model.sv"), os.path.join(root, "benches", "model_thd_tb.sv")],
        os.path.join(folder, name + ".iverilog.log"), folder)
    sums_path = os.path.join(folder, name + ".sums")
    samples_path = os.path.join(folder, name + ".samples")
    for path in (sums_path, samples_path):
        if os.path.exists(path):
            os.remove(path)
    run(["vvp", "-n", image, f"+sums={sums_path}", f"+samples={samples_path}"],
        os.path.join(folder, name + ".vvp.log"), folder)
    sums = read_sums(sums_path)
    if abs(sums["frequency"] - frequency) > 1e-9 * frequency or abs(sums["vpp"] - vpp) > 1e-12:
        raise MeasureError(f"{sums_path} is for another tone")
    return thd_from_sums(sums), thd_band_db(read_samples(samples_path), frequency), step


def thd_sweep(params, folder, root, cases, csv_path=None):
    failed = 0
    rows = []
    print(f"{'Hz':>9} {'Vpp':>5} {'step ns':>8} {'thd dB':>9} {'thd 24k dB':>11}")
    for frequency, vpp in cases:
        try:
            total, band, step = tone_case(params, folder, root, frequency, vpp)
        except MeasureError as error:
            print(f"{frequency:9g} {vpp:5.2g} failed: {error}")
            failed = 1
            continue
        band_text = "no harmonic" if band is None else f"{band:11.2f}"
        print(f"{frequency:9g} {vpp:5.2g} {step:8.4g} {total:9.2f} {band_text:>11}", flush=True)
        rows.append((vpp, total))
    if csv_path:
        with open(csv_path, "w") as handle:
            handle.write("vpp,thd_db\n")
            for vpp, total in rows:
                handle.write(f"{vpp:g},{total:.3f}\n")
    return failed


def read_wake(path):
    """Time, vout, idd, EN and READY columns of the wake testbench."""
    if not os.path.isfile(path):
        raise MeasureError(f"missing {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError:
        raise MeasureError(f"{path}: garbled")
    if data.shape[1] != 5 or data.shape[0] < 100:
        raise MeasureError(f"{path}: expected 5 columns and at least 100 rows")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: non-finite value or time not increasing")
    return data


def edge(time, level, rising):
    """First time at which a 0/1 column rises or falls, or None."""
    hits = np.nonzero((level[:-1] < 0.5) & (level[1:] >= 0.5) if rising else (level[:-1] >= 0.5) & (level[1:] < 0.5))[0]
    return None if len(hits) == 0 else float(time[hits[0] + 1])


def wake_figures(data, window=20e-6, band=5e-3, settled=50e-6, asleep=1e-6):
    """Largest max - min of vout in any window of the wake and of the power-down, the
    settling time from EN within band of the mean over the last settled before EN falls,
    and the supply current at the end."""
    time, vout, idd, en, ready = (data[:, k] for k in range(5))
    en_rise = edge(time, en, True)
    if en_rise is None:
        raise MeasureError("EN never rises")
    en_fall = edge(time, en, False)
    if en_fall is None or en_fall <= en_rise:
        raise MeasureError("EN never falls after it rises")
    ready_rise = edge(time, ready, True)
    if ready_rise is None or ready_rise > en_fall - settled:
        raise MeasureError("READY does not rise before the settled window")
    if idd[-1] > asleep:
        raise MeasureError(f"the model draws {idd[-1] * 1e6:.3g} uA at the end, so it never went to sleep")
    step_wake = largest_step(time, vout, window, en_rise, en_fall)
    step_sleep = largest_step(time, vout, window, en_fall, time[-1])
    settle = max(settle_time(time, vout, en_rise, en_fall - settled, en_fall - 1e-9, band), ready_rise - en_rise)
    return {"step_wake_mv": step_wake * 1e3, "step_sleep_mv": step_sleep * 1e3,
            "settle_ms": settle * 1e3, "ready_ms": (ready_rise - en_rise) * 1e3, "idd_end_ua": idd[-1] * 1e6}


def wake_case(params, folder, root, corner):
    image = os.path.join(folder, f"wake_{corner}.vvp")
    run(["iverilog", "-g2012", "-Wall", "-I", params, "-s", "model_wake_tb", "-o", image,
         os.path.join(root, "rtl", "sequencer.sv"), os.path.join(root, "model", "pocalm_model.sv"),
         os.path.join(root, "benches", "model_wake_tb.sv")],
        os.path.join(folder, f"wake_{corner}.iverilog.log"), folder)
    out = os.path.join(folder, f"wake_{corner}.txt")
    if os.path.exists(out):
        os.remove(out)
    run(["vvp", "-n", image, f"+out={out}"], os.path.join(folder, f"wake_{corner}.vvp.log"), folder)
    return wake_figures(read_wake(out))


def main(argv):
    if len(argv) < 4:
        raise SystemExit("usage: model_records.py thd-amplitude|thd-frequency|wake PARAMS_DIR OUT_DIR [CORNER]")
    task, params, folder = argv[1], os.path.abspath(argv[2]), os.path.abspath(argv[3])
    root = os.getcwd()
    os.makedirs(folder, exist_ok=True)
    if not os.path.isfile(os.path.join(params, "pocalm_model_params.svh")):
        print(f"model records: no pocalm_model_params.svh in {params}", file=sys.stderr)
        return 1
    if task == "thd-amplitude":
        return thd_sweep(params, folder, root, [(TONE_HZ, vpp) for vpp in AMPLITUDES_VPP],
                         os.path.join(folder, "thd_amplitude.csv"))
    if task == "thd-frequency":
        return thd_sweep(params, folder, root, [(f, 1.0) for f in FREQUENCIES_HZ])
    if task == "wake" and len(argv) == 5:
        try:
            figures = wake_case(params, folder, root, argv[4])
        except MeasureError as error:
            print(f"{argv[4]}: failed: {error}")
            return 1
        print(f"{argv[4]}: " + ", ".join(f"{name} {value:.4g}" for name, value in figures.items()))
        return 0
    raise SystemExit(f"unknown task {task}")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
