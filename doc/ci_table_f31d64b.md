<!-- Copied unchanged from signoff run signoff/pocalm.toml in the clean-clone CI run of commit f31d64b (spec/table.md). signoff labels every row "on the schematic"; the output stage and both floor amplifiers were simulated from their extraction. -->
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| closed-loop gain error at 1093.75 Hz after the sequencer wakes the driver, typical corner alone | at least -0.1, at most 0.1 | -3.8067e-05 | dB | tt | -3.8067e-05 | -3.8067e-05 | met on the schematic |
| closed-loop gain error at 1093.75 Hz after the sequencer wakes the driver | at least -0.1, at most 0.1 | -0.00011953 | dB | fast | -0.00011953 | -3.09e-05 | met on the schematic |
| THD at 1093.75 Hz, 1 Vpp into 16 ohm \|\| 100 pF | at most -70 | -72.478 | dB | slow | -72.614 | -72.478 | met on the schematic |
| THD at 1 Vpp, typical | at most -80 | -72.614 | dB | tt | -72.614 | -72.614 | missed on the schematic (stretch) |
| THD at 1.4 Vpp, typical | at most -60 | -76.169 | dB | tt vpp=1.4 | -76.169 | -76.169 | met on the schematic (stretch) |
| phase margin of the inverter loop with 16 ohm \|\| 100 pF | at least 55 | 74.554 | deg | slow | 74.554 | 103.05 | met on the schematic |
| phase margin of the inverter loop with 100 pF alone | at least 55 | 85.326 | deg | fast | 85.326 | 94.239 | met on the schematic |
| phase margin of the PMOS floor loop | at least 45 | 102.37 | deg | fast | 102.37 | 104.45 | met on the schematic |
| phase margin of the NMOS floor loop | at least 45 | 97.916 | deg | slow | 97.916 | 99.506 | met on the schematic |
| phase margin of the common buffer | at least 45 | 59.693 | deg | slow | 59.693 | 63.695 | met on the schematic |
| the PMOS floor loop reaches its floor from power-down (1 = yes) | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| the NMOS floor loop reaches its floor from power-down (1 = yes) | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| input-referred noise from 20 Hz to 24 kHz with both resistors and the buffer, at 85 C | at most 6 | 5.8551 | uVrms | tt temp=85 | 5.8551 | 5.8551 | met on the schematic |
| output-stage quiescent current | at least 0.4, at most 1 | 0.6025 | mA | tt | 0.6025 | 0.62179 | met on the schematic |
| output-stage quiescent current across mismatch | at least 0.4, at most 1 | 0.54998 | mA | tt sample 12 | 0.54998 | 0.71425 | met on the schematic |
| quiescent power at 1.8 V, 27 C | at most 4.5 | 2.6129 | mW | tt | 2.6129 | 2.6129 | met on the schematic |
| untrimmed output offset from the headset common, reported across mismatch | at least -10, at most 10 | 0.94608 | mV | tt, 3sigma of 30 samples | -0.36702 | 0.94608 | met on the schematic (stretch) |
| power-down supply current at 85 C | at most 1 | 0.037423 | uA | fast | 0.037423 | 0.037423 | met on the schematic |
| time from enable until the output stays within 5 mV of its final value | at most 1 | 0.82352 | ms | slow | 0.76153 | 0.82352 | met on the schematic |
| largest output change in any 20 us during wake or power-down | at most 10 | 5.7223 | mV | slow | 4.7042 | 5.7223 | met on the schematic |
| largest voltage across any terminal pair of the sg13_lv input pair in any state | at most 1.2 | 1.1668 | V | slow state=1 | 0.83724 | 1.1668 | met on the schematic |
| open-loop unity-gain frequency of the model against the transistors | at most 20 | 14.642 | % | fast | 4.6078 | 14.642 | met on the schematic |
| failures of the sequencer's self-checking bench around the model | at most 0 | 0 |  | tt | 0 | 0 | met |
| unknown sequencer outputs after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| routing violations of the sequencer in the stock flow | at most 0 | 0 |  | tt | 0 | 0 | met |
| worst setup or hold slack at the slow library with a 5% derate | at least 0 | 0.348 | ns | tt | 0.348 | 0.348 | met |
| worst setup or hold slack at the fast library with a 5% derate | at least 0 | 0.113 | ns | tt | 0.113 | 0.113 | met |
