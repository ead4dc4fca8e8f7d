# Recorded runs

These runs are too long for CI or sit outside its corners. Each gives the make target that makes it and what it printed. All are on the schematics with estimated wire loads. The leg skew and mismatch records below were made on the earlier circuit, with the mirror-loaded stage2 and the first floor amplifiers, and have not been rerun on the folded-cascode stage2 and the rebuilt floor amplifiers. `make skew-run` now shifts the new stage2's leg sinks (32 and 48 µm at a 20 % skew) to 10 % and 30 %.

## Level shifter crossings

`make shifter-crossings` runs `benches/shifters.sp` on both shifters at the three corners and at the two crossings that the supply ranges allow. Delays run from the input's 50 % point to the output's 50 % point with 20 ns input edges. A flip figure of 1 means that the output switched both ways, and `up_absent` of 1 means that level_up's output stayed low while VDDD was absent.

| Case | Process, temperature, VDD, VDDD | up rise / fall (ns) | down rise / fall (ns) | up_flip | down_flip | up_absent |
|---|---|---|---|---|---|---|
| tt | tt, 27 °C, 1.8 V, 1.2 V | 4.5 / 10.6 | 2.3 / 2.6 | 1 | 1 | 1 |
| slow | ss, −20 °C, 1.7 V, 1.08 V | 7.4 / 15.3 | 4.0 / 3.5 | 1 | 1 | 1 |
| fast | ff, 85 °C, 1.9 V, 1.32 V | 2.1 / 7.3 | 1.6 / 2.1 | 1 | 1 | 1 |
| cold crossing | ss, −20 °C, 1.9 V, 1.08 V | 7.6 / 14.0 | 3.2 / 2.7 | 1 | 1 | 1 |
| hot crossing | ff, 85 °C, 1.7 V, 1.32 V | 1.9 / 8.2 | 1.9 / 2.4 | 1 | 1 | 1 |

At the cold crossing the input NMOS of level_up carries 58 µA against 5.96 µA for the latch PMOS and the pull-up together, a margin of 9.8.

## Leg skew shifted by 6σ

`make skew-run` copies the netlists, moves stage2's leg sinks by 2 µA, about 6σ of a leg's mismatch from the kit's Pelgrom coefficients (7 mV·µm for the sinks, 4.5 mV·µm for the sources), and runs the idle bench without mismatch. Toward means both skews fall from 15 % to 5 %, away means both rise to 25 %.

| Case | tt iq (mA) | slow iq (mA) | fast iq (mA) |
|---|---|---|---|
| toward, 5 % skew | 0.600 | 0.549 | 1.015 |
| away, 25 % skew | 0.593 | 0.541 | 0.687 |

Both gates stay under control in every case, so the sign of the skew holds at 6σ. The target exits non-zero because of the miss below. The toward case at the fast corner misses the 1.0 mA limit by 1.5 %, because the floor amplifiers' output devices still conduct a little at the lowest swing of their Miller nodes, and with only 1 µA of skew left that current holds both devices above the floor.

## Whole bench on mismatch samples

`make pop-mismatch` runs the whole bench at tt on the nominal circuit and five fixed-seed mismatch samples. This record was made before the Cm1 nulling resistor went from 2.6 to 5.2 kΩ.

| Figure | Nominal | Five samples |
|---|---|---|
| gain error (dB) | −0.0002 | −0.013 to 0.006 |
| settle_ms | 0.64 | 0.62 to 0.73 |
| largest 20 µs step in wake (mV) | 51.2 | 49.3 to 61.3 |
| largest 20 µs step in power-down (mV) | 6.7 | 3.2 to 8.3 |
| floor_p_start, floor_n_start | 1, 1 | 1, 1 in every sample |

The wake step misses the 10 mV limit in every sample. It comes from the release of the output-gate parks at floor_en, where gp falls by about 0.7 V within a microsecond and MP conducts briefly, and it is listed as open. The power-down steps stay under the limit in every sample.
