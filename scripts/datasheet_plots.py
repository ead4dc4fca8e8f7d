#!/usr/bin/env python3
"""Datasheet plots from signoff sim run folders."""
import argparse
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

# Above this supply current the driver counts as awake.


def bench_folder(run, bench, corner):
    """The folder of one bench at one corner inside a kept run or a signoff spec folder."""
    for folder in (os.path.join(run, bench, corner), os.path.join(run, "spec", bench, corner), run):
        if os.path.isdir(folder) and os.path.isfile(os.path.join(folder, "run.sp")):
            return folder
    raise MeasureError(f"{run} holds no {bench} run at {corner}")


# THD spectrum
def harmonic_levels(time, value, frequency, start, highest=None):
    """Harmonics 2 and up over one period from start, in dB against the fundamental.

    The period is resampled on the simulator's largest step, as the thd bench's own
    figure is, so the sum of the levels is that figure."""
    t, v = measure.one_period(time, value, frequency, start)
    step = float(np.max(np.diff(t)))
    points = max(int(math.ceil((t[-1] - t[0]) / step)), 64)
    grid = t[0] + (t[-1] - t[0]) * np.arange(points) / points
    spectrum = np.fft.rfft(np.interp(grid, t, v)) / points
    fundamental = 2 * abs(spectrum[1])
    if fundamental < 1e-6:
        raise MeasureError("no fundamental")
    last = len(spectrum) - 1 if highest is None else min(highest, len(spectrum) - 1)
    if last < 2:
        raise MeasureError("the time step resolves no harmonic")
    orders = np.arange(2, last + 1)
    amplitudes = 2 * np.abs(spectrum[2:last + 1])
    with np.errstate(divide="ignore"):
        levels = 20 * np.log10(amplitudes / fundamental)
    return orders, levels, fundamental


def total_db(levels):
    """THD in dB from harmonic levels in dB against the fundamental."""
    power = float(np.sum(10 ** (np.asarray(levels) / 10)))
    if power <= 0:
        raise MeasureError("no distortion at all, which no simulation gives")
    return 10 * math.log10(power)


def plot_thd(folder, output, label):
    table = measure.load_wrdata(os.path.join(folder, "thd.txt"), ["out", "in", "imp", "imn"])
    frequency = measure.load_params(os.path.join(folder, "thd.params"))["freq"]
    t = table["time"]
    orders, levels, fundamental = harmonic_levels(t, table["out"], frequency, t[-1] - 1 / frequency)
    every = total_db(levels)
    audio = total_db(levels[orders * frequency <= 24e3])
    print(f"thd: fundamental {fundamental * 2:.4g} Vpp, THD {every:.2f} dB, to 24 kHz {audio:.2f} dB")

    figure, axes = new_figure(1)
    odd = orders % 2 == 1
    harmonics = orders * frequency / 1e3
    axes.semilogx(harmonics[odd], levels[odd], "o", color="C0", markersize=2, label="odd")
    axes.semilogx(harmonics[~odd], levels[~odd], "o", color="C1", markersize=2, label="even")
    axes.axvline(24, color="0.5", linestyle="--", linewidth=1)
    axes.text(25, -65, "24 kHz", color="0.4", fontsize=8)
    axes.set_ylim(-160, -60)
    axes.set_xlim(harmonics[0] / 1.2, harmonics[-1] * 1.2)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("harmonic (dBc)")
    axes.legend(fontsize=8, loc="lower left", markerscale=2)
    axes.set_title(f"OUT at {fundamental * 2:.2f} Vpp, 1093.75 Hz: THD {every:.1f} dB over "
                   f"{len(orders)} harmonics, {audio:.1f} dB to 24 kHz", fontsize=9)
    finish(figure, output, label)


# loop gain
def loop_curves(folder):
    """Frequency, and for each load its gain in dB, unwrapped phase in degrees, crossover and margin."""
    names = ["mag_load", "phase_load", "mag_cap", "phase_cap"]
    table = measure.load_wrdata(os.path.join(folder, "loop.txt"), names)
    curves = {}
    for case in ("load", "cap"):
        phase = np.degrees(np.unwrap(np.radians(table[f"phase_{case}"])))
        phase -= 360.0 * round(phase[0] / 360.0)
        ugf, margin = measure.crossover(table["time"], table[f"mag_{case}"], table[f"phase_{case}"])
        curves[case] = (table[f"mag_{case}"], phase, ugf, margin)
    return table["time"], curves


