# Recorded runs

These runs are too long for CI or sit outside its corners. Each gives the make target that makes it, the commit it ran on and what it printed. The pop runs on mismatch, with a stage1 offset and with EN falling at a 20 Hz peak take the output stage and both floor amplifiers from their extraction, as CI now does. The crossings and the stress table take the output stage from its extraction and the floor amplifiers from their schematics, as CI did when they ran. The leg skew record was made on the earlier circuit, with the mirror-loaded stage2 and the first floor amplifiers, and has not been rerun on the folded-cascode stage2 and the rebuilt floor amplifiers. `make skew-run` now shifts the new stage2's leg sinks (32 and 48 µm at a 20 % skew) to 10 % and 30 %.

## Level shifter crossings

`make shifter-crossings` runs `benches/shifters.sp` on both shifters at the three corners and at the crossings of the next section. The table below was made when it covered the two supply crossings alone, and the crossings section holds all six. Delays run from the input's 50 % point to the output's 50 % point with 20 ns input edges. A flip figure of 1 means that the output switched both ways, and `up_absent` of 1 means that level_up's output stayed low while VDDD was absent.

| Case | Process, temperature, VDD, VDDD | up rise / fall (ns) | down rise / fall (ns) | up_flip | down_flip | up_absent |
|---|---|---|---|---|---|---|
| tt | tt, 27 °C, 1.8 V, 1.2 V | 4.5 / 10.6 | 2.3 / 2.6 | 1 | 1 | 1 |
| slow | ss, −20 °C, 1.7 V, 1.08 V | 7.4 / 15.3 | 4.0 / 3.5 | 1 | 1 | 1 |
| fast | ff, 85 °C, 1.9 V, 1.32 V | 2.1 / 7.3 | 1.6 / 2.1 | 1 | 1 | 1 |
| cold crossing | ss, −20 °C, 1.9 V, 1.08 V | 7.6 / 14.0 | 3.2 / 2.7 | 1 | 1 | 1 |
| hot crossing | ff, 85 °C, 1.7 V, 1.32 V | 1.9 / 8.2 | 1.9 / 2.4 | 1 | 1 | 1 |

At the cold crossing the input NMOS of level_up carries 58 µA against 5.96 µA for the latch PMOS and the pull-up together, a margin of 9.8.

## Crossings

`make crossings` runs each block's shortest bench once at the six crossings that the specification's ranges allow. The crossings are written as corners of a configuration of their own, `build/crossings/crossings.toml`, which includes `signoff/pocalm.toml`, so that the loop, floor_loop, buffer_loop and idle benches run through `signoff sim` on the same netlists as in CI. When the record below was made, CI took the output stage from its extraction and every other cell as a schematic with estimated wire loads. The target now takes all three drawn cells from their extraction, and it has not been rerun since. The shifters bench is not a signoff bench, so it runs in ngspice with the same case header as `make shifter-crossings`. The idle bench runs once on the nominal circuit, without mismatch. Every log is kept under `build/crossings/`. The target prints every figure and fails at the end if a run fails, a figure is missing, a shifter does not flip or signoff reports a missed row. It marks a floor loop gain under the 40 dB design target but does not fail on it.

| Case | Transistors | Temperature | VDD | VDDD | Passives (rppd, cap_cmim) |
|---|---|---|---|---|---|
| ss_cold_high | ss | −20 °C | 1.9 V | 1.08 V | wcs |
| ff_hot_low | ff | 85 °C | 1.7 V | 1.32 V | bcs |
| ss_hot | ss | 85 °C | 1.7 V | 1.08 V | wcs |
| ff_cold | ff | −20 °C | 1.9 V | 1.32 V | bcs |
| tt_wcs | tt | 27 °C | 1.8 V | 1.2 V | wcs |
| tt_bcs | tt | 27 °C | 1.8 V | 1.2 V | bcs |

