"""Tests of the model records' readers."""
import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))
import model_records as mr  # noqa: E402
from measure import MeasureError  # noqa: E402


def tone_sums(samples):
    count = len(samples)
    phase = 2 * math.pi * np.arange(count) / count
    sums = {"frequency": 1e3, "vpp": 1.0, "steps": float(count), "sum": float(np.sum(samples)),
            "sum_squares": float(np.sum(samples ** 2)), "sum_sin": float(np.sum(samples * np.sin(phase))),
            "sum_cos": float(np.sum(samples * np.cos(phase)))}
    fitted = sums["sum"] / count + 2 * (sums["sum_sin"] * np.sin(phase) + sums["sum_cos"] * np.cos(phase)) / count
    sums["residual_squares"] = float(np.sum((samples - fitted) ** 2))
    return sums


def tone(count, harmonics, offset=0.0):
    phase = 2 * math.pi * np.arange(count) / count
    wave = 0.5 * np.sin(phase) + offset
    for order, amplitude in harmonics.items():
        wave = wave + amplitude * np.cos(order * phase)
    return wave


def test_thd_from_sums_known_answer():
    print("THD: a 0.5 V tone with 0.5 mV third and 0.5 mV fifth harmonic and an offset")
    samples = tone(4096, {3: 0.5e-3, 5: 0.5e-3}, offset=0.1)
    expected = 10 * math.log10(2 * 0.5e-3 ** 2 / 0.5 ** 2)
    assert mr.thd_from_sums(tone_sums(samples)) == pytest.approx(expected, abs=0.01)


def test_thd_from_sums_counts_every_harmonic():
    print("THD: a 900th harmonic counts in the residual and not in the 24 kHz band")
    samples = tone(8192, {900: 5e-3})
    assert mr.thd_from_sums(tone_sums(samples)) == pytest.approx(-40.0, abs=0.01)
    assert mr.thd_band_db(samples + tone(8192, {3: 5e-4}) - tone(8192, {}), 1e3) == pytest.approx(-60.0, abs=0.01)


def test_thd_from_sums_refuses_a_drifting_tone():
    print("THD: a residual sum far from the plain sums' residual is refused")
    sums = tone_sums(tone(4096, {3: 5e-3}))
    sums["residual_squares"] *= 4
    with pytest.raises(MeasureError):
        mr.thd_from_sums(sums)


def test_thd_from_sums_refuses_a_pure_tone():
    with pytest.raises(MeasureError):
        mr.thd_from_sums(tone_sums(tone(4096, {})))
    with pytest.raises(MeasureError):
        mr.thd_from_sums(tone_sums(np.zeros(4096)))


def test_thd_band_known_answer_and_band_edge():
    print("band THD: 5 mV at the 24th harmonic of 1 kHz counts, at the 25th it does not")
    samples = tone(8192, {2: 5e-3, 24: 5e-3, 25: 5e-3})
    assert mr.thd_band_db(samples, 1e3) == pytest.approx(10 * math.log10(2 * 5e-3 ** 2 / 0.25), abs=0.01)
    assert mr.thd_band_db(tone(8192, {2: 5e-3}), 20e3) is None


def test_tone_step_divides_the_period():
    for frequency in (20.0, 1093.75, 20e3):
        step = mr.tone_step_ns(frequency)
        steps = 1e9 / frequency / step
        assert step <= mr.LONGEST_STEP_NS
        assert abs(steps - round(steps)) < 1e-6 and round(steps) % mr.SAMPLES == 0
    assert mr.tone_step_ns(1093.75) == pytest.approx(1e9 / 1093.75 / (8192 * 6))


