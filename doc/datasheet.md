# Pocalm headphone driver datasheet

Pocalm is a hard macro in IHP SG13G2 that drives a 16 Ω headphone, with up to 100 pF of cable in parallel, from one 1.7 to 1.9 V rail. It is a unity-gain inverter built around a three-stage nested-Miller class-AB amplifier, with on-chip 20 kΩ input and feedback resistors referred to a buffered copy of the headset common. You feed the headset common (0.9 V, held off the macro) back through a Kelvin sense pin, and the load returns to it. Each output device keeps a floor current set by its own feedback loop, so the standing current is a ratio of the 10 µA reference that you supply and tracks neither process nor temperature. A small sequencer in the VDDD domain wakes the driver without a pop once you raise EN, and the analog core puts itself to sleep when you lower it.

## Pins

| Pin | Direction | Domain | Function |
|---|---|---|---|
| VDD | supply | 1.7 to 1.9 V | analog and output supply |
| VSS | supply | 0 V | ground |
| VDDD | supply | 1.08 to 1.32 V | sequencer and the low side of the level shifters |
| IN | input | analog | audio input, referred to the headset common, into the 20 kΩ input resistor |
| OUT | output | analog | headphone output, inverted against IN |
| HPCS | input | analog | Kelvin sense of the headset common at the jack, carries no DC current |
| IREF | input | analog | 10 µA reference current that your bench mirror sinks to VSS, released in power-down |
| EN | input | VDDD logic | high wakes the driver, low puts it to sleep |
| CLK | input | VDDD logic | sequencer clock, 100 kHz |
| RST_N | input | VDDD logic | asynchronous sequencer reset, active low |
| READY | output | VDDD logic | high once the sequencer has finished the wake |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDD | 1.7 | 1.8 | 1.9 | V |
| VDDD | 1.08 | 1.2 | 1.32 | V |
| Temperature | −20 | 27 | 85 | °C |
| Headset common at HPCS | | 0.9 | | V |
| IREF, sunk from the pin | | 10 | | µA |
| CLK frequency | | 100 | | kHz |
| Load, returned to the headset common | | 16 Ω ∥ 100 pF | | |
| Signal at OUT for the THD row | | 1 | 1.4 | Vpp |

The closed-loop gain is −1 (20 kΩ over 20 kΩ). Every figure below was simulated at the three corners that the sign-off uses:

| Corner | Transistors | VDD | VDDD | Temperature | rppd and cap_cmim |
|---|---|---|---|---|---|
| tt | tt | 1.8 V | 1.2 V | 27 °C | typical |
| slow | ss | 1.7 V | 1.08 V | −20 °C | wcs |
| fast | ff | 1.9 V | 1.32 V | 85 °C | bcs |

## Electrical characteristics

Each row gives the specification's limit and the figure at each corner from three views of the driver:

- **schematic**: every cell simulated from its schematic, the drawn output stage and floor amplifiers included. Each run was made with `signoff sim signoff/pocalm.toml BENCH --corner CORNER -j 1 --schematic` on commit ed9eb53 (the noise row with `--at temp=85`), before the wake and power-down control moved from the bias cell into its own wake cell with the same devices, and its `cells.spice` lists every cell as a schematic. The whole, pd and stress benches were not run on schematics. `make datasheet-schematic-runs` makes them again.
- **extracted**: the output stage and both floor amplifiers from their Magic extraction (capacitance only), every other cell a schematic with estimated wire loads. These figures come from the clean-clone CI run of commit a66baab (`signoff run signoff/pocalm.toml`), whose values are kept in `doc/ci_a66baab_values.csv`.
- **model**: the real-number SystemVerilog model with each corner's parameters from the model bench, from `make model-records` on commit ed9eb53 (`doc/model_values.csv`, written by `make datasheet-model-values`). The model gives THD at tt, the wake's settling and largest step, and its own agreement with the transistors. Its other cells read not run.

