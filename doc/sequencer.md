# Sequencer

The sequencer (`rtl/sequencer.sv`) is a small state machine in the VDDD domain that wakes the driver in clocked steps. It runs from CLK at 100 kHz, so every count below is a multiple of 10 µs. EN low or RST_N low clears every flop at once without a clock, and the analog core then powers itself down on its own ramps, so neither a stopped clock nor the sequencer can hold the driver awake. A new wake starts only once the analog core reports ASLEEP.

## Ports

| Port | Direction | Function |
|---|---|---|
| clk | input | CLK, 100 kHz |
| rst_n | input | asynchronous reset, active low |
| en | input | EN, asynchronous |
| ready_p, ready_n | input | floor loop flags from the analog core, asynchronous |
| asleep | input | ASLEEP from the analog core, high once every bias branch is released, asynchronous |
| bias_en, floor_en, handover, unclamp, unmute | output | wake steps to the analog core through level_up |
| ready | output | READY |

EN, ASLEEP, ready_p and ready_n each pass a two-flop synchroniser. The inputs are declared in this order because d_cosim maps ports by their order in the module.

## Wake

A wake starts from the off state while the synchronised EN and ASLEEP are both high. Each step raises one output and keeps the ones before it high.

| Step | Starts | Output raised | Count | Time |
|---|---|---|---|---|
| bias | EN and ASLEEP high through the synchroniser | bias_en | 2 to 3 clocks after the later of the two | 20 to 30 µs |
| floor | after bias | floor_en | FLOOR_DELAY = 2 | 20 µs |
| ready filter | both floor flags high, through the synchroniser | | READY_FILTER = 2, both flags held | 20 µs |
| hand-over | after the filter | handover | HANDOVER_TIME = 16 | 160 µs |
| unclamp | after the hand-over | unclamp | CLAMP_RELEASE = 5 | 50 µs |
| unmute | after unclamp | unmute | FADE = 30 | 300 µs |
| awake | after the FADE count | ready | | |
| timeout | no filter finished within READY_TIMEOUT = 200 clocks of floor_en | | 200 | 2 ms |

The timeout leaves the driver muted and clamped with READY low, and only EN low or RST_N low leaves it. A flag that drops for one clock restarts the filter. The hand-over therefore comes 3 to 4 clocks after the later flag rises. With the floor loops reporting 110 to 160 µs after floor_en, READY rises about 0.7 ms after EN around the model. The longest wake that the step counts allow at the slow corner is about 0.8 ms, inside the 1 ms that the specification gives for settling.

## Power-down and ASLEEP

EN low, RST_N low or a lost VDDD ends a wake at once. EN also reaches the analog ramps through its own level shifter, and the analog core then runs its power-down without the sequencer. The mute shunt fades back on in about 250 µs, the clamp closes, the gate holds ramp on, the floor references fall, the bias is released once the floor reference is under 5 %, and ASLEEP rises 0.99 to 1.37 ms after EN fell (0.992 ms at fast, 1.366 ms at slow; whole bench in the clean-clone CI run of commit a66baab, schematic with the output stage and floor amplifiers extracted). The model's power-down is slower, a 2 ms fade and ASLEEP at 3 ms.

If EN rises again while the power-down runs, the sequencer waits in the off state with every output low until ASLEEP rises, then starts a normal wake 2 to 3 clocks later. A short EN-low pulse (50 µs, for example) therefore gives a full power-down followed by a full wake. You must allow the whole power-down plus the wake from EN rising to READY in this case: READY rises 1.83 ms after EN returns on transistors at tt (`make whole-en-low`, commit 3cd3750), and about 3.7 ms after it around the model. The 1 ms wake limit runs from EN rising after a full power-down.

If ASLEEP never rises, the sequencer stays in the off state with READY low. It starts the wake as soon as ASLEEP rises, and no state needs a reset to leave.

## The seq bench

`benches/seq_tb.sv` runs the sequencer in Icarus around the driver model (`model/pocalm_model.sv` with its committed tt parameters). The model's `wake` input follows EN through a 1 ns delay, as the analog core's own level shifter does. The model's floor flags and ASLEEP go back to the sequencer through gates that the bench can hold low. The make variable `SEQ_MODEL` names another file with the same ports, and its folder is then searched for includes.

You run it with either of:

    make seq-bench
    signoff sim signoff/pocalm.toml seq --corner tt

It prints each check as it runs, then `failures = N` (every failed check) and `unknown_outputs = N`. The make target fails when Icarus fails or a figure is missing. A watchdog stops the run with no figures at 150 ms of simulated time.