def test_read_sums_and_samples(tmp_path):
    path = tmp_path / "case.sums"
    path.write_text("frequency 1e3 vpp 1 steps 4096 sum 0 sum_squares 512 sum_sin 1024 sum_cos 0 residual_squares 1e-9\n")
    assert mr.read_sums(str(path))["steps"] == 4096
    path.write_text("frequency 1e3 vpp 1 steps 4096 sum 0 sum_squares 512 sum_sin 1024 sum_cos 0\n")
    with pytest.raises(MeasureError):
        mr.read_sums(str(path))
    path.write_text("frequency 1e3 vpp 1 steps 4096 sum x sum_squares 512 sum_sin 1024 sum_cos 0 residual_squares 0\n")
    with pytest.raises(MeasureError):
        mr.read_sums(str(path))
    with pytest.raises(MeasureError):
        mr.read_sums(str(tmp_path / "absent.sums"))
    samples = tmp_path / "case.samples"
    samples.write_text("\n".join("0.1" for _ in range(8)) + "\n")
    assert len(mr.read_samples(str(samples), 8)) == 8
    with pytest.raises(MeasureError):
        mr.read_samples(str(samples), 16)
    samples.write_text("0.1\nnan\n")
    with pytest.raises(MeasureError):
        mr.read_samples(str(samples), 2)


def wake_run(step_wake=2e-3, step_sleep=3e-3, end_idd=0.0):
    time = np.arange(0, 3e-3, 1e-7)
    en = ((time >= 0.1e-3) & (time < 1.5e-3)).astype(float)
    ready = ((time >= 0.9e-3) & (time < 1.5e-3)).astype(float)
    vout = np.zeros(len(time))
    vout[(time >= 0.5e-3) & (time < 1.5e-3)] = step_wake
    vout[time >= 1.5e-3] = step_wake
    vout[time >= 2.0e-3] = step_wake - step_sleep
    idd = np.where(time < 2.5e-3, 1.4e-3, end_idd)
    return np.column_stack([time, vout, idd, en, ready])


def test_wake_figures_known_answer():
    print("wake: a 2 mV step in the wake and a 3 mV step in the power-down")
    figures = mr.wake_figures(wake_run())
    assert figures["step_wake_mv"] == pytest.approx(2.0)
    assert figures["step_sleep_mv"] == pytest.approx(3.0)
    assert figures["ready_ms"] == pytest.approx(0.8, abs=1e-3)
    assert figures["settle_ms"] == pytest.approx(0.8, abs=1e-3)
    figures = mr.wake_figures(wake_run(step_wake=-3e-3, step_sleep=-2e-3))
    assert figures["step_wake_mv"] == pytest.approx(3.0)
    assert figures["step_sleep_mv"] == pytest.approx(2.0)


def test_wake_settle_after_ready():
    print("wake: a late 10 mV move after READY sets the settling time")
    data = wake_run()
    data[(data[:, 0] >= 1.2e-3) & (data[:, 0] < 1.3e-3), 1] += 10e-3
    assert mr.wake_figures(data)["settle_ms"] == pytest.approx(1.2, abs=1e-3)


def test_wake_refuses_a_bad_run():
    with pytest.raises(MeasureError):
        mr.wake_figures(wake_run(end_idd=5e-6))
    data = wake_run()
    data[:, 4] = 0
    with pytest.raises(MeasureError):
        mr.wake_figures(data)
    data = wake_run()
    data[:, 3] = 1
    with pytest.raises(MeasureError):
        mr.wake_figures(data)


def test_read_wake(tmp_path):
    path = tmp_path / "wake.txt"
    np.savetxt(path, wake_run()[:200])
    assert mr.read_wake(str(path)).shape == (200, 5)
    np.savetxt(path, wake_run()[:200, :4])
    with pytest.raises(MeasureError):
        mr.read_wake(str(path))
    path.write_text("0 0 0 0 x\n" * 200)
    with pytest.raises(MeasureError):
        mr.read_wake(str(path))


