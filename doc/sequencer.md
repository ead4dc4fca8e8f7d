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
| awake | after the unmute fade | ready | | |
| timeout | no filter finished within READY_TIMEOUT = 200 clocks of floor_en | | 200 | 2 ms |

The timeout leaves the driver muted and clamped with READY low, and only EN low or RST_N low leaves it. A flag that drops for one clock restarts the filter. The hand-over therefore comes 3 to 4 clocks after the later flag rises. With the floor loops reporting 110 to 160 µs after floor_en, READY rises about 0.7 ms after EN around the model. The longest wake that the step counts allow at the slow corner is about 0.8 ms, inside the 1 ms that the specification gives for settling.

## Power-down and ASLEEP

EN low, RST_N low or a lost VDDD ends a wake at once. EN also reaches the analog ramps through its own level shifter, and the analog core then runs its power-down without the sequencer. The mute shunt fades back on over 1.5 to 4 ms, the clamp closes, the gate holds ramp on, the floor references fall, and the bias is released once the floor reference is under 5 %. ASLEEP rises at the end, 2 to 5 ms after EN fell.

If EN rises again while the power-down runs, the sequencer waits in the off state with every output low until ASLEEP rises, then starts a normal wake 2 to 3 clocks later. A short EN-low pulse (50 µs, for example) therefore gives a full power-down followed by a full wake. You must allow the whole power-down plus the wake, about 3.7 ms around the model, from EN rising to READY in this case. The 1 ms wake limit runs from EN rising after a full power-down.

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