The record below was made on the circuits of commit 25fd38f with the target of commit ce29a04, which changes only the make files. Every run completed, every row was met and the target exited 0. The floor loop table was rerun on commit 931bf31, with the floor amplifiers' clamp at 0.2 µA, through `signoff sim build/crossings/crossings.toml floor_loop` at all six crossings. The other tables have not been rerun on that commit.

The main loop must keep 55° with 16 Ω ∥ 100 pF (pm_load) and with 100 pF alone (pm_cap), and the buffer 45°.

| Case | pm_load (°) | ugf_load (MHz) | pm_cap (°) | ugf_cap (MHz) | pm_buffer (°) | buffer ugf (MHz) |
|---|---|---|---|---|---|---|
| ss_cold_high | 95.8 | 0.495 | 98.5 | 1.65 | 59.8 | 5.64 |
| ff_hot_low | 99.2 | 0.286 | 88.9 | 1.16 | 59.9 | 3.24 |
| ss_hot | 94.7 | 0.373 | 96.9 | 1.20 | 65.0 | 3.30 |
| ff_cold | 81.2 | 0.604 | 90.1 | 1.54 | 62.0 | 5.47 |
| tt_wcs | 104.0 | 0.334 | 98.2 | 1.39 | 63.0 | 4.56 |
| tt_bcs | 91.8 | 0.417 | 89.3 | 1.35 | 62.4 | 4.09 |

With 100 pF alone the loop crosses over above the plan's 1.2 MHz at four crossings, and its margin stays at 88.9° or more.

Each floor loop must keep 45°, taken as the lower of the loop at the idle point and the loop carrying 2 mA. The idle gain is the loop gain at the idle point, against the 40 dB design target.

| Case | pm_floor_p (°) | pm_floor_n (°) | idle gain p (dB) | idle gain n (dB) |
|---|---|---|---|---|
| ss_cold_high | 107.8 | 103.7 | 60.1 | 57.2 |
| ff_hot_low | 106.3 | 102.3 | 51.3 | 52.3 |
| ss_hot | 110.4 | 101.9 | 52.9 | 52.8 |
| ff_cold | 104.8 | 101.6 | 55.5 | 56.9 |
| tt_wcs | 108.6 | 103.5 | 58.9 | 55.0 |
| tt_bcs | 105.7 | 102.5 | 55.1 | 54.5 |

Before the clamp was set at 0.2 µA, the PMOS loop's idle gain was 36.4 dB at ff_hot_low, 43.5 dB at tt_bcs and 43.9 dB at ss_hot, because the idle NMOS loop's pull-up still carried over 1 µA there and opposed it through the main loop. The loops carrying 2 mA keep 70 to 77 dB at every crossing.

The standing current iq must stay between 0.4 and 1.0 mA. Signoff judged the power row at every crossing, although the specification names 1.8 V, 27 °C and typical transistors, which only tt_wcs and tt_bcs share.

| Case | iq (mA) | I(MP) (mA) | I(MN) (mA) | power (mW) | offset (mV) |
|---|---|---|---|---|---|
| ss_cold_high | 0.591 | 0.617 | 0.591 | 2.72 | 0.38 |
| ff_hot_low | 0.611 | 0.627 | 0.611 | 2.50 | 0.22 |
| ss_hot | 0.620 | 0.640 | 0.620 | 2.48 | 0.29 |
| ff_cold | 0.612 | 0.639 | 0.612 | 2.83 | 0.39 |
| tt_wcs | 0.602 | 0.621 | 0.602 | 2.61 | 0.27 |
| tt_bcs | 0.602 | 0.619 | 0.602 | 2.61 | 0.24 |

Both shifters flipped both ways at every crossing, and level_up's output stayed low while VDDD was absent.