| Test | What must hold |
|---|---|
| reset | every sequencer output, both floor flags and ASLEEP are known, the outputs and flags are low, and the model draws under 1 µA |
| wake | bias_en 2 to 3 clocks after EN, floor_en 2 clocks later, both flags 50 to 500 µs after floor_en, handover 3 to 4 clocks after the later flag, unclamp 16, unmute 5 and READY 30 clocks apart, READY within 1 ms, the output at the common until unmute, then a gain of −1 within 5 % and 0.7 to 2.8 mA of standing supply current (the supply current less the load current that VDD sources) |
| power-down by EN or RST_N | every sequencer output clears at once and stays low, the output is at the common when the first floor flag falls, no output step over 50 mV in 1 µs, ASLEEP 2 to 5 ms after the start (after a full wake) with the model under 1 µA, and 100 µs later the flags low, the output at the common and the supply under 1 µA |
| RST_N low at the peak of a 1 Vpp tone | as for power-down, then a wake from the release of RST_N |
| clock stopped while awake, then EN low | as for power-down, with the clock still stopped |
| EN high with the clock stopped | for 2 ms no sequencer output, flag or supply current moves, and the output stays within 1 mV, then the clock restarts into a full wake |
| EN glitches of 3, 6 and 16 µs | no output moves, including the 16 µs glitch that spans two clock edges |
| ready_p or ready_n held low | no step past floor_en through 200 clocks and for 300 clocks after the flag is released, the output at the common and READY low throughout |
| ready_n released 5 clocks before the timeout | handover 3 to 4 clocks after the release, then awake |
| EN low for 1 ms, then high before ASLEEP | the outputs stay low until ASLEEP, ASLEEP 2 to 5 ms after EN fell with the model under 1 µA, then a full wake timed from ASLEEP |
| EN low for 50 µs | as above, and the time from EN rising to READY is printed |
| ASLEEP held low with EN high | for 3 ms nothing moves and READY stays low, then a full wake timed from the release of ASLEEP |

The output must stay within 10 mV of the common while muted, which is the pop limit, and under 1 µA asleep, which is the power-down current limit. `unknown_outputs` counts every change into X or Z of the six sequencer outputs, the two floor flags and ASLEEP, and every time the model's output becomes not-a-number, from 1 µs after the first reset to the end of the run. Note that EN low clears the sequencer as well as lowering `wake`, so the bench cannot show that `wake` alone powers the model down.

The model's power-down takes its times from two parameters of the design, T_SLEEP_FADE_US (2 ms, the shunt's fade) and T_SLEEP_US (3 ms, from EN low to ASLEEP). The fade follows G = Gmid·u/(1 − u), where Gmid is the conductance of the two input resistor halves at the midpoint, so OUT falls evenly. The clamp and the holds follow at their wake times, and the floor references fall in what remains.

`tests/rtl/sequencer_tb.sv` (in `make test`) checks the sequencer alone against its counts, clock by clock, and fails on any unknown output.

At commit 7059c47, `signoff sim signoff/pocalm.toml seq --corner tt` gave `failures = 0` and `unknown_outputs = 0` over 217 checks, in 283 CPU seconds. In that run ASLEEP rose 3.000 ms after each power-down from awake, READY rose 3.665 ms after EN came back from a 50 µs low pulse (3.715 ms after it fell), and 2.715 ms after EN came back from a 1 ms low pulse. On a copy whose sequencer ignored ASLEEP, every check of the three ASLEEP cases failed (30 failures) and no other check did.

## The seq_flow script

`flow/seq_flow.sh` runs the stock flow (`$FLOW_HOME`, platform ihp-sg13g2) on one core up to its final report, in `$SIGNOFF_DIR/orfs` or `build/seq_flow/orfs`. Yosys reads the SystemVerilog with its built-in read_slang. The script then times the routed block in OpenROAD with one library loaded at a time, reading the flow's `6_final.odb`, its extraction `6_final.spef` and `flow/constraint.sdc`, and `flow/seq_report.py` prints the figures from those logs and the router's report. You run it with `make seq-flow` or `signoff sim signoff/pocalm.toml seq_flow --corner tt`.

| Setting | Value |
|---|---|
| clock | CLK at 100 kHz, 0.2 ns setup and 0.05 ns hold uncertainty |
| port budgets | 3 µs (30 % of the period) at most and 0 ns at least on every input and output, counted from the registers' mean clock arrival |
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

At commit 7f52fa5, `signoff sim signoff/pocalm.toml seq_flow --corner tt` gave 0 violations, 0.341 ns at the slow library and 0.113 ns at the fast one, in 80 CPU seconds. The worst paths are the hold check from an output register to its port, and the removal check from RST_N into an output register comes next. The block takes 2627 µm² at 37 % utilisation. At 100 kHz the setup slack is about 7 µs at both libraries, so the figures are set by hold and removal paths. Parasitics come from the flow's own extraction with the platform's single set of rules, so both libraries are timed on the same nominal wires. The flow's KLayout DRC and LVS are not run, and the flow's `make lvs` fails as installed.

## Planted fault

`tests/faults/enable_one_flop.patch` makes the off state read the first stage of the EN and ASLEEP synchronisers, so EN reaches the state machine through one flop. Both synchronisers are cleared by EN low, so a slip in the EN synchroniser alone is hidden behind the ASLEEP one, and the fault is placed where the two meet. On a patched copy of commit 7059c47, `make seq-bench` printed `failures = 8` (bias_en a clock early in seven wakes, and the 16 µs glitch starting a wake), and `tests/rtl/sequencer_tb.sv` failed 7 checks.