The table was printed by `make datasheet-table` (`scripts/datasheet_table.py`), which reads each schematic run's `spec/values.csv`, the CI values and the model's values, and takes the limits from `signoff/pocalm.limits.toml`. Where a row holds several values at a corner (mismatch samples, stress states), the table gives the one that the limit judges, or the least and greatest where the limit has two sides. A blank cell is a corner at which the specification does not set that row.

| Parameter | Unit | Specification's limit | tt schematic | tt extracted | tt model | slow schematic | slow extracted | slow model | fast schematic | fast extracted | fast model |
|---|---|---|---|---|---|---|---|---|---|---|---|
| Closed-loop gain error at 1093.75 Hz after wake | dB | within ±0.1 | not run | −0.0000382 | not run | not run | −0.0000311 | not run | not run | −0.00012 | not run |
| THD at 1 Vpp, every resolved harmonic | dB | at most −70 | −71.0 | −72.6 | −118.0 | −71.1 | −72.5 | not run | −70.5 | −72.5 | not run |
| THD at 1 Vpp, stretch | dB | at most −80, stretch | −71.0 | −72.6 | −118.0 |  |  |  |  |  |  |
| THD at 1.4 Vpp, stretch | dB | at most −60, stretch | −74.6 | −76.2 | −103.1 |  |  |  |  |  |  |
| Phase margin, 16 Ω ∥ 100 pF | ° | at least 55 | 84.8 | 93.8 | not run | 70.8 | 74.6 | not run | 92.7 | 103.0 | not run |
| Phase margin, 100 pF alone | ° | at least 55 | 88.6 | 90.4 | not run | 94.2 | 94.2 | not run | 82.5 | 85.3 | not run |
| Phase margin, PMOS floor loop | ° | at least 45 | 107.3 | 104.0 | not run | 108.1 | 104.5 | not run | 105.9 | 102.4 | not run |
| Phase margin, NMOS floor loop | ° | at least 45 | 103.1 | 99.5 | not run | 100.1 | 97.9 | not run | 102.2 | 99.1 | not run |
| Phase margin, common buffer | ° | at least 45 | 63.7 | 63.7 | not run | 59.7 | 59.7 | not run | 60.1 | 60.1 | not run |
| PMOS floor loop starts from power-down |  | at least 1 | not run | 1 | not run | not run | 1 | not run | not run | 1 | not run |
| NMOS floor loop starts from power-down |  | at least 1 | not run | 1 | not run | not run | 1 | not run | not run | 1 | not run |
| Input noise, 20 Hz to 24 kHz, 85 °C | µVrms | at most 6 | 5.85 | 5.86 | not run |  |  |  |  |  |  |
| Output-stage quiescent current | mA | 0.4 to 1 | 0.602 | 0.602 | not run | 0.598 | 0.611 | not run | 0.622 | 0.622 | not run |
| Quiescent current, 30 mismatch samples | mA | 0.4 to 1 | 0.518 to 0.669 | 0.564 to 0.673 | not run | 0.492 to 0.677 | 0.564 to 0.721 | not run | 0.548 to 0.684 | 0.584 to 0.691 | not run |
| Quiescent power at 1.8 V | mW | at most 4.5 | 2.61 | 2.61 | not run |  |  |  |  |  |  |
| Output offset, mean ± 3σ of 30 samples | mV | within ±10, stretch | −0.369 to 0.947 | −0.257 to 0.894 | not run |  |  |  |  |  |  |
| Power-down supply current | µA | at most 1 |  |  |  |  |  |  | not run | 0.0378 | not run |
| Settling from EN to within 5 mV | ms | at most 1 | not run | 0.715 | 0.715 | not run | 0.765 | 0.715 | not run | 0.716 | 0.715 |
| Largest output change in any 20 µs | mV | at most 10 | not run | 5.09 | 7.11 | not run | 5.72 | 7.15 | not run | 4.7 | 7.07 |
| Largest voltage on the sg13_lv pair | V | at most 1.2 | not run | 0.964 | not run | not run | 1.17 | not run | not run | 0.861 | not run |
| Model against transistors, open-loop UGF | % | at most 20 | not run | 8.19 | 8.19 | not run | 4.6 | 4.61 | not run | 14.6 | 14.6 |