| Case | up rise / fall (ns) | down rise / fall (ns) | up_flip | down_flip | up_absent |
|---|---|---|---|---|---|
| ss_cold_high | 7.6 / 14.0 | 3.2 / 2.7 | 1 | 1 | 1 |
| ff_hot_low | 1.9 / 8.2 | 1.9 / 2.4 | 1 | 1 | 1 |
| ss_hot | 7.1 / 15.4 | 4.0 / 3.1 | 1 | 1 | 1 |
| ff_cold | 2.3 / 6.9 | 1.1 / 2.3 | 1 | 1 | 1 |
| tt_wcs | 4.6 / 10.8 | 2.4 / 2.6 | 1 | 1 | 1 |
| tt_bcs | 4.5 / 10.3 | 2.2 / 2.5 | 1 | 1 | 1 |

## Leg skew shifted by 6σ

`make skew-run` copies the netlists, moves stage2's leg sinks by 2 µA, about 6σ of a leg's mismatch from the kit's Pelgrom coefficients (7 mV·µm for the sinks, 4.5 mV·µm for the sources), and runs the idle bench without mismatch. Toward means both skews fall from 15 % to 5 %, away means both rise to 25 %.

| Case | tt iq (mA) | slow iq (mA) | fast iq (mA) |
|---|---|---|---|
| toward, 5 % skew | 0.600 | 0.549 | 1.015 |
| away, 25 % skew | 0.593 | 0.541 | 0.687 |

Both gates stay under control in every case, so the sign of the skew holds at 6σ. The target exits non-zero because of the miss below. The toward case at the fast corner misses the 1.0 mA limit by 1.5 %, because the floor amplifiers' output devices still conduct a little at the lowest swing of their Miller nodes, and with only 1 µA of skew left that current holds both devices above the floor.

## Whole bench on mismatch samples

`make pop-mismatch` runs the whole bench at tt on the nominal circuit and five fixed-seed mismatch samples, two at a time. It last ran on commit 1027797 (floor amplifiers extracted, circuits as in commit 59d5bbb).

| Figure | Nominal | Samples 1 to 4 |
|---|---|---|
| gain error (dB) | −0.00005 | −0.0041 to 0.0028 |
| settle_ms | 0.780 | 0.780 to 0.789 |
| largest 20 µs step in wake (mV) | 5.09 | 5.01 to 5.12 |
| largest 20 µs step in power-down (mV) | 4.65 | 4.56 to 4.90 |
| floor_p_ma, floor_n_ma | 0.579, 0.600 | 0.546 to 0.631, 0.563 to 0.646 |
| floor_p_start, floor_n_start | 1, 1 | 1, 1 in every sample |

Every step that ran stays under the 10 mV limit. Sample 5 stopped with 'timestep too small' at 2.979 ms, the instant EN falls, so its power-down was not simulated and the target exits with a failure. The stop has the form of the solver failures traced in `doc/failures.md`, where ngspice retries a rejected step from the rejected solution of the kit's OSDI models, and it is kept as a failed case.

## Pop with a stage1 offset, and EN falling at a 20 Hz peak

`make pop-offset-3sigma` runs the whole bench at tt with 0.5 mV in series with stage1's non-inverting input, each sign in turn, and `make pop-en-fall-20hz` runs it with a 20 Hz, 1 Vpp tone and EN falling at its first peak. Both ran on the circuits of commit 59d5bbb (floor amplifiers extracted), the 20 Hz case from the same circuits at commit 1297085, which only passes the sleep delay into the bench's parameters.

| Case | Wake step (mV) | Power-down step (mV) | settle_ms | Pop row |
|---|---|---|---|---|
| +0.5 mV at stage1 | 5.22 | 4.76 | 0.780 | met |
| −0.5 mV at stage1 | 4.96 | 4.54 | 0.780 | met |
| EN falls at a 20 Hz, 1 Vpp peak | 5.09 | 61.97 | 0.780 | missed |