def plot_loop(folder, output, label):
    frequency, curves = loop_curves(folder)
    names = {"load": "16 Ω ∥ 100 pF", "cap": "100 pF alone"}
    figure, (gain_axes, phase_axes) = new_figure(2, height=4.2)
    for index, case in enumerate(("load", "cap")):
        gain, phase, ugf, margin = curves[case]
        print(f"loop {case}: crossover {ugf / 1e6:.3f} MHz, margin {margin:.1f} deg")
        colour = f"C{index}"
        text = f"{names[case]}: {ugf / 1e6:.2f} MHz, {margin:.0f}°"
        gain_axes.semilogx(frequency, gain, color=colour, label=text)
        phase_axes.semilogx(frequency, phase, color=colour)
        phase_axes.plot([ugf], [margin - 180], "o", color=colour, markersize=4)
    gain_axes.axhline(0, color="0.5", linewidth=0.8)
    phase_axes.axhline(-180, color="0.5", linewidth=0.8)
    gain_axes.set_ylabel("loop gain (dB)")
    gain_axes.set_ylim(-60, 100)
    gain_axes.legend(fontsize=8, loc="lower left")
    phase_axes.set_ylabel("phase (°)")
    phase_axes.set_ylim(-270, 0)
    phase_axes.set_yticks([-270, -180, -90, 0])
    phase_axes.set_xlabel("frequency (Hz)")
    for axes in (gain_axes, phase_axes):
        axes.set_xlim(frequency[0], frequency[-1])
    finish(figure, output, label)


# noise density
def noise_density(path):
    """Frequency and input-referred density in V/sqrt(Hz) from a wrdata file of inoise_spectrum."""
    table = measure.load_wrdata(path, ["density"])
    if np.any(table["density"] <= 0):
        raise MeasureError(f"{path}: density is not positive")
    return table["time"], table["density"]


def integrated_rms(frequency, density):
    """RMS over the band from a density in V/sqrt(Hz), by the trapezoid rule in power."""
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency is not increasing")
    power = density ** 2
    return math.sqrt(float(np.sum((power[1:] + power[:-1]) * np.diff(frequency)) / 2))


def inoise_total(path):
    """inoise_total in Vrms from the totals that the noise bench prints."""
    if not os.path.isfile(path):
        raise MeasureError(f"missing data file {path}")
    for number, line in enumerate(open(path), 1):
        fields = line.split()
        if len(fields) == 3 and fields[0] == "inoise_total" and fields[1] == "=":
            try:
                return float(fields[2])
            except ValueError:
                raise MeasureError(f"{path}:{number}: unparsed value")
    raise MeasureError(f"{path}: no inoise_total")


# The rerun must reproduce the kept total, and the density's own integral may differ
# from ngspice's by the trapezoid rule on 50 points a decade.
RERUN_SHARE = 1e-3
INTEGRAL_SHARE = 0.03


def held_to(frequency, density, stop):
    """RMS from the first point to stop, with the last density held flat past the sweep."""
    if stop < frequency[-1]:
        raise MeasureError(f"{stop:g} Hz lies inside the sweep")
    power = integrated_rms(frequency, density) ** 2 + density[-1] ** 2 * (stop - frequency[-1])
    return math.sqrt(power)


def plot_noise(run, output, label):
    bench = os.path.dirname(glob_one(os.path.join(run, "noise", "*", "noise.txt")))
    kept = inoise_total(os.path.join(bench, "noise.txt"))
    rerun = inoise_total(os.path.join(run, "density", "noise.txt"))
    if abs(rerun - kept) > RERUN_SHARE * kept:
        raise MeasureError(f"the rerun gives {rerun * 1e6:.4g} uVrms against the kept {kept * 1e6:.4g} uVrms")
    frequency, density = noise_density(os.path.join(run, "density", "density.txt"))
    rms = integrated_rms(frequency, density)
    print(f"noise: {rms * 1e6:.3f} uVrms from the density, {kept * 1e6:.3f} uVrms in the run")
    if abs(rms - kept) > INTEGRAL_SHARE * kept:
        raise MeasureError("the density does not integrate to the run's total")
    temperature = deck_temp(os.path.join(bench, "run.sp"))

    # The sweep's last point can fall short of 24 kHz, so give the band's figure too.
    if frequency[-1] < 24e3:
        print(f"noise: the sweep ends at {frequency[-1]:.6g} Hz; with its last density held to 24 kHz, "
              f"{held_to(frequency, density, 24e3) * 1e6:.3f} uVrms")

    figure, axes = new_figure(1)
    axes.loglog(frequency, density * 1e9, color="C0")
    axes.set_xlim(frequency[0], frequency[-1])
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input noise (nV/√Hz)")
    axes.grid(True, which="both", color="0.9")
    axes.set_title(f"Input-referred at {temperature:g} °C: {kept * 1e6:.2f} µVrms from "
                   f"{frequency[0]:g} Hz to {frequency[-1] / 1e3:.2f} kHz", fontsize=9)
    finish(figure, output, label + ", spectrum by scripts/noise_density.sh")


