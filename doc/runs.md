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

`make crossings` runs each block's shortest bench once at the six crossings that the specification's ranges allow. The crossings are written as corners of a configuration of their own, `build/crossings/crossings.toml`, which includes `signoff/pocalm.toml`, so that the loop, floor_loop, buffer_loop and idle benches run through `signoff sim` on the same netlists as in CI: the output stage from its extraction, every other cell as a schematic with estimated wire loads. The shifters bench is not a signoff bench, so it runs in ngspice with the same case header as `make shifter-crossings`. The idle bench runs once on the nominal circuit, without mismatch. Every log is kept under `build/crossings/`. The target prints every figure and fails at the end if a run fails, a figure is missing, a shifter does not flip or signoff reports a missed row. It marks a floor loop gain under the 40 dB design target but does not fail on it.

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

## Input pair stress by state

`signoff sim signoff/pocalm.toml stress --corner C --samples 0 --at state=S` ran the stress bench once for each state at each corner, on the circuits of commit d4d4183. Every run completed and every figure is within the 1.2 V limit. The table gives the largest voltage across any terminal pair of the sg13_lv input pair, the pair and the time.

| State | tt (V) | slow (V) | fast (V) |
|---|---|---|---|
| 1 | 0.961, fa to tail at 0.124 ms | 1.124, fb to tail at 0.123 ms | 0.854, fa to tail at 0.124 ms |
| 2 | 0.977, fa to tail at 2.652 ms | 1.081, fb to tail at 3.194 ms | 0.877, fa to tail at 2.618 ms |
| 3 | 0.961, fa to tail at 0.124 ms | 1.124, fb to tail at 0.123 ms | 0.854, fa to tail at 0.124 ms |

States 1 and 3 share the VDD ramp and the clocked wake, and their worst point is the same, 3 to 4 µs after EN rises, when the tail reaches 1.36 V (tt) to 1.48 V (slow) while one folding node is still near 0.4 V. After 1 ms, through the tone, the reset at the tone peak, EN low and EN high with CLK stopped, the pair stays within 0.79 V at tt and 0.88 V at slow. In state 2 the worst point at tt and fast is the positive output peak of the 2 Vpp tone, where OUT clips at 1.65 V (tt) and 1.74 V (fast) and fa falls to 0.37 V. At the slow corner it is the end of the negative step overload. IN steps back up by 0.8 V faster than OUT can follow from 1.54 V, so inn rises to 1.2 V, and fb falls to 0.40 V under a 1.48 V tail.
