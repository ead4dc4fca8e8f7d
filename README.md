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

The clean-clone CI run of commit f31d64b (`.ci/run`, exit 0 in 3948 s, over the specification's 30-minute aim) ended in SIGNOFF PASS for all four configurations: `signoff/pocalm.toml` (every transistor row at tt, slow and fast, model_ugf, the sequencer's bench, reset test and flow, and all three planted faults caught), `signoff/output_stage.toml`, `signoff/floor_p.toml` and `signoff/floor_n.toml`. Its full table is kept in `doc/ci_table_f31d64b.md`. The table below still holds the figures of the earlier CI run of commit c1197f2 where that run's figures were not copied yet; those of commit f31d64b differ in the rows changed by the widened stage1 pair: THD −72.6, −72.5 and −72.6 dB, pm_load 74.6° at slow, noise 5.86 µVrms to 24 kHz, lv_pair 1.167 V at slow, model_ugf 4.6 to 14.6 %, seq rows met (slack 0.348 and 0.113 ns). The project's own pending items in `signoff/pending` are still open.

| Row | Specification's limit | tt | slow | fast | View | Status |
|---|---|---|---|---|---|---|
| function_tt, function, gain error after wake (dB) | within ±0.1 | −0.00005 | −0.00004 | −0.0001 | extracted core | met |
| thd at 1 Vpp, every resolved harmonic (dB) | at most −70 | −72.4 | −72.2 | −72.3 | extracted core | met |
| thd to 24 kHz, printed beside it (dB) | reported | −80.6 | −80.2 | −80.4 | extracted core | printed |
| least idle-side current, share of its floor, 1 Vpp | at least 0.5 (plan) | 0.92 | 0.86 | 0.94 | extracted core | met |
| least idle-side current, share of its floor, 1.4 Vpp | at least 0.5 (plan) | 0.93 | 0.00, clipped | 0.95 | extracted core | slow open |
| thd_stretch_typ (dB) | at most −80 at tt | −72.4 | | | extracted core | stretch, missed |
| thd_stretch_1v4 at 1.4 Vpp (dB) | at most −60 at tt | −75.9 | | | extracted core | stretch, met |
| pm_load, 16 Ω ∥ 100 pF (°) | at least 55 | 100.1 | 79.5 | 108.7 | extracted core | met |
| pm_cap, 100 pF alone (°) | at least 55 | 94.9 | 97.1 | 90.7 | extracted core | met |
| pm_floor_p (°) | at least 45 | 104.0 | 104.5 | 102.4 | extracted core | met |
| pm_floor_n (°) | at least 45 | 99.5 | 97.9 | 99.1 | extracted core | met |
| floor loop gain at the idle point, p and n (dB) | at least 40 (plan) | 57.6, 53.7 | 55.5, 56.3 | 51.3, 50.6 | extracted core | met |
| pm_buffer (°) | at least 45 | 63.7 | 59.7 | 60.1 | extracted core | met |
| floor_p_start, floor_n_start | 1 | 1, 1 | 1, 1 | 1, 1 | extracted core | met |
| noise, 20 Hz to 24 kHz at 85 °C (µVrms) | at most 6 at tt | 5.86 (f31d64b) | | | extracted core | met |
| iq, standing current (mA) | 0.4 to 1.0 | 0.602 | 0.611 | 0.622 | extracted core | met |
| iq_mismatch, 30 samples (mA) | 0.4 to 1.0 | 0.550 to 0.657 | 0.551 to 0.714 | 0.572 to 0.669 | extracted core | met |
| iq mean ± 3σ over the 30 samples (mA) | inside 0.4 to 1.0 | 0.593 ± 0.090 | 0.605 ± 0.126 | 0.612 ± 0.084 | extracted core | met |
| power at 1.8 V (mW) | at most 4.5 at tt | 2.61 | | | extracted core | met |
| offset, 3σ of 30 samples (mV) | reported | 0.98 | | | extracted core | reported |
| pd_current, cold and after a wake and sleep (µA) | at most 1 at fast | | | 0.0374, 0.0374 | extracted core | met |
| wake_settle (ms) | at most 1 | 0.78 | 0.82 | 0.76 | extracted core | met |
| pop, largest 20 µs max − min (mV) | at most 10 | 5.09 | 5.72 | 4.70 | extracted core | met |
| lv_pair, states 1, 2 and 3 (V) | at most 1.2 | 0.961, 0.977, 0.961 | 1.121, 1.081, 1.121 | 0.854, 0.877, 0.854 | extracted core | met |
| model_ugf (%) | at most 20 | 8.2 | 4.6 | 14.6 | model against extracted core | met (f31d64b) |
| seq_bench, seq_reset, seq_route, seq_slack_slow, seq_slack_fast | 0 | 0, 0, 0, 0.348 ns, 0.113 ns | | | sequencer around the model, routed block | met (f31d64b) |