def amplitude_sweep(path):
    """Amplitudes and THD in dB from the model's sweep, in rising amplitude."""
    if not os.path.isfile(path):
        raise MeasureError(f"missing data file {path}")
    lines = [line.strip() for line in open(path) if line.strip()]
    if not lines or lines[0] != "vpp,thd_db":
        raise MeasureError(f"{path}: header is not vpp,thd_db")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split(",")
        try:
            rows.append((float(fields[0]), float(fields[1])))
        except (ValueError, IndexError):
            raise MeasureError(f"{path}:{number}: unparsed line")
        if len(fields) != 2 or not all(math.isfinite(x) for x in rows[-1]):
            raise MeasureError(f"{path}:{number}: unparsed line")
    if len(rows) < 2:
        raise MeasureError(f"{path}: too few amplitudes")
    vpp = np.array([row[0] for row in rows])
    if np.any(np.diff(vpp) <= 0) or vpp[0] <= 0:
        raise MeasureError(f"{path}: amplitudes do not rise")
    return vpp, np.array([row[1] for row in rows])


def plot_model_thd(run, output, label):
    vpp, thd = amplitude_sweep(os.path.join(run, "thd_amplitude.csv"))
    figure, axes = new_figure(1)
    axes.plot(vpp, thd, marker="o", markersize=3, color="C0")
    axes.set_xlabel("output amplitude (Vpp)")
    axes.set_ylabel("THD (dB)")
    axes.grid(True, color="0.9")
    axes.set_title("Model at tt, 1093.75 Hz: output-stage nonlinearity alone", fontsize=9)
    finish(figure, output, label)


def glob_one(pattern):
    import glob
    found = sorted(glob.glob(pattern))
    if len(found) != 1:
        raise MeasureError(f"{len(found)} files match {pattern}, not one")
    return found[0]


def deck_temp(path):
    if not os.path.isfile(path):
        raise MeasureError(f"missing deck {path}")
    for line in open(path):
        fields = line.split()
        if len(fields) == 2 and fields[0].lower() == ".temp":
            return float(fields[1])
    raise MeasureError(f"{path} sets no .temp")


# wake and power-down
def event_times(table, params, vdig):
    """Times in seconds of the wake's and the power-down's events in a whole bench run."""
    t = table["time"]
    half = vdig / 2
    ten, tsleep = params["ten"], params["tsleep"]
    supply = -table["idd"]
    events = {"en_rise": measure.first_crossing(t, table["en"], half, 0.0, rising=True),
              "ready_p": measure.first_crossing(t, table["ready_p"], half, ten),
              "ready_n": measure.first_crossing(t, table["ready_n"], half, ten),
              "unclamp": measure.first_crossing(t, table["unclamp"], half, ten),
              "ready": measure.first_crossing(t, table["ready"], half, ten),
              "en_fall": measure.first_crossing(t, table["en"], half, ten, rising=False),
              "asleep": measure.asleep_since(t, supply, tsleep)}
    missing = [name for name, when in events.items() if when is None]
    if missing:
        raise MeasureError("no edge for " + ", ".join(missing))
    if abs(events["en_rise"] - ten) > 1e-6 or abs(events["en_fall"] - tsleep) > 1e-6:
        raise MeasureError("EN does not switch when whole.params says")
    return events