The schematic column reads not run for the whole, pd and stress benches, which take 5 to 14 CPU minutes a run and were run only in CI, on the extraction.

The DC figures (iq, power, offset) agree within about 2 % between the schematic and extracted views, because the extraction adds capacitance only. The mismatch spread of iq is wider on the schematic, probably because each schematic output device takes one mismatch draw where its extraction takes one for each unit device. THD at 1 Vpp is −71.0 dB at tt on the schematic against −72.6 dB extracted, and −70.5 dB at fast on the schematic, within 0.5 dB of the limit. The THD spectrum below shows why the figure sits near the limit in both views.

The noise row integrates from 19.96 Hz to 24.0 kHz. An earlier bench stopped its sweep at 22.96 kHz and read 5.91 µVrms, which held to 24 kHz was 6.01 µVrms, over the limit. The stage1 pair was then widened from 2500 to 3500 µm a side for its flicker noise, and the bench now refuses a sweep that does not cover the band.

## Typical performance curves

Every transistor curve is at tt from the extracted view, made by `make datasheet-ci-plots` (`scripts/datasheet_plots.py`) from the kept run folder of the clean-clone CI run of commit a66baab, whose command and commit are printed under each plot. The model's curve is made by `make datasheet-plots` from `make model-thd`.

### THD spectrum at 1 Vpp

![Harmonics of OUT at 1 Vpp](thd_spectrum.png)

The odd harmonics form a flat comb near −90 dBc out to a few hundred kilohertz. It comes from the short glitch at each zero crossing, where the skew current that one floor amplifier absorbs passes to the other. The THD row counts every harmonic that the time step resolves, so this comb sets it, while the audio-band figure to 24 kHz stays near −80 dB.

### Loop gain

![Loop gain and phase with both loads](loop_gain.png)

The loop gain of the inverter is measured by Tian's method at the feedback return, at idle, with 16 Ω ∥ 100 pF and with 100 pF alone. The dot on each phase curve is the crossover, and the legend gives its frequency and the phase margin.

### Input-referred noise

![Input-referred noise density at 85 °C](noise_density.png)

The noise bench writes only the integrated totals, so `scripts/noise_density.sh` reruns the kept run's deck unchanged but for one `wrdata` of the input-referred spectrum. The plot script refuses the curve unless the rerun reproduces the kept total and the curve integrates to it within 3 %.

## Wake and power-down

You wake the driver by raising EN with CLK running at 100 kHz. EN passes a two-flop synchroniser, and the sequencer then steps through the wake on its own clock, once ASLEEP from the analog core says that any earlier power-down has ended. Until the floor loops are up, both output gates are held off, a clamp holds the first stage's output near the second stage's balance point, and a mute shunt at the midpoint of the input resistor holds OUT at the common. The times below are from EN rising in the whole bench at tt, from the clean-clone CI run of commit a66baab, except where they follow from the sequencer's counts.

| Step | Starts | What happens | Time from EN at tt |
|---|---|---|---|
| bias | EN high and ASLEEP high, after the synchroniser | bias_en starts the bias, the common buffer and the stages | 20 to 30 µs (counts) |
| floor | 2 clocks after bias_en | floor_en ramps both floor references together over about 150 µs, so MP and MN rise to their floor while OUT stays at the common | 40 to 50 µs (counts) |
| ready | both floor loops at 80 % of their floor | ready_p and ready_n rise | 174.3 and 174.3 µs |
| hand-over | both flags high for 2 clocks after their synchroniser | the gate holds fade over about 130 µs, so the main loop takes the gates proportionally | about 205 µs (counts) |
| unclamp | 16 clocks after hand-over | the 90 kΩ clamp opens over about 50 µs | 365.0 µs |
| unmute | 5 clocks after unclamp | the mute shunt fades out over about 250 µs | about 415 µs (counts) |
| READY | 30 clocks after unmute | READY rises. The mute fade can still be ending, most at fast and with a signal at IN | 715.0 µs |