With EN falling at the tone's peak, OUT sits 0.52 V below the common when the power-down starts. It holds there for 400 µs, then the mute shunt fades the held input in about 250 µs, and OUT is within 15 mV of the common 800 µs after EN fell. That fade moves OUT by 62 mV in 20 µs. Any power-down that returns a held 0.5 V within the plan's 400 µs moves OUT by at least 25 mV in some 20 µs, so this case needs a fade of well over 1 ms shaped in conductance, not only a slower ramp. It stays listed in `signoff/pending`.

## EN low for 50 µs

`make whole-en-low` runs the whole bench at tt with EN low for 50 µs, from 2.979 to 3.029 ms, after the tone. It prints the largest 20 µs step from EN's fall to the end, the second wake's READY and settling from EN's return, and the time ASLEEP takes to rise after EN falls. It ran on commit 3cd3750 (wake cell with its ASLEEP detector, sequencer at 100 kHz, floor amplifiers and output stage extracted), with the bench of that commit, which ran to a fixed 10.53 ms. The bench now stops 300 µs after READY rises again. The run used 1345 CPU seconds.

| Figure | Value |
|---|---|
| largest 20 µs step from EN's fall (mV) | 5.09 |
| READY again, from EN's return (ms) | 1.826 |
| settling within 5 mV, from EN's return (ms) | 1.826 |
| ASLEEP after EN falls (ms) | 1.165 |

The power-down carried on through the 50 µs pulse. The shunt faded OUT from −19.9 mV to the common between 3.6 and 3.9 ms, ASLEEP rose at 4.145 ms, the sequencer then woke the driver, and READY rose at 4.855 ms with OUT back at −19.9 mV. No step exceeded the 10 mV limit and nothing stuck, but the settling from EN's return is 1.83 ms, over the 1 ms wake limit, which holds only after a full power-down. At tt the least EN-low time after which the 1 ms wake holds is therefore 1.17 ms, the time ASLEEP takes to rise, with the present fast fade. A slower power-down fade will lengthen it.

## Input pair stress by state

`signoff sim signoff/pocalm.toml stress --corner C --samples 0 --at state=S` ran the stress bench once for each state at each corner, on the circuits of commit d4d4183. Every run completed and every figure is within the 1.2 V limit. The table gives the largest voltage across any terminal pair of the sg13_lv input pair, the pair and the time.

| State | tt (V) | slow (V) | fast (V) |
|---|---|---|---|
| 1 | 0.961, fa to tail at 0.124 ms | 1.124, fb to tail at 0.123 ms | 0.854, fa to tail at 0.124 ms |
| 2 | 0.977, fa to tail at 2.652 ms | 1.081, fb to tail at 3.194 ms | 0.877, fa to tail at 2.618 ms |
| 3 | 0.961, fa to tail at 0.124 ms | 1.124, fb to tail at 0.123 ms | 0.854, fa to tail at 0.124 ms |

States 1 and 3 share the VDD ramp and the clocked wake, and their worst point is the same, 3 to 4 µs after EN rises, when the tail reaches 1.36 V (tt) to 1.48 V (slow) while one folding node is still near 0.4 V. After 1 ms, through the tone, the reset at the tone peak, EN low and EN high with CLK stopped, the pair stays within 0.79 V at tt and 0.88 V at slow. In state 2 the worst point at tt and fast is the positive output peak of the 2 Vpp tone, where OUT clips at 1.65 V (tt) and 1.74 V (fast) and fa falls to 0.37 V. At the slow corner it is the end of the negative step overload. IN steps back up by 0.8 V faster than OUT can follow from 1.54 V, so inn rises to 1.2 V, and fb falls to 0.40 V under a 1.48 V tail.

State 4, the power-down after RST_N and EN fall at the tone's first peak, run until asleep, was run once at tt on commit 42c62f4 through the clocked wake at 100 kHz. The pair stayed within 0.951 V, fa to tail at 0.146 ms, in the wake as in state 1, and the driver was asleep 1.109 ms after EN fell. The run used 571 CPU seconds. State 3 ran at tt on commit 2125c5e. It gave the same 0.951 V in the wake, and with EN back high at 1.7 ms and CLK stopped the driver stayed down and was asleep 0.872 ms after EN fell, in 858 CPU seconds. State 1 at 100 kHz and every state at slow and fast have not been run on the new bench.

