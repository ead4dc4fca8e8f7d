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
| READY | output | VDDD logic | high once the driver is awake and unmuted |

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

- **schematic**: every cell simulated from its schematic, the drawn output stage and floor amplifiers included. Each run was made with `signoff sim signoff/pocalm.toml BENCH --corner CORNER -j 1 --schematic` on commit 062e531 (the noise row with `--at temp=85`), and its `cells.spice` lists every cell as a schematic. `make datasheet-schematic-runs` makes them again.
- **extracted**: the output stage and both floor amplifiers from their Magic extraction (capacitance only), every other cell a schematic with estimated wire loads. These figures come from the clean-clone CI run of commit c1197f2 (`signoff run signoff/pocalm.toml`), as the README's results table gives them.
- **model**: the real-number SystemVerilog model. The model is not part of this release yet, so its cells read not run. Its figures and its plot of THD against amplitude will be added with it.

The table was printed by `make datasheet-table` (`scripts/datasheet_table.py`), which reads each schematic run's `spec/values.csv` and the CI figures as typed into `doc/ci_c1197f2_values.csv`, and takes the limits from `signoff/pocalm.limits.toml`. Where a row holds several values at a corner (mismatch samples, stress states), the table gives the one that the limit judges, or the least and greatest where the limit has two sides. A blank cell is a corner at which the specification does not set that row.

| Parameter | Unit | Specification's limit | tt schematic | tt extracted | tt model | slow schematic | slow extracted | slow model | fast schematic | fast extracted | fast model |
|---|---|---|---|---|---|---|---|---|---|---|---|
| Closed-loop gain error at 1093.75 Hz after wake | dB | within ±0.1 | −0.0000456 | −0.00005 | not run | not run | −0.00004 | not run | not run | −0.0001 | not run |
| THD at 1 Vpp, every resolved harmonic | dB | at most −70 | −70.9 | −72.4 | not run | −70.9 | −72.2 | not run | −70.4 | −72.3 | not run |
| THD at 1 Vpp, stretch | dB | at most −80, stretch | −70.9 | −72.4 | not run |  |  |  |  |  |  |
| THD at 1.4 Vpp, stretch | dB | at most −60, stretch | −74.4 | −75.9 | not run |  |  |  |  |  |  |
| Phase margin, 16 Ω ∥ 100 pF | ° | at least 55 | 90.8 | 100.1 | not run | 75.4 | 79.5 | not run | 98.5 | 108.7 | not run |
| Phase margin, 100 pF alone | ° | at least 55 | 92.5 | 94.9 | not run | 97.0 | 97.1 | not run | 87.3 | 90.7 | not run |
| Phase margin, PMOS floor loop | ° | at least 45 | 107.3 | 104.0 | not run | 108.1 | 104.5 | not run | 105.9 | 102.4 | not run |
| Phase margin, NMOS floor loop | ° | at least 45 | 103.1 | 99.5 | not run | 100.1 | 97.9 | not run | 102.2 | 99.1 | not run |
| Phase margin, common buffer | ° | at least 45 | 63.7 | 63.7 | not run | 59.7 | 59.7 | not run | 60.1 | 60.1 | not run |
| PMOS floor loop starts from power-down |  | at least 1 | 1 | 1 | not run | not run | 1 | not run | not run | 1 | not run |
| NMOS floor loop starts from power-down |  | at least 1 | 1 | 1 | not run | not run | 1 | not run | not run | 1 | not run |
| Input noise, 20 Hz to 24 kHz, 85 °C | µVrms | at most 6 | 5.91 | 5.91 | not run |  |  |  |  |  |  |
| Output-stage quiescent current | mA | 0.4 to 1 | 0.602 | 0.602 | not run | 0.598 | 0.611 | not run | 0.622 | 0.622 | not run |
| Quiescent current, 30 mismatch samples | mA | 0.4 to 1 | 0.516 to 0.669 | 0.55 to 0.657 | not run | 0.492 to 0.677 | 0.551 to 0.714 | not run | 0.547 to 0.684 | 0.572 to 0.669 | not run |
| Quiescent power at 1.8 V | mW | at most 4.5 | 2.61 | 2.61 | not run |  |  |  |  |  |  |
| Output offset, mean ± 3σ of 30 samples | mV | within ±10, stretch | −0.384 to 0.984 | 0.98 | not run |  |  |  |  |  |  |
| Power-down supply current | µA | at most 1 |  |  |  |  |  |  | not run | 0.0374 | not run |
| Settling from EN to within 5 mV | ms | at most 1 | 0.779 | 0.78 | not run | not run | 0.82 | not run | not run | 0.76 | not run |
| Largest output change in any 20 µs | mV | at most 10 | 5.09 | 5.09 | not run | not run | 5.72 | not run | not run | 4.7 | not run |
| Largest voltage on the sg13_lv pair | V | at most 1.2 | not run | 0.977 | not run | not run | 1.12 | not run | not run | 0.877 | not run |
| Model against transistors, open-loop UGF | % | at most 20 | not run | not run | not run | not run | not run | not run | not run | not run | not run |

