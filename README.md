# Pocalm

Pocalm is a 16 Ω headphone driver hard macro in IHP SG13G2 for the audio path of a wearable chip. It drives 16 Ω ∥ 100 pF returned to the headset common (0.9 V) from one 1.7 to 1.9 V rail, as a unity-gain inverter with on-chip 20 kΩ resistors. The amplifier is a three-stage nested-Miller class-AB design whose output devices each keep a feedback-set floor current, with a buffer of the Kelvin-sensed headset common, bias from a 10 µA bench reference, and a SystemVerilog sequencer that wakes it without a pop.

## Block diagram

```
        Cf 3 pF     20k feedback
      +----||----+---/\/\/-----------------------------+
      |          |                                     |
IN --/\/\/--+--/\/\/--+--> stage1 --x1--> stage2 ==gp==> MP --+--> OUT -- 16R || 100p -- common
     10k    |   10k   |   (lv PMOS  |  ^  (two legs) ==gn==> MN --+                         |
        mute shunt    |    pair)    |  soft clamp   ^  ^     MPS, MNS sense copies 1:25     |
         to vcb       |             |               |  +-- floor_p <- MPS current           |
HPCS --> cm_buffer --vcb------------+               +----- floor_n <- MNS current           |
IREF --> bias: mirrors and floor references                                                 |
wake: floor ramps, holds, clamp, mute shunt and its fades, power-down order, asleep detector|
EN, CLK, RST_N --> sequencer (VDDD) --> level_up --> bias_en, floor_en, handover, unclamp,  |
                                                      unmute                                |
EN --> level_up --> straight to the wake cell's ramps                                       |
                    READY <-- sequencer <-- level_down <-- ready_p, ready_n, asleep         |
HPCS senses the common at the jack ---------------------------------------------------------+
```

## Results