## Model bench and model records

The model, `model/pocalm_model.sv`, is the four-state nested-Miller model of "Design of Three-Stage Class-AB 16 Ω Headphone Drivers" (S. Dey, IIT Madras, 2009), chapter 4, with the inverter's resistors, Cf and the 16 Ω ∥ 100 pF load around it. The model bench (`signoff sim signoff/pocalm.toml model --corner C`) takes its parameters from the awake driver at that corner. It cuts the core at the pins of stage1, stage2, the output stage and the compensation, steps a source at each pin by ±1 mV for gm and gds, reads each pin's admittance at 1 MHz for its capacitance, sweeps both gates together into 16 Ω for the output nonlinearity (a seventh-order fit where OUT stays within 0.7 V), and reads the feedback cell on its own. The floor amplifiers are not in the model. Their loops take about 10 dB of the transistors' open-loop gain at audio frequencies, and at 1 MHz floor_n presents about −j0.24 mS at gn, which the model leaves out.

The open loop of both is the gain from stage1's differential input (its two pins) to OUT, inside the closed inverter with 16 Ω ∥ 100 pF. The transistors' comes from an AC analysis and the model's from 1 mV sine injections at 17 frequencies from 10 kHz to 32 MHz, read by correlation over whole periods in Icarus. The unity-gain frequency is the last downward crossing of 0 dB, and the margin is 180° plus the phase unwrapped from its low-frequency value. `ugf_err_pct` is the absolute difference of the two unity-gain frequencies as a share of the transistors'. The runs below were made by `make model-records` on commit ed9eb53 (model sources of commit ac00bb1), with the output stage and both floor amplifiers from their extraction and every other cell from its schematic. An earlier record on commit f96b3a7, before the stage1 pair was widened, gave 9.30, 4.70 and 16.35 %.

| Corner | ugf_model (MHz) | ugf_transistor (MHz) | ugf_err_pct | pm_model (°) | pm_transistor (°) | model_ugf row |
|---|---|---|---|---|---|---|
| tt | 6.278 | 6.837 | 8.19 | 87.6 | 35.5 | met |
| slow | 8.122 | 8.514 | 4.61 | 84.5 | 27.3 | met |
| fast | 4.587 | 5.374 | 14.64 | 90.2 | 44.6 | met |

The margins do not agree. The transistors' open loop dips to about 0 dB near 1.8 MHz and rises to +10 dB near 2.5 MHz before its last crossing, which fits a resonance of the floor_n loop's output with the gate node, and the model has no such term. The margin here is that of the amplifier's open loop, not of the inverter's loop gain, which the loop bench measures.

The planted fault `tests/faults/long_stage1_cascodes.patch` draws stage1's folding cascodes 5 µm long. On a patched copy under `build/fault_copy` the model bench gave 24.50 % at tt (missed), 13.34 % at slow (met) and 38.82 % at fast (missed), on commit f96b3a7.

### Distortion

`make model-thd` runs the model bench at tt, then plays each tone through the model with those parameters on a step that divides the period into a whole multiple of 8192 samples (at most 20 ns). THD is the residual after the mean and the fundamental over one whole period, summed about the previous period's fundamental, so it holds every harmonic that the step resolves. The figure to 24 kHz sums the harmonics of the 8192 samples. The amplitude sweep is also written to `build/model_thd_amplitude.csv` (vpp, thd_db). These records ran on commit ed9eb53 with the parameters of the tt run above (model sources of commit ac00bb1). Every case completed. A first run on commit f96b3a7 took the residual from one period's plain sum of squares, which rounds near −140 dB, and failed at 50 and 200 Hz for that reason, so the residual is now summed about the previous period's fundamental.