The schematic column reads not run for the whole bench at slow and fast and for the pd and stress benches at every corner. These benches take from several CPU minutes to about 20 a run, and only the whole bench at tt was run on schematics for this datasheet. Their extracted figures are the CI run's.

The DC figures (iq, power, offset) agree within about 2 % between the schematic and extracted views, because the extraction adds capacitance only. The mismatch spread of iq is wider on the schematic, probably because each schematic output device takes one mismatch draw where its extraction takes one for each unit device. THD at 1 Vpp is −70.9 dB at tt on the schematic against −72.4 dB extracted. On the schematic it is −70.9 and −70.4 dB at slow and fast, within 0.5 dB of the limit. The THD spectrum below shows why the figure sits near the limit in both views. For the offset the README gives only the upper end of mean ± 3σ, 0.98 mV.

The noise row integrates from 19.96 Hz to 24.0 kHz. An earlier bench stopped its sweep at 22.96 kHz and read 5.91 µVrms, which held to 24 kHz was 6.01 µVrms, over the limit. The stage1 pair was then widened from 2500 to 3500 µm a side for its flicker noise, and the bench now refuses a sweep that does not cover the band.

## Typical performance curves

Every curve is at tt from the extracted view, made by `make datasheet-plots` (`scripts/datasheet_plots.py`) from a `signoff sim` run folder kept by `make datasheet-runs`. The run's command and commit are printed under each plot. Those runs, on commit 062e531, reproduce the CI figures of commit c1197f2: THD −72.41 dB, phase margins of 100.1° and 94.9°, 5.908 µVrms of noise, settling in 0.78 ms and a largest 20 µs step of 5.09 mV.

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

You wake the driver by raising EN with CLK running. EN passes a two-flop synchroniser, and the sequencer then steps through the wake on its own clock. Until the floor loops are up, both output gates are parked off, a clamp holds the first stage's output near the second stage's balance point, and a mute shunt at the midpoint of the input resistor holds OUT at the common. The times below are from EN rising in the whole bench at tt on the extracted view (`signoff sim signoff/pocalm.toml whole --corner tt`, commit 062e531), except where they follow from the sequencer's counts.

| Step | Starts | What happens | Time from EN at tt |
|---|---|---|---|
| bias | EN high, after the synchroniser | bias_en starts the bias, the common buffer and the stages | 2 to 3 µs (counts) |
| floor | 20 clocks after bias_en | floor_en ramps both floor references together over about 150 µs, so MP and MN rise to their floor while OUT stays at the common | about 23 µs (counts) |
| ready | both floor loops at 80 % of their floor | ready_p and ready_n rise | 151.7 and 151.8 µs |
| hand-over | both flags high for 16 clocks after their synchroniser | the gate holds fade over about 130 µs, so the main loop takes the gates proportionally | about 170 µs (counts) |
| unclamp | 160 clocks after hand-over | the 90 kΩ clamp opens over about 50 µs | 329.5 µs |
| unmute | 50 clocks after unclamp | the mute shunt fades out over about 250 µs | 379.5 µs (counts) |
| READY | 400 clocks after unmute | READY rises, and OUT is within 5 mV of its final value | 779.5 µs |