READY rises 0.715, 0.765 and 0.705 ms after EN at tt, slow and fast in that CI run, against the 1 ms that the specification allows for settling. READY marks the end of the sequencer's count, not of the mute fade. At fast OUT settled 0.716 ms after EN, after READY at 0.705 ms, and a tone that plays through the wake is still fading in when READY rises, so take OUT as settled 1 ms after EN. If the floor loops have not both reported within 200 clocks (2 ms) of floor_en, the sequencer stops in a timeout state with the driver muted and READY low, and only EN low or RST_N low leaves it. Once READY is high you may stop CLK. The sequencer holds its state without a clock, and the power-down needs none.

You put the driver to sleep by lowering EN. EN reaches the analog ramps directly through its own level shifter and clears the sequencer asynchronously, so a stopped clock can neither hold the driver awake nor restart it unsequenced. RST_N low and a lost VDDD (read as EN low) do the same. The power-down mirrors the wake: the mute shunt fades back on, the clamp closes, the gate holds ramp back on, the floor references ramp down, and the bias is released once the floor ramp is under its threshold. The asleep detector then raises ASLEEP. In the same run the supply current stayed under 1 µA from 1.165 ms after EN fell, and ASLEEP rose 1.165 ms after EN fell (1.366 and 0.992 ms at slow and fast). The largest change of OUT in any 20 µs was 5.09 mV in that run, against the 10 mV limit, set by the unmute fade of the bench's 20 mV input rest (4.65 mV in the power-down).

![Wake, tone and power-down at tt](wake_waveform.png)

The plot shows OUT − HPCS at full scale and zoomed, EN and READY, and the VDD supply current, through the whole bench: a wake with IN resting 20 mV above the common, two periods of a 1 Vpp tone at 1093.75 Hz, and EN falling 50 µs after the tone ends.

Note these limits when you plan the sequence of the rest of your chip:

- A new wake starts only once ASLEEP is high. The 1 ms wake therefore holds only after EN has been low for at least the power-down time, 1.17 ms at tt (`make whole-en-low`, commit 3cd3750). With EN low for only 50 µs, the driver powers down, waits for ASLEEP and wakes again with no step over 10 mV, and READY rises 1.83 ms after EN returns.
- Keep IN within 20 mV of the headset common while the driver wakes and while it powers down. Each fade moves OUT by about a quarter of that rest in 20 µs (5.09 mV with 20 mV at tt, CI run of a66baab), so a larger rest can break the 10 mV limit. With EN falling at the peak of a 20 Hz, 1 Vpp tone, OUT moves by 61 to 83 mV in 20 µs (pop_signal bench at tt), against the 10 mV limit, because the mute shunt fades the held input in about 250 µs. This row is open.
- At slow (1.7 V), OUT clips at 1.544 V with a 1.4 Vpp tone. The specification asks for 1.4 Vpp at tt only.

## Real-number model

`model/pocalm_model.sv` is a real-number SystemVerilog model of the driver for your chip-level simulations. It runs in Icarus Verilog (`iverilog -g2012 -I model`) and takes the sequencer's outputs and the input voltage, so you can run `rtl/sequencer.sv` around it as the sequencer's testbench does.

| Port | Direction | Type | Function |
|---|---|---|---|
| wake | input | logic | EN as the analog ramps see it |
| bias_en, floor_en, handover, unclamp, unmute | input | logic | the sequencer's outputs |
| vin | input | real | IN referred to the headset common, in volts |
| ready_p, ready_n | output | logic | the floor loops' ready flags |
| asleep | output | logic | high once a power-down has ended |
| vout | output | real | OUT referred to the headset common, in volts |
| idd | output | real | VDD supply current, in amperes |

The core is the four-state nested-Miller model (x1, the node between Cm1 and its nulling resistor, the gates and OUT) inside the inverter, with stage1's inverting input as a fifth node, the 16 Ω ∥ 100 pF load and a seventh-order fit of the output stage's transconductance against its gate voltage. The state equations are written out at the top of the file and stepped by the trapezoidal rule. The committed parameters in `model/pocalm_model_params.svh` are those of the typical corner. The model bench (`signoff sim signoff/pocalm.toml model --corner CORNER`) measures gm, gds and node capacitance of each stage from DC operating points at its ports, with the drawn cells from their extraction, writes that corner's parameters, and compares the model's open-loop unity-gain frequency with the transistors':