| Vpp at 1093.75 Hz | 0.1 | 0.2 | 0.4 | 0.6 | 0.8 | 1.0 | 1.2 | 1.3 | 1.4 |
|---|---|---|---|---|---|---|---|---|---|
| THD (dB) | −131.2 | −125.8 | −122.0 | −120.2 | −118.9 | −118.0 | −117.2 | −116.7 | −103.1 |
| THD to 24 kHz (dB) | −131.2 | −125.8 | −122.1 | −120.4 | −119.5 | −119.0 | −118.7 | −118.4 | −117.6 |

| Frequency at 1 Vpp (Hz) | 20 | 50 | 100 | 200 | 500 | 1000 | 2000 | 5000 | 10000 | 20000 |
|---|---|---|---|---|---|---|---|---|---|---|
| THD (dB) | −164.4 | −160.4 | −154.4 | −145.7 | −131.3 | −119.5 | −107.5 | −91.6 | −79.5 | −67.5 |
| THD to 24 kHz (dB) | −164.4 | −160.4 | −154.4 | −145.7 | −131.3 | −120.3 | −110.9 | −104.5 | −114.2 | no harmonic |

These figures are the model's and far below the transistors' −72.6 dB at 1 Vpp (thd bench), because the transistors' distortion comes from the floor amplifiers handing the skew current over at each zero crossing, and the model has no floor loops. The model's own distortion comes from the fitted output stage, whose incremental gm dips about 3 % just below rest and rises by 17 % and 56 % 0.1 V to either side, and the loop suppresses it by its gain at each harmonic. At 1.4 Vpp the gate reaches the end of the fitted range. The 10 kHz figure does not move when the step falls from 12.2 to 3.05 ns.

### Wake and power-down

`make model-wake` runs `rtl/sequencer.sv` around the model in Icarus at each corner, with that corner's parameters from the model bench above, on commit ed9eb53 (model sources of commit ac00bb1). CLK is 100 kHz, IN rests 20 mV above the common, and EN rises, falls after the wake and the run continues until the model is asleep. The step is the largest max − min of vout over any 20 µs window on the model's points, and the settling time runs from EN until vout stays within 5 mV of its mean over the last 50 µs before EN falls, and no earlier than READY.

| Corner | Wake step (mV) | Power-down step (mV) | READY from EN (ms) | Settling from EN (ms) | Supply current at the end (µA) |
|---|---|---|---|---|---|
| tt | 7.11 | 0.20 | 0.715 | 0.715 | 0 |
| slow | 7.15 | 0.30 | 0.715 | 0.715 | 0 |
| fast | 7.07 | 0.20 | 0.715 | 0.715 | 0 |

The model's ramps are the design's nominal times at every corner (floor 150 µs, hold fade 130 µs, clamp 50 µs, unmute fade 250 µs), and its power-down follows the planned timing (a 2 ms fade that moves OUT evenly, ASLEEP 3 ms after EN falls). They are not measured from the core, so the timing is the same at every corner. The wake step is the unmute of the 20 mV rest through a shunt whose conductance is exponential in its gate ramp. The transistors' whole bench gives 5.09 mV at tt, and their power-down still uses a fade of about 250 µs.

## CPU time by bench in CI

The clean-clone CI run of commit a66baab took 3085 s on 8 cores. The transient analysis time that ngspice reports in each run's log, summed over the runs of each bench, is given beside the budget of the architecture's Verification section. The AC benches, the model, the sequencer and the drawn cells' configurations are not counted here.

| Bench | Runs | CPU minutes | Budget (CPU minutes) |
|---|---|---|---|
| stress | 12 | 131.9 | 60 |
| pop_signal | 6 | 50.7 | 24 |
| idle | 93 | 35.5 | 14 |
| whole | 3 | 26.8 | 18 |
| pd | 1 (fast) | 10.7 | 15 |

Stress and pop_signal set the CI time. Every clocked stress state repeats the whole wake, and each state's run through the driver takes 5.5 to 14 minutes.