PARAMS = """parameter real STEP_NS = 10;
localparam real GM1 = 1.5e-3, G1 = 1e-7, C1 = 0.5e-12, GM2 = 3e-4, G2 = 1e-7, C2 = 3e-12;
localparam real GM3 = 22e-3, G3 = 3e-4, C3 = 1e-12, CM1 = 100e-12, R1 = 4e3, CM2 = 8e-12;
localparam real CIN = 30e-12, CF = 3e-12, RIN1 = 10e3, RIN2 = 10e3, RF = 20e3, VOS = 0.5e-3;
localparam real IQ = 0.6e-3, IDD_BIAS = 0.8e-3;
localparam real NL_K2 = 0, NL_K3 = 0, NL_K4 = 0, NL_K5 = 0, NL_K6 = 0, NL_K7 = 0;
localparam real NL_GATE_MIN = -0.5, NL_GATE_MAX = 0.5;
localparam real RLOAD = 16, CLOAD = 100e-12, G_CLAMP = 1.0 / 90e3, G_CLAMP_HOLD = 1.0 / 6e3, G_HOLD = 1e-4;
localparam real G_MUTE_ON = 0.05, MUTE_DECADES = 8;
localparam real T_BIAS_US = 10, T_FLOOR_US = 150, T_HOLD_US = 130, T_CLAMP_US = 50, T_MUTE_US = 250;
localparam real T_SLEEP_FADE_US = 2000, T_SLEEP_US = 3000;
localparam real READY_LEVEL = 0.8, RELEASE_LEVEL = 0.05, REBUILD_NS = 100;
"""

BENCH = """`timescale 1ns / 1ps
module model_dc_tb;
  logic wake = 1'b1, bias_en = 1'b1, floor_en = 1'b1, handover = 1'b1, unclamp = 1'b1, unmute = 1'b1;
  real vin = 0.0, vout, idd;
  logic ready_p, ready_n, asleep;
  pocalm_model dut (.*);
  initial begin
    #300000 $display("rest %.9e %.9e %0d %0d", vout, idd, ready_p, asleep);
    vin = 0.1;
    #20000 $display("step %.9e", vout);
    wake = 1'b0;
    #1000000 $display("fade %.9e", vout);
    #1950000 $display("falling %.9e %0d", idd, asleep);
    #100000 $display("asleep %.9e %.9e %0d %0d", vout, idd, ready_p, asleep);
    $finish;
  end
endmodule
"""


def test_model_closed_loop_gain_and_sleep(tmp_path):
    print("model: -0.1 V out for 0.1 V in with RF = RIN1 + RIN2, and twice the offset at rest")
    (tmp_path / "pocalm_model_params.svh").write_text(PARAMS)
    (tmp_path / "model_dc_tb.sv").write_text(BENCH)
    image = tmp_path / "model_dc_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-I", str(tmp_path), "-o", str(image),
                    os.path.join(ROOT, "model", "pocalm_model.sv"), str(tmp_path / "model_dc_tb.sv")], check=True)
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, check=True)
    lines = {line.split()[0]: line.split()[1:] for line in result.stdout.splitlines() if line.split()}
    rest, idd, ready = float(lines["rest"][0]), float(lines["rest"][1]), lines["rest"][2]
    assert rest == pytest.approx(2 * 0.5e-3, rel=0.01)
    # bias and standing current, and the 1 mV offset sourced into 16 ohm
    assert idd == pytest.approx(1.4e-3 + 1e-3 / 16, rel=0.001)
    assert ready == "1"
    assert lines["rest"][3] == "0"
    # RF / (RIN1 + RIN2) is 1, and the offset adds 1 mV
    assert float(lines["step"][0]) == pytest.approx(-0.1 + 1e-3, abs=1e-5)
    # halfway through the power-down fade, the signal is halved and the offset sees a
    # noise gain of 2.5
    assert float(lines["fade"][0]) == pytest.approx(-0.05 + 2.5 * 0.5e-3, abs=3e-4)
    # ASLEEP only at the end of the 3 ms power-down, with the bias still drawn 50 us before
    assert lines["falling"][1] == "0"
    assert float(lines["falling"][0]) > 0.5e-3
    # asleep, the shunt takes the input and the load holds OUT at the common
    assert abs(float(lines["asleep"][0])) < 1e-5
    assert float(lines["asleep"][1]) == 0.0
    assert lines["asleep"][2] == "0"
    assert lines["asleep"][3] == "1"