| Corner | Model UGF (MHz) | Transistor UGF (MHz) | Error (%) | Limit (%) |
|---|---|---|---|---|
| tt | 6.28 | 6.84 | 8.2 | 20 |
| slow | 8.12 | 8.51 | 4.6 | 20 |
| fast | 4.59 | 5.37 | 14.6 | 20 |

These figures come from `make model-records` on commit ed9eb53. The model leaves out the two floor loops, so its open-loop phase margin (85° to 90°) is far higher than the transistors' (27° to 45°), whose open loop has a bump near 2 MHz from the floor_n loop, and its distortion comes from the output stage alone. The wake states follow the sequencer at the nominal ramp times (floor 150 µs, hold fade 130 µs, clamp 50 µs, unmute fade 250 µs). The power-down follows the planned timing, a 2 ms fade moving OUT evenly and ASLEEP 3 ms after EN falls, which is slower than the present transistor driver (a 250 µs fade and ASLEEP about 1.2 ms after EN falls).

### THD against amplitude, from the model

![THD of the model against amplitude at 1093.75 Hz](model_thd_amplitude.png)

The model's THD at 1093.75 Hz falls from −131 dB at 0.1 Vpp to −118 dB at 1 Vpp and rises to −103 dB at 1.4 Vpp, where the gate reaches the end of the fitted range (`make model-thd`, parameters of the tt model bench). Against frequency at 1 Vpp it rises from −164 dB at 20 Hz to −67.5 dB at 20 kHz, as the loop gain falls. The transistors read −72.6 dB at 1 Vpp, because their distortion comes from the hand-over of the skew current between the floor amplifiers at each zero crossing, which the model does not hold. Use the model for timing, gain and the output swing, and the transistor benches for distortion.

## Layout

The output stage and both floor amplifiers are drawn by Magic Tcl scripts in `layout/`, with MP and MN as common-centroid unit arrays and their sense copies at the centroid. The pictures are made by `scripts/layout_png.py` from the GDS that `make all` builds.

| Cell | Picture |
|---|---|
| output_stage | ![output_stage layout](output_stage_layout.png) |
| floor_p | ![floor_p layout](floor_p_layout.png) |
| floor_n | ![floor_n layout](floor_n_layout.png) |

## Sign-off status

The clean-clone CI run of commit a66baab ended in SIGNOFF PASS for `signoff/output_stage.toml`, `signoff/floor_p.toml` and `signoff/floor_n.toml` (zero DRC errors, an LVS match and each cell's margin row), and in SIGNOFF OPEN for `signoff/pocalm.toml`. Every locked row of the driver, the model and the sequencer is met there at every corner, and all three planted faults were caught. The items below stand open in `signoff/pending`.

| Open item | Reason |
|---|---|
| pop_signal | With EN falling at the peak of a 20 Hz, 1 Vpp tone, OUT moves by 61 to 87 mV in 20 µs against the 10 mV limit, and both slow runs stop on a time step in the power-down. |
| mute_fade | The shunt still fades by a linear gate ramp in about 250 µs. A servoed fade was tried in design decks and is not in the schematic. |
| pd_after_wake_slow | The pd bench at slow stopped on a time step 20 ns after EN fell. The pd_current row, judged at fast, is met. |
| asleep_detector | ASLEEP rises about 1 µs after the bias release, while the supply current is still falling. |
| least_share_1v4_slow | At slow the 1.4 Vpp tone clips, THD is −31.9 dB and MN's current falls to zero at the peaks. The specification asks for 1.4 Vpp at tt only. |
| ci_time | CI took 3085 s on 8 cores, over the 30 minutes that the specification aims at. |

The stretch row thd_stretch_typ (−80 dB at tt) is missed at −72.6 dB and gates nothing.