The clean-clone CI run of commit a66baab (`.ci/run` with an empty HOME, exit 0 in 3085 s on 8 cores, over the specification's 30-minute aim) ended in SIGNOFF OPEN for `signoff/pocalm.toml`, with every locked row met at tt, slow and fast, all three planted faults caught and only the pending items of `signoff/pending` open, and in SIGNOFF PASS for `signoff/output_stage.toml`, `signoff/floor_p.toml` and `signoff/floor_n.toml`. The table below is printed by `python3 scripts/results_table.py --run "CI of a66baab" doc/ci_a66baab_values.csv` from that run's values. Each cell gives the figure that the limit judges at that corner, or the least and greatest where the limit has two sides (mismatch samples, stress states, both loads), and the mismatch row gives the mean ± 3σ of its 30 samples beside it.

| Row | Specification's limit | tt | slow | fast | View | Run |
|---|---|---|---|---|---|---|
| function_tt, closed-loop gain error at 1093.75 Hz after the sequencer wakes the driver, typical corner alone (dB) | within ±0.1 | −0.0000382 |  |  | schematic, output stage and floor amplifiers extracted | CI of a66baab |
| function, closed-loop gain error at 1093.75 Hz after the sequencer wakes the driver (dB) | within ±0.1 | −0.0000382 | −0.0000311 | −0.00012 | schematic, output stage and floor amplifiers extracted | CI of a66baab |
| thd, THD at 1093.75 Hz, 1 Vpp into 16 ohm \|\| 100 pF (dB) | at most −70 | −72.6 | −72.5 | −72.5 | schematic, output stage and floor amplifiers extracted | CI of a66baab |
| thd_stretch_typ, THD at 1 Vpp, typical (dB) | at most −80, stretch | −72.6 |  |  | schematic, output stage and floor amplifiers extracted | CI of a66baab |
| thd_stretch_1v4, THD at 1.4 Vpp, typical (dB) | at most −60, stretch | −76.2 |  |  | schematic, output stage and floor amplifiers extracted | CI of a66baab |
| pm_load, phase margin of the inverter loop with 16 ohm \|\| 100 pF (°) | at least 55 | 93.8 | 74.6 | 103.0 | schematic, output stage and floor amplifiers extracted | CI of a66baab |
| pm_cap, phase margin of the inverter loop with 100 pF alone (°) | at least 55 | 90.4 | 94.2 | 85.3 | schematic, output stage and floor amplifiers extracted | CI of a66baab |
| pm_floor_p, phase margin of the PMOS floor loop (°) | at least 45 | 104.0 | 104.5 | 102.4 | schematic, output stage and floor amplifiers extracted | CI of a66baab |
| pm_floor_n, phase margin of the NMOS floor loop (°) | at least 45 | 99.5 | 97.9 | 99.1 | schematic, output stage and floor amplifiers extracted | CI of a66baab |
| pm_buffer, phase margin of the common buffer (°) | at least 45 | 63.7 | 59.7 | 60.1 | schematic (cm_buffer alone) | CI of a66baab |
| floor_p_start, the PMOS floor loop reaches its floor from power-down (1 = yes) | at least 1 | 1 | 1 | 1 | schematic, output stage and floor amplifiers extracted | CI of a66baab |
| floor_n_start, the NMOS floor loop reaches its floor from power-down (1 = yes) | at least 1 | 1 | 1 | 1 | schematic, output stage and floor amplifiers extracted | CI of a66baab |
| noise, input-referred noise from 20 Hz to 24 kHz with both resistors and the buffer, at 85 C (µVrms) | at most 6 | 5.86 |  |  | schematic, output stage and floor amplifiers extracted | CI of a66baab |
| iq, output-stage quiescent current (mA) | 0.4 to 1 | 0.602 | 0.611 | 0.622 | schematic, output stage and floor amplifiers extracted | CI of a66baab |
| iq_mismatch, output-stage quiescent current across mismatch (mA) | 0.4 to 1 | 0.564 to 0.673 (mean 0.602 ± 0.0764 at 3σ) | 0.564 to 0.721 (mean 0.614 ± 0.107 at 3σ) | 0.584 to 0.691 (mean 0.621 ± 0.0752 at 3σ) | schematic, output stage and floor amplifiers extracted | CI of a66baab |
| power, quiescent power at 1.8 V, 27 C (mW) | at most 4.5 | 2.61 |  |  | schematic, output stage and floor amplifiers extracted | CI of a66baab |
| offset, untrimmed output offset from the headset common, reported across mismatch (mV) | within ±10, stretch | −0.257 to 0.894 |  |  | schematic, output stage and floor amplifiers extracted | CI of a66baab |
| pd_current, power-down supply current at 85 C (µA) | at most 1 |  |  | 0.0378 | schematic, output stage and floor amplifiers extracted | CI of a66baab |
| wake_settle, time from enable until the output stays within 5 mV of its final value (ms) | at most 1 | 0.715 | 0.765 | 0.716 | schematic, output stage and floor amplifiers extracted | CI of a66baab |
| pop, largest output change in any 20 us during wake or power-down (mV) | at most 10 | 5.09 | 5.72 | 4.7 | schematic, output stage and floor amplifiers extracted | CI of a66baab |
| lv_pair, largest voltage across any terminal pair of the sg13_lv input pair in any state (V) | at most 1.2 | 0.964 | 1.17 | 0.861 | schematic, output stage and floor amplifiers extracted | CI of a66baab |
| model_ugf, open-loop unity-gain frequency of the model against the transistors (%) | at most 20 | 8.19 | 4.6 | 14.6 | model against the transistors | CI of a66baab |
| seq_bench, failures of the sequencer's self-checking bench around the model | at most 0 | 0 |  |  | RTL around the model | CI of a66baab |
| seq_reset, unknown sequencer outputs after reset in Icarus | at most 0 | 0 |  |  | RTL around the model | CI of a66baab |
| seq_route, routing violations of the sequencer in the stock flow | at most 0 | 0 |  |  | routed block | CI of a66baab |
| seq_slack_slow, worst setup or hold slack at the slow library with a 5% derate (ns) | at least 0 | 0.341 |  |  | routed block | CI of a66baab |
| seq_slack_fast, worst setup or hold slack at the fast library with a 5% derate (ns) | at least 0 | 0.113 |  |  | routed block | CI of a66baab |
| pop_signal, largest output change in any 20 us as EN falls at a peak of a 20 Hz, 1 Vpp tone (mV) | at most 10 | not run | not run | not run |  |  |
| lv_pair_reset, largest voltage across any terminal pair of the sg13_lv input pair through the power-down after RST_N and EN fall at a 1 Vpp tone peak (V) | at most 1.2 | 0.951 | 1.17 | 0.838 | schematic, output stage and floor amplifiers extracted | CI of a66baab |

pop_signal, the project's own row, reads not run because its open runs leave no value in the table: OUT moved by 61.2 and 83.0 mV in 20 µs at tt (positive and negative peak) and 70.7 and 87.5 mV at fast, and both slow runs stopped on a time step during the power-down. It is listed in `signoff/pending`, with the mute fade, the slow pd run, the asleep detector's early rise, the least share at 1.4 Vpp at slow and the CI time.

The benches are whole (function rows, floor start, wake_settle, pop), thd, loop, floor_loop, buffer_loop, noise, idle (iq rows, power, offset), pd, stress (lv_pair at state 1, 2 and 3, and lv_pair_reset at state 4, the power-down after RST_N and EN fall at a tone peak) and pop_signal. Every bench that powers the driver down runs until the supply has stayed under 1 µA for over 100 µs and fails a run that ends awake. The pop figure is the larger of the unmute of the whole bench's 20 mV input rest and its power-down (4.70 mV at fast is the power-down's). The noise figure splits into 18.1 µV² from the four resistors, 11.6 µV² from stage1 and 4.7 µV² from cm_buffer. The recorded runs outside CI are in `doc/runs.md`, the design review's findings in `doc/design_review.rst`, and each design failure in `doc/failures.md`.

## Set-up and use

The project needs these tools on the path, all present on the build machine: ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, xschem, Magic and KLayout, Icarus Verilog with ngspice's `ivlng` bridge, the OpenROAD flow scripts under `$FLOW_HOME` with Yosys and OpenROAD, Python 3 with NumPy, and `signoff`, the project's sign-off command. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that fails is on the pending list.

