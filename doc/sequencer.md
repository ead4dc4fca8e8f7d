# Sequencer bench and flow

The sequencer (`rtl/sequencer.sv`) wakes the driver in clocked steps and clears at once on EN or RST_N low. Two command benches in `signoff/pocalm.toml` judge it. The seq bench runs it in Icarus around the driver model, and the seq_flow script takes it through the kit's stock OpenROAD flow to a routed block and times it. Both are logic benches with no corner, so their rows sit at tt.

You run them with:

    make seq-bench
    make seq-flow

or through signoff, which keeps each run in its own folder under `build/signoff/`:

    signoff sim signoff/pocalm.toml seq --corner tt
    signoff sim signoff/pocalm.toml seq_flow --corner tt

## The seq bench

`benches/seq_tb.sv` compiles with `rtl/sequencer.sv` and `model/pocalm_model.sv`, with `-I model` so that the model reads its committed tt parameters. The make variable `SEQ_MODEL` names another file with the same ports, and its folder is then searched for includes. The bench drives the model's `wake` from EN through a 1 ns delay, as the analog core's own level shifter does, and passes the model's floor flags back to the sequencer through gates that the bench can hold low. It prints each check as it runs, then `failures = N` (every failed check) and `unknown_outputs = N`. The make target fails when Icarus fails or a figure is missing. A watchdog stops the run with no figures if it passes 60 ms of simulated time.

| Test | What must hold |
|---|---|
| reset | every sequencer output and both floor flags are known and low, and the model draws under 1 µA |
| wake, four times | bias_en two to three clocks after EN, floor_en 20 clocks later, both flags 50 to 500 µs after floor_en, handover 17 to 18 clocks after the later flag, unclamp 160, unmute 50 and READY 400 clocks apart, READY within 1 ms, the output at the common until unmute, then a gain of −1 within 5 % and 0.7 to 2.8 mA of standing supply current (the supply current less the load current that VDD sources) |
| power-down by EN or RST_N | every sequencer output clears at once and stays low, the output is at the common when the first floor flag falls, no output step over 50 mV in 1 µs, and after 2 ms both flags are low, the output is at the common and the supply current is under 1 µA |
| RST_N low at the peak of a 1 Vpp tone | as for power-down, then a wake from the release of RST_N |
| clock stopped while awake, then EN low | as for power-down, with the clock still stopped |
| EN high with the clock stopped | for 2 ms no sequencer output, flag or supply current moves, and the output stays within 1 mV, then the clock restarts into a full wake |
| EN glitches of 0.3, 0.6 and 1.6 µs | no output moves, including the 1.6 µs glitch that spans two clock edges |
| ready_p or ready_n held low | no step past floor_en through 2000 clocks and for 300 clocks after the flag is released, the output at the common and READY low throughout |
| ready_n released 25 clocks before the timeout | handover 17 to 18 clocks after the release, then awake |

The output must stay within 10 mV of the common while muted, which is the pop limit, and under 1 µA asleep, which is the power-down current limit. `unknown_outputs` counts every change into X or Z of the six sequencer outputs and the two floor flags, and every time the model's output becomes not-a-number, from 1 µs after the first reset to the end of the run. Note that EN low clears the sequencer as well as lowering `wake`, so the bench cannot show that `wake` alone powers the model down.

The planted fault `tests/faults/enable_one_flop.patch` loads the EN synchroniser's second stage with a constant. At commit 0fd081e, on copies of the project around a behavioural stand-in of the model with the same ports, the bench printed `failures = 5` with it (bias_en a clock early in each of the four wakes, and the 1.6 µs glitch starting a wake) and `failures = 0` without it. `signoff run --only faults` on a configuration of the seq bench and its row alone, around the same stand-in, found the fault caught by seq_bench with 5 failures. The model itself is not in the project yet, so both seq rows and the fault are still listed in `signoff/pending`.

## The seq_flow script

`flow/seq_flow.sh` runs the stock flow (`$FLOW_HOME`, platform ihp-sg13g2) on one core up to its final report, in `$SIGNOFF_DIR/orfs` or `build/seq_flow/orfs`. Yosys reads the SystemVerilog with its built-in read_slang. The script then times the routed block in OpenROAD with one library loaded at a time, reading the flow's `6_final.odb`, its extraction `6_final.spef` and `flow/constraint.sdc`, and `flow/seq_report.py` prints the figures from those logs and the router's report.

| Setting | Value |
|---|---|
| clock | CLK at 1 MHz, 0.2 ns setup and 0.05 ns hold uncertainty |
| port budgets | 300 ns (30 % of the period) at most and 0 ns at least on every input and output, counted from the registers' mean clock arrival |
| ports | inputs driven by sg13g2_buf_4, outputs loaded with 10 fF |
| derate | 5 %, early and late, on cells and nets |
| libraries | sg13g2_stdcell_slow_1p08V_125C and sg13g2_stdcell_fast_1p32V_m40C, repaired together (CORNERS = slow fast) with 0.1 ns setup and hold margins |
| timing repair | after the clock tree, with the SDC sourced again so that the port budgets follow the tree |
| clock tree | clusters of 8 at most, buffers every 100 µm |
| floorplan | 30 % core utilisation, 0.6 placement density, tracks on the cells' 0.48 by 0.42 µm grid, 0.3 routing layer adjustment |
| fill | sg13g2_fill_1 and sg13g2_fill_2 only, placed ahead of detailed routing |

| Figure | Definition |
|---|---|
| violations | entries in the router's DRC report, which must equal the last count in the router's log |
| slack_slow_ns, slack_fast_ns | the worst of the setup and hold slack at that library, recovery and removal included, from `report_worst_slack` |

A missing report, a missing slack or library line, a time unit other than 1 ns, or any line of the DRC report that cannot be read fails the script. `tests/test_seq_report.py` tests the reader on the excerpts in `tests/cases/`.

At commit 0fd081e, `signoff sim signoff/pocalm.toml seq_flow --corner tt` gave 0 violations, 0.348 ns at the slow library and 0.113 ns at the fast one, in 92 s on one core. Both worst paths are the removal check from RST_N through the reset gate into the ready_p synchroniser. The block holds 148 cells in 3104 µm² at 34 % utilisation. The flow had 5 hold misses to repair after the clock tree.

Parasitics come from the flow's own extraction with the platform's single set of rules, so both libraries are timed on the same nominal wires. The flow's KLayout DRC and LVS are not run, and the flow's `make lvs` fails as installed.