The benches are whole (function rows, floor start, wake_settle, pop), thd, loop, floor_loop, buffer_loop, noise, idle (iq rows, power, offset), pd and stress (lv_pair, at state 1, 2 and 3). The 1.4 Vpp least-share figures come from the thd bench with `--at vpp=1.4` outside CI at slow and fast (commit 59d5bbb), and at tt from CI. At slow the 1.4 Vpp tone clips at 1.544 V, because MP would need under 0.1 V across it at 44 mA, and the specification asks for 1.4 Vpp at the typical corner only. The noise figure splits into 18.1 µV² from the four resistors, 11.6 µV² from stage1 and 4.7 µV² from cm_buffer. The floor loops' margins are the lower of the loop at the idle point (2 mV from the common) and the loop carrying 2 mA. The pop figure at every corner is set by the unmute fade of the whole bench's 20 mV input rest. With 0.5 mV, the driver's 3σ input offset, in series with stage1, the largest step is 5.22 and 4.96 mV, and with EN falling at the peak of a 20 Hz, 1 Vpp tone it is 62 mV, which is open (`make pop-offset-3sigma`, `make pop-en-fall-20hz`). The recorded runs outside CI are in `doc/runs.md`, the design review's findings in `doc/design_review.rst`, and each design failure in `doc/failures.md`.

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
| READY | output | VDDD logic | high once the driver is unmuted |

## Wake and power-down

EN high starts the bias through the sequencer after a two-flop synchroniser, once ASLEEP from the analog core says that any earlier power-down has ended. The sequencer runs at 100 kHz, and its steps are:

| Step | Count at 100 kHz | Time | What happens |
|---|---|---|---|
| bias | 2 to 3 clocks after EN | 20 to 30 µs | bias_en starts the bias, the common buffer and the stages, with both output gates parked off |
| floor | 2 clocks | 20 µs | floor_en releases the parks onto bounded holds and ramps both floor references over about 150 µs, so MP and MN rise to their floor while OUT stays at the common |
| hand-over | both loops at 80 % of their floor for 2 clocks | 20 µs | the holds fade over about 130 µs with the clamp at low gain, so the main loop takes the gates proportionally |
| unclamp | 16 clocks | 160 µs | the 90 kΩ x1 clamp opens over about 50 µs |
| unmute | 5 clocks | 50 µs | the mute shunt fades out over about 250 µs |
| READY | 30 clocks | 300 µs | READY rises after the fade has ended at every corner |
| timeout | 200 clocks from floor_en | 2 ms | no ready flags: the driver stays muted and READY low |

The host may stop CLK once READY is high, and the benches do.

EN low reaches the analog ramps directly through its own level shifter, a lost VDDD reads as EN low, and RST_N low clears the sequencer, which drops bias_en. Either way the power-down mirrors the wake: the shunt fades back on, the clamp closes, the holds ramp back on, the floor references ramp down, and the bias is released once the floor ramp is under its threshold. The asleep detector in the wake cell then raises ASLEEP, returned through a level shifter to the sequencer. EN low clears the sequencer asynchronously, so a stopped clock can neither keep the driver awake nor restart it unsequenced.

A new wake starts only while ASLEEP is high. The 1 ms wake therefore runs from EN after a full power-down, and EN must stay low for at least the power-down time before it rises again: 1.17 ms at tt (`make whole-en-low`, commit 3cd3750). With EN low for only 50 µs, the driver powers down, waits for ASLEEP and wakes again, with no step over 10 mV, and READY rises 1.83 ms after EN returns. Bring IN back to the common before you lower EN, because the power-down fade of a held signal is still open (pop_signal in `signoff/pending`).