def plot_whole(folder, output, label):
    table = measure.load_wrdata(os.path.join(folder, "whole.txt"), measure.WHOLE)
    params = measure.load_params(os.path.join(folder, "whole.params"))
    vdig = deck_param(os.path.join(folder, "run.sp"), "vdig")
    events = event_times(table, params, vdig)
    ten = events["en_rise"]
    for name, when in events.items():
        print(f"whole: {name} at {(when - ten) * 1e6:.1f} us from EN rising")

    t = (table["time"] - ten) * 1e3
    out = (table["out"] - table["hpcs"]) * 1e3
    figure, panels = new_figure(4, height=6.0)
    panels[0].plot(t, out, color="C0", linewidth=0.8)
    panels[0].set_ylabel("OUT − HPCS\n(mV)")
    panels[1].plot(t, out, color="C0", linewidth=0.8)
    panels[1].set_ylim(-25, 25)
    panels[1].set_ylabel("OUT − HPCS\n(mV, zoom)")
    panels[2].plot(t, table["en"], color="C1", label="EN")
    panels[2].plot(t, table["ready"], color="C2", label="READY")
    panels[2].set_ylabel("logic (V)")
    panels[2].legend(fontsize=8, loc="center right")
    panels[3].semilogy(t, np.maximum(-table["idd"], 1e-9) * 1e3, color="C3", linewidth=0.8)
    panels[3].set_ylabel("VDD current\n(mA)")
    panels[3].set_ylim(1e-6, 100)
    panels[3].set_xlabel("time from EN rising (ms)")
    marks = {"unclamp": "unclamp", "ready": "READY", "en_fall": "EN low", "asleep": "under 1 µA"}
    for axes in panels:
        axes.set_xlim(t[0], t[-1])
        for name in marks:
            axes.axvline((events[name] - ten) * 1e3, color="0.6", linestyle=":", linewidth=0.8)
    for name, text in marks.items():
        panels[0].text((events[name] - ten) * 1e3, 1.03, text, transform=panels[0].get_xaxis_transform(),
                       fontsize=7, color="0.3", ha="center")
    finish(figure, output, label)


def deck_param(path, name):
    """A .param that signoff wrote at the head of a run's deck."""
    if not os.path.isfile(path):
        raise MeasureError(f"missing deck {path}")
    for line in open(path):
        fields = line.split()
        if len(fields) == 2 and fields[0].lower() == ".param" and fields[1].startswith(name + "="):
            try:
                return float(fields[1].split("=", 1)[1])
            except ValueError:
                raise MeasureError(f"{path}: garbled .param {name}")
    raise MeasureError(f"{path} sets no .param {name}")


# figures
def new_figure(rows, height=3.0):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(rows, 1, figsize=(6.4, height), dpi=100, sharex=rows > 1)
    return figure, axes


def finish(figure, output, label):
    """Write the figure with its run named under it, as a small palette PNG."""
    from PIL import Image
    figure.text(0.01, 0.005, label, fontsize=6.5, color="0.35", ha="left", va="bottom")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(output)
    Image.open(output).convert("RGB").quantize(colors=64).save(output, optimize=True)
    print(f"wrote {output} ({os.path.getsize(output) // 1024} kB)")


def run_label(run):
    """Command and commit of a kept run, from the run.txt that datasheet_run.sh writes."""
    path = os.path.join(run, "run.txt")
    if not os.path.isfile(path):
        raise MeasureError(f"{path} is missing, so the run cannot be named")
    fields = {}
    for line in open(path):
        key, _, value = line.partition(" = ")
        fields[key.strip()] = value.strip()
    for key in ("command", "commit", "exit"):
        if key not in fields:
            raise MeasureError(f"{path} gives no {key}")
    if fields["exit"] != "0":
        raise MeasureError(f"{path}: the run failed (exit {fields['exit']})")
    if fields.get("changed_sources", "0") != "0":
        raise MeasureError(f"{path}: the run simulated uncommitted sources")
    return f"{fields['command']}  (commit {fields['commit']})"


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("plot", choices=("thd", "loop", "noise", "whole", "model_thd"))
    parser.add_argument("run", help="kept run folder, as datasheet_run.sh leaves it")
    parser.add_argument("output")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args(argv[1:])
    try:
        label = run_label(args.run)
        if args.plot == "noise":
            plot_noise(args.run, args.output, label)
        elif args.plot == "model_thd":
            plot_model_thd(args.run, args.output, label)
        else:
            folder = bench_folder(args.run, args.plot, args.corner)
            {"thd": plot_thd, "loop": plot_loop, "whole": plot_whole}[args.plot](folder, args.output, label)
    except MeasureError as error:
        print(f"datasheet_plots.py {args.plot}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