READY rises 0.78, 0.82 and 0.76 ms after EN at tt, slow and fast (CI run of commit c1197f2), against the 1 ms that the specification allows for settling. If the floor loops have not both reported within 2000 clocks of floor_en, the sequencer stops in a timeout state with the driver muted and READY low, and only EN low or RST_N low leaves it.

Once READY is high you may stop CLK. The sequencer holds its state without a clock, and the power-down needs none.

You put the driver to sleep by lowering EN. EN reaches the analog ramps directly through its own level shifter and clears the sequencer asynchronously, so a stopped clock can neither hold the driver awake nor restart it unsequenced. RST_N low and a lost VDDD (read as EN low) do the same. The power-down mirrors the wake: the mute shunt fades back on, the clamp closes, the gate holds ramp back on, the floor references ramp down, and the bias is released once the floor ramp is under its threshold. In the same run the supply current fell under 1 µA 1.16 ms after EN fell. The largest change of OUT in any 20 µs was 5.09 mV in that run, against the 10 mV limit, and it was set by the unmute fade of the bench's 20 mV input rest.

![Wake, tone and power-down at tt](wake_waveform.png)

The plot shows OUT − HPCS at full scale and zoomed, EN and READY, and the VDD supply current, through the whole bench: a wake with IN resting 20 mV above the common, two periods of a 1 Vpp tone at 1093.75 Hz, and EN falling 50 µs after the tone ends.

Note these limits when you plan the sequence of the rest of your chip:

- Bring IN back to the common before you lower EN. With EN falling at the peak of a 20 Hz, 1 Vpp tone, OUT moved by 62 mV in 20 µs (`make pop-en-fall-20hz`), against the 10 mV limit, because the mute shunt fades the held input in about 250 µs.
- The sequencer does not wait for a power-down to end before it starts a new wake. Keep EN low until the power-down has ended (1.16 ms at tt, and about 1 ms at slow as `signoff/pending` gives it). The stress bench raises EN again 0.55 ms after it fell and holds the sg13_lv pair within 1.2 V there, but no bench judges the output of such a wake for pops or settling.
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

The clean-clone CI run of commit c1197f2 ended in SIGNOFF PASS for `signoff/output_stage.toml`, `signoff/floor_p.toml` and `signoff/floor_n.toml` (zero DRC errors, an LVS match and each cell's margin row), and in SIGNOFF OPEN for `signoff/pocalm.toml`. Every transistor row of the driver is met at every corner there, the noise row as the bench measures it (see its band under Electrical characteristics), and the items below stand open in `signoff/pending`.

| Open item | Reason |
|---|---|
| model_ugf, model, fault_model | The real-number SystemVerilog model, its command bench and the planted circuit fault that must move one of its figures are not built yet. |
| seq_bench, seq_reset, seq | The sequencer's self-checking bench and reset test around the model are not built yet. The Icarus testbench of the sequencer alone runs in `make test` and checks that no output is unknown after reset. |
| seq_route, seq_slack_slow, seq_slack_fast, seq_flow | The stock OpenROAD flow script for the sequencer is not built yet. |
| fault_logic | The planted logic fault is not built yet. |
| mute_fade | READY rises after the fade at every corner, but the shunt fades by a linear gate ramp rather than by a fade shaped in conductance. Its steepest 20 µs carries about a quarter of the step (5.1 mV of the 20 mV rest at tt), and the power-down takes about 1 ms at slow against the 400 µs planned. |
| pd_after_wake_slow | The power-down current after a full wake and sleep is measured at fast (0.0374 µA) and tt (0.00042 µA), but the slow pd run stops on a time step as a power-down detector trips. |
| pop_en_fall_20hz | With EN falling at the peak of a 20 Hz, 1 Vpp tone, OUT moves by 61.97 mV in 20 µs against the 10 mV pop limit. |
| least_share_1v4_slow | At slow the 1.4 Vpp tone clips, THD is −31.9 dB and MN's current falls to zero at the peaks. The specification asks for 1.4 Vpp at tt only. |

The stretch row thd_stretch_typ (−80 dB at tt) is missed at −72.4 dB and gates nothing.