Run the whole driver at the typical corner, which wakes it with the sequencer, plays the 1 Vpp tone and puts it back to sleep, and prints its figures:

    make whole

Run the tests (measurement scripts, the model, the sequencer testbench and the report readers):

    make test

The full sign-off, as CI runs it, is `signoff run` on each configuration in `signoff/`: `signoff/pocalm.toml` for the driver, the model and the sequencer, and `signoff/output_stage.toml`, `signoff/floor_p.toml` and `signoff/floor_n.toml` for the drawn cells. The user guide is `doc/datasheet.md`, and `doc/sequencer.md` describes the sequencer's bench and flow.

## Layout of the repository

| Path | Contents |
|---|---|
| `schematics/` | xschem leaf cells, one block a file |
| `spice/pocalm_analog.spice` | the analog core, all leaf cells wired together |
| `spice/pocalm_core.spice` | the macro with the ports below, the analog core and the sequencer |
| `rtl/sequencer.sv` | the wake sequencer |
| `model/` | the real-number SystemVerilog model and its typical-corner parameters |
| `benches/` | ngspice benches, the model and sequencer benches, the sequencer's d_cosim hook-up and the measurement scripts |
| `flow/` | the sequencer's script for the stock OpenROAD flow, its constraints and its report reader |
| `layout/` | Magic scripts of the drawn cells |
| `signoff/` | the sign-off configurations, the locked limits copies and the pending list |
| `scripts/` | the datasheet's plot and table scripts and the layout pictures |
| `doc/` | datasheet, design review, design failures, recorded runs, sequencer notes and plots |
| `tests/` | measurement tests, the sequencer testbench and the planted faults |

## Ports

| Pin | Direction | Domain | Function |
|---|---|---|---|
| VDD | supply | 1.7 to 1.9 V | analog and output supply |
| VSS | supply | 0 V | ground |
| VDDD | supply | 1.08 to 1.32 V | sequencer and the low side of the level shifters |
| IN | input | analog | audio input referred to the headset common |
| OUT | output | analog | headphone output |
| HPCS | input | analog | Kelvin sense of the headset common at the jack, no DC current |
| IREF | input | analog | 10 µA reference current sunk by the bench, released in power-down |
| EN | input | VDDD logic | high wakes the driver, low puts it to sleep |
| CLK | input | VDDD logic | sequencer clock, 100 kHz |
| RST_N | input | VDDD logic | asynchronous sequencer reset, active low |
| READY | output | VDDD logic | high once the sequencer has finished the wake |

## Wake and power-down

EN high starts the bias through the sequencer after a two-flop synchroniser, once ASLEEP from the analog core says that any earlier power-down has ended. The sequencer runs at 100 kHz, and its steps are:

| Step | Count at 100 kHz | Time | What happens |
|---|---|---|---|
| bias | 2 to 3 clocks after EN | 20 to 30 µs | bias_en starts the bias, the common buffer and the stages, with both output gates parked off |
| floor | 2 clocks | 20 µs | floor_en releases the parks onto bounded holds and ramps both floor references over about 150 µs, so MP and MN rise to their floor while OUT stays at the common |
| hand-over | both loops at 80 % of their floor for 2 clocks | 20 µs | the holds fade over about 130 µs with the clamp at low gain, so the main loop takes the gates proportionally |
| unclamp | 16 clocks | 160 µs | the 90 kΩ x1 clamp opens over about 50 µs |
| unmute | 5 clocks | 50 µs | the mute shunt fades out over about 250 µs |
| READY | 30 clocks | 300 µs | READY rises. The fade can still be ending at fast and with a signal at IN |
| timeout | 200 clocks from floor_en | 2 ms | no ready flags: the driver stays muted and READY low |

The host may stop CLK once READY is high, and the benches do.

EN low reaches the analog ramps directly through its own level shifter, a lost VDDD reads as EN low, and RST_N low clears the sequencer, which drops bias_en. Either way the power-down mirrors the wake: the shunt fades back on, the clamp closes, the holds ramp back on, the floor references ramp down, and the bias is released once the floor ramp is under its threshold. The asleep detector in the wake cell then raises ASLEEP, returned through a level shifter to the sequencer. EN low clears the sequencer asynchronously, so a stopped clock can neither keep the driver awake nor restart it unsequenced.

A new wake starts only while ASLEEP is high. The 1 ms wake therefore runs from EN after a full power-down, and EN must stay low for at least the power-down time before it rises again: 1.17 ms at tt (`make whole-en-low`, commit 3cd3750). With EN low for only 50 µs, the driver powers down, waits for ASLEEP and wakes again, with no step over 10 mV, and READY rises 1.83 ms after EN returns. Keep IN within 20 mV of the headset common while the driver wakes and while it powers down. Each fade moves OUT by about a quarter of that rest in 20 µs (5.09 mV with 20 mV at tt, CI of a66baab), so a larger rest can break the 10 mV limit. The power-down fade of a held signal is still open (pop_signal in `signoff/pending`).
