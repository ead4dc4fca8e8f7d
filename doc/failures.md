# Design failures

Each entry gives what failed, why, and what changed. Figures name the run that showed them.

## Feedback capacitor sized for the gate capacitance
With Cf at 43 pF, sized for the stage1 pair's gate capacitance, the main loop had 7° of phase margin with 100 pF alone (loop bench, tt, schematic, first cut with ideal bias currents). The pair's bulk sits on its tail and the devices are in weak inversion, so the tail follows the inverting input and the effective input capacitance is a few picofarads. Cf therefore set the feedback factor near 1 above 1 MHz instead of holding it at 1/2. Cf is now 3 pF, which gave 56° with 16 Ω ∥ 100 pF and 91° with 100 pF alone in the same run.

## Stage1 load mirror in triode
The first stage1 used a 40/8 µm load mirror with 5 kΩ of degeneration. Its gate node yb sat at 0.49 V, so the NMOS cascode on the inverting branch had 30 mV across it, the common-mode currents of the sinks and tail no longer cancelled, and the bias reference PMOS alone gave 44 µV² at the input (noise bench, tt at 85 °C, 9.4 µVrms). The load is now 96/2 µm with 2.6 kΩ, yb sits near 1.0 V, and the same run gives 5.9 µVrms.

## Stage1 noise in the sinks and load
The first stage1 carried 60 µA in each branch of a 40/1 µm load mirror and 120 µA in 48/2 µm sinks with 0.15 V of degeneration. These contributed 55 µV² and 20 µV² at the input, against about 1 µV² in the plan's budget (noise bench, tt at 85 °C, 10.5 µVrms). The sinks now carry 80 µA in 96/5 µm devices with 0.2 V of degeneration, the load carries 20 µA, and the pair is 2500/4 µm a side.

## Bias block without a DC operating point
The first bias block servoed the mute shunt with an OTA, sequenced its ramps with replica detectors and a NOR latch, and ran nodes at 0.65 to 100 nA. Its operating point did not converge alone or in the driver at tt, 27 °C, so the thd, idle and loop benches could not start (signoff sim, tt, schematic). The block was redrawn with static gates, ramps on current-starved inverters and replica or inverter detectors, and no latch, so its DC state is unique in both the awake and the sleep state.

## Output stage conducting in power-down
With the bias off, gp and gn floated and the pd bench read 77 mA at tt (schematic). Stage2 now parks gp at VDD and gn at VSS, its mirror gate at VDD and its sink gate at VSS, and cm_buffer parks its output gate. The pd bench then read 19.5 µA at the fast corner.

## Leakage through the parks in power-down
The remaining 19.5 µA came from the mute detector's inverter, whose input sat at vcb while asleep (10 µA), and from the floor amplifiers' Miller node parks, which pulled current through their input pairs (2 × 4.8 µA). The detector became a NAND with bias_on, and each floor amplifier's output device got a series switch instead of a park on its gate. The pd bench reads 0.058 µA at the fast corner.

## Shoot-through at the bias step
At the bias step both output devices conducted about 60 mA for a few microseconds and OUT stepped by 438 mV (whole bench, tt). The output gates were released with the bias, before stage2 and the floor amplifiers had settled. The gate parks now hold MP and MN off until floor_en.

## Floor amplifiers out of range at zero current
With the floor reference and the sense current both at zero, the compare nodes sat at VDD (floor_p) and VSS (floor_n), outside the input pairs' range, so the amplifiers drove both output devices on and 25 mA flowed when the gates were released (whole bench, tt). A pedestal current now flows in both compare resistors, 7.2 µA on the sense side and 9 µA at the 80 % tap of the reference side, so the pairs stay in range at zero current and still balance at the floor.

## Ready flags raised at the start of the floor ramp
The ready comparators compared the sense current with 80 % of the ramping reference, so both flags rose as soon as the ramp began and the sequencer unclamped with the floors at 20 % (whole bench, tt). Each floor amplifier now compares its sense current with a fixed 4.8 µA from its own bias, 80 % of the final floor.

## Floor amplifier unable to turn its device off at the fast corner
At ff, 85 °C the lowest level of the Miller node o, set by the input pair's sources, was above the threshold of the 10 µm pull-down, so both floor devices stayed on, the floor loops lost control and the standing current read 1.05 mA (idle bench, fast). A source diode under the device fixed fast but starved slow (0.42 mA). The pull-down is now 2 µm and the pull-up 6 µm, which keeps them off at the fast corner's swing limit and still gives about 100 µA of drive at the slow corner. The idle bench then read 0.60, 0.54 and 0.79 mA at tt, slow and fast.

## Main loop margin set by the floor amplifiers' gain
With 2 µA in each floor amplifier's pair, the main loop had 24° of margin with 16 Ω ∥ 100 pF (loop bench, tt). The floor amplifiers' input transconductance shaped the loop near its crossover, and a larger Miller capacitor in the floor amplifiers did not help. The pairs now run at 0.25 µA with 0.8 MΩ of degeneration, which put the floor loops near 27 kHz and the main loop margin at 52.8°, 57.6° and 76.5° at tt, slow and fast.

## Transient stops after relaxing the XSPICE tolerance
With `set xtrtol=7`, which undoes ngspice's trtol=1 for XSPICE devices, the whole bench stopped with 'timestep too small' at the mute detector's trip. The benches keep the default.

## Level shifter latches and the operating point
The awake operating point failed whenever level_up's latches were present, and converged with them replaced by resistors. The AC and idle benches hint the latches' state with .nodeset and add a 1 GΩ shunt on every node, and the loop benches loosen abstol and vntol.

## Common buffer noise
A 5,000 µm² HV NMOS pair gives about 2.1 µV² at the buffer's input at 85 °C, against the plan's 1.0 µV². The pair was made 16,000 µm² a side and the mirror 12 µm long, which gives 1.19 µV², still 19 % over the budget but within the total.

## Floor ramp and READY too late at the slow corner
At ss, −20 °C the floor ramp's 28 nA charging current fell, so the floor references started 350 µs after floor_en, READY came 150 clocks after a late unmute, and the bench's clock had already stopped (whole bench, slow). The floor ramp capacitor was halved to 2.5 pF and the bench now stops CLK when the tone starts. settle_ms then read 0.64, 0.82 and 0.60 ms at tt, slow and fast.

## Main loop margin below 55° at tt
With a 2.6 kΩ nulling resistor on Cm1 the margin with 16 Ω ∥ 100 pF was 52.8° at tt (loop bench). A 5.2 kΩ resistor puts the zero near 300 kHz, below the 0.8 MHz crossover, and gave 71.4°, 75.7° and 90.6° at tt, slow and fast. A 7.8 kΩ resistor left 12° with 100 pF alone at the slow corner.

## Step at the release of the output-gate parks (open)
When the parks release at floor_en, gp falls by about 0.7 V within a microsecond and MP conducts briefly, which moves OUT by 44 mV in 20 µs at tt (whole bench). The cause is not settled. One suspect is stage2's gp leg, whose source sits in triode during the hold while its sink draws 17 µA through the park. Slowing the release with a 2 µs RC on the park gates halved the step in a trial run but did not bring it under 10 mV, and releasing the floor amplifiers without their Miller-node parks left gp at 0.7 V. This is listed as open.

## Input pair stress at the slow corner
During the 2 Vpp tone of the stress bench at ss, −20 °C, the folding node fa fell to 0.19 V while the tail sat at 1.43 V, so fa to tail reached 1.241 V against 1.2 V. The catch devices did not hold fa at 0.3 V at this corner. On the present circuit the worst pair voltage at the slow corner is 1.124 V, fb to tail 3 µs after EN rises in state 1, and 1.081 V in state 2, fb to tail as the negative step overload is released (stress bench, slow).

## Stress bench sensitive to element order at the slow corner
Moving the bench common and reference sources ahead of the supplies in the stress deck, with no change to any element, made the slow run stop with 'timestep too small' at 8.06 ms (CI run of that commit). With the sources back after the supplies the run completes and reads 1.241 V. The stress, whole and pd decks keep that order, and the slow stress run stays fragile.

## THD counted over ten harmonics
thd_db summed harmonics 2 to 10 only, and read −78.0 dB at tt where the residual after the fundamental gives −69.6 dB. The floor amplifiers' slow recovery put its energy into high harmonics. The measurement now takes the whole residual over one coherent period on a grid as fine as the time step, and prints the 24 kHz figure beside it.

## Floor amplifiers slewing after every zero crossing
The floor amplifiers charged a 21 pF Miller capacitor at o from a 0.25 µA tail, so the idle-side device sat at zero current for about 50 µs after each crossing. The Miller capacitor now returns to the folded cascode's source (xb), o carries tens of femtofarads, and a replica clamp holds o just below its action level while the device carries the load. The thd bench reads a least idle-side current of 0.91 of the floor at tt.

## Diode sense mirror under the sense cascode
A diode-connected NMOS mirror for the MPS current needs about 0.8 V at ss and −20 °C, which leaves no room under a PMOS cascode that holds ps at the common. The sense current now meets a fixed 50 µA sink at a low-impedance fold node, and only the difference flows through the fold device into the compare resistor.

## NMOS cascode on the NMOS sense drain
An NMOS cascode with its gate at vcb plus a replica Vgs held ns at 0.68 V instead of 0.90 V at tt, because the cascode's body effect is absent in a replica whose source sits at vcb, and with a VSS body the gate would need 1.75 V. floor_n now folds at ns itself through a PMOS device in its own well, whose replica sits at vcb, so ns reads 0.93 V at tt.

## Gates held through the hand-over
With indirect compensation the active floor amplifier holds its gate hard up to megahertz frequencies, so at each crossing both gates were held and the main loop lost control for a few microseconds. THD read −65.4 dB at tt with x1 stepping by 50 mV, twice the leg skew over stage2's gm. A 50 kΩ source resistor on each pull device, a clamp nearer the action level and a stage2 with more transconductance brought it to −75 dB.

## Clamp too near without degeneration
Without the pull devices' source resistors, a clamp set for 1 µA let the inactive pull devices carry more than the skew of their legs, both gates were pulled and 110 mA flowed (thd bench, tt, trial netlist). The clamp is referenced to a replica that includes the 50 kΩ resistor, and it stays well under the skew.

## Floor amplifier offset from its current sources
With 0.5/1 µm top sources and a 1/4 µm bottom mirror, their current mismatch divided by the pair's 0.7 µS gave tens of millivolts of offset, and the standing current spread was 14 % sigma at slow (30 samples). The sources and mirrors are now long devices in strong inversion with 80 to 160 µm² each, the pair is 16/4 µm, the compare voltage is 0.6 V, and the spread fell to 8.5 % at slow and 7 % at fast.

## Floor reference steering left on at the slow corner
The floor reference's steering pair still passed 3.7 µA at ss, −20 °C with the ramp at its top, and the standing current read 0.48 mA. The reference diode of vrf is now 10/1 µm, so vrf sits 0.5 V below the ramp's top, and the degeneration is 4 kΩ. The standing current reads 0.57, 0.59 and 0.61 mA at slow, tt and fast (idle bench, nominal).

## Device probes lost in the extraction
Once the output stage was drawn, its extracted devices were renumbered and the idle, thd and whole benches failed on @n.xdut.xout.xmp probes. The analog core now supplies the output stage through VDDO and VSSO, which pocalm_core ties to VDD and VSS, and the benches meter those supplies and the sense drains.

## Slow whole run stopped on a time step at HPCS
With the rebuilt floor amplifiers and stage2, the whole bench at the slow corner stopped 1.6 ms into power-down with 'timestep too small' at node hpcs (signoff run, slow). Stage1's sleep switches tied its tail, both folding nodes and the non-inverting input to the sense pin, which sits behind the bench's 100 Ω jack resistance. They now tie those nodes to inn, which the resistors hold at the common, and the same run completes with a 3.0 mV power-down step (whole bench, slow).

## Wake step at floor_en
The gate parks released at floor_en while the soft clamp held x1 away from ref2, so one gate fell within a microsecond and OUT stepped by 40 mV at tt and 53 mV at slow (whole bench). The parks now release at floor_en onto bounded holds of about 6.5 µA a gate, which the floor amplifiers override during the ramp, and the holds fade over about 130 µs in a sequencer step of their own while a 6 kΩ clamp branch keeps x1 within stage2's linear range. With a 3 mV offset in series with stage1's input the largest step in the hand-over is 1.9 mV (design deck at tt, both signs).

## Whole bench past its time limit in CI
In a clean-clone CI run, the whole bench had not finished after 20 minutes at any corner, because it ran beside every other bench on 8 cores and now simulates the extracted output stage. The configuration now doubles every time-out. The slow stress run at state 2 stopped on a time step at node hpcs in the same run, and that case is listed as open.

## Hold reference drawing current in power-down
The first hold reference ran from VDD through its 160 kΩ resistor whatever the bias state, and the supply drew 8.3 µA with EN low (design deck, tt). A PMOS switch driven by bias_off now opens the resistor in power-down.

## Low-gain clamp opened by a logic edge
The 6 kΩ clamp branch was first opened by an inverter at the end of the hold ramp. With a 3 mV stage1 offset, 2.3 µA flowed through the branch from ref2, whose source impedance is about 35 kΩ, so ref2 sat 150 mV low and jumped back when the branch opened. The switch's gate charge added a further kick, OUT moved 30 mV in a microsecond, and the transient stopped on a time step at the same instant (design deck, tt). Slowing the edge to 3 µs left a 9.2 mV step. The branch's switch is now driven by a follower from the hold ramp, so it fades over about 30 µs at the end of the hand-over, and the largest step is 1.9 mV.

## Mute fade and READY
The mute shunt's gate ramp ran at 1.3 V/ms, so the fade took about 450 µs after unmute at the fast corner, and READY, 150 clocks after unmute, rose long before the fade ended. A ramp twice as fast cut the fade to 290 µs but gave a 6.7 mV step from the bench's 20 mV input rest. The ramp now runs 1.5 times as fast and READY rises 400 clocks after unmute.

## Snake resistor extracted with a negative width
The kit's rppd snake generator leaves the second end about 0.13 µm short of the resistor body, so Magic extracted a bent rppd with one terminal twice and a negative width. The floor amplifier scripts paint that piece of poly into the generated cell. Each resistor is drawn as one snake, so the extraction has no inner nodes for the bench's node shunt to drain.

## Resistor lost when the GDS is read back
Magic writes rppd without its EXTBlock layer (111/0), so the resistor was not recognised when the GDS was read back for extraction. Each resistor cell now carries a MASKHINTS_EXTBLOCK property.

## Guard ring too near a thick-oxide gate
The generator's guard ring left 0.22 µm of implant beside a thick-oxide gate where pSD.i, i1, j and j1 need 0.4 µm (KLayout DRC). The floor amplifier scripts set set_y_to_guard to 0.6.

## MIM array joined by column only
A 2×2 array of cap_cmim units was joined only within each column, so the first LVS found two capacitor groups. Both plates now have tabs in each column.

## Stress run stopped on a time step at the slow corner, state 2
The slow run at state 2 stopped with 'timestep too small' naming hpcs, first at 2.68 ms and later at 0.51 ms, and the stop moved or vanished with small changes to the deck such as the order of its elements. Tying fa and fb to the tail, raising the Newton iteration limit and 1 fF on every node did not remove it. The 0.51 ms stop was traced with an ngspice 45 build that prints every Newton iterate at the failing step. At the first upward output crossing of the 1.2 Vpp tone, MP takes the load, floor_p's fold device cuts off and the fold node sd slews from 0.56 V to 1.6 V in 0.5 µs. A 0.5 µs step across that cut-off converged but was rejected for truncation error. ngspice evaluates OSDI devices at the last Newton iterate rather than at a predicted point, so the retry started from the rejected solution on the far side of the cut-off, Newton diverged to NaN within a few iterations, and every smaller step then started from those values until the step reached its minimum. The node named in the message is stale, because a NaN iterate returns from the convergence test without setting it, and hpcs is only the lowest-numbered node of the last ordinary failure. No device or node of the driver misbehaves at the stop, and the same build, restoring the last accepted solution before each retry, ran the unchanged deck to the end with 1.081 V. State 2 now runs with a 0.1 µs step limit, which keeps each retry's start near the solution, and completes at every corner. A smaller step only adds points to the waveform, so it cannot lower the measured pair voltage.

## Fixture shunt in every stress state
ngspice reads every .option line before it evaluates .if, so the fixture's 1 GΩ node shunt, included for state 2 alone, also applied to states 1 and 3 of the stress bench. It added about 4.5 µA of shunt current after sleep there, which the stress bench does not measure, and it set floating nodes of the bias logic at 0 V. A pd bench started from the awake fixture point stopped on a time step when those nodes went below VSS as EN fell, so the power-down current after a wake is not yet measured. The fixture no longer sets the shunt. Each bench that starts from the awake point sets .option rshunt=1e9 itself, and the stress bench sets it from its state parameter, 1 GΩ in state 2 and 1e30 Ω, no shunt in effect, in states 1 and 3.

## Slow whole run stopped in the power-down
With the hand-over built, the whole bench at the slow corner stopped 1.22 ms after EN fell with 'timestep too small', as the holds-full detector switched on the falling hold ramp (whole bench, slow, nodes saved). A 20 fF load on the detector's nodes moved the stop to 1.36 ms, and a 2 pF pad capacitance on HPCS did not move it. With HPCS sensed through 1 Ω instead of 100 Ω the run completed, with a 5.7 mV wake step, a 4.3 mV power-down step and 0.009 µA from VDD 1.5 ms after EN fell. A sense line to a jack contact has about 1 Ω, so the benches now use that, and the 100 Ω value is not kept as a case because it failed only in the solver. The same stops at HPCS were seen in the slow stress run at state 2, which completes with 1 fF on every node.

## Drawn floor amplifiers too slow for the clocked benches
With floor_p and floor_n taken from their extraction in the driver's configuration, the whole bench at slow and the stress bench at states 1 and 3 used over 35 CPU minutes each and were still running, where the same benches with the schematic floor amplifiers took about 15. The short benches (floor_loop, idle, thd) ran on the extraction with margins 2 to 4° lower and the same standing current. The driver's configuration then took the floor amplifiers from their schematics. It has since taken them from their extraction again, as in the CI run of commit f31d64b and every run after it.

## Extracted floor_p oscillating at its ready threshold
The slowness above was a real oscillation. In a wake deck at the slow corner (sequencer outputs as PWL sources, extracted floor amplifiers), floor_p's ready comparator and its amplifier oscillated at about 6 MHz from 220 µs on, as the floor ramp crossed the ready threshold: READY_P swung between the rails, the compare node vs between 0.73 and 1.27 V and gp by 60 mV peak to peak. Each cycle cost the solver dozens of steps. The comparator's output c ran in the channel beside fr (27 fF), the node that sets the cascode gate vfg of the compare node, so c fed back positively onto its own input. The comparator mirror ql sat beside the amplifier's output o (23 fF) and mirror na (15 fF). Deleting the extracted coupling capacitors of floor_p alone, or only those of the comparator nets, restored the schematic's run time (design deck, slow, 400 µs: 74 to 78 s against over 270 s for 250 µs). The channel now puts a VSS shield track on each side of every comparator and logic net, which leaves no coupling over 4.5 fF between them and the amplifier's nodes, and the extracted floor amplifiers run the whole wake and power-down at the slow corner with as many time points as their schematics and no oscillation.

## Idle floor loop sharing the standing current
The PMOS floor loop read 34.8 dB of loop gain at the idle point at the fast corner and 36.0 dB at ff, 85 °C, 1.7 V with bcs passives (floor_loop bench), against 74 dB for the same loop carrying 2 mA. At the idle point the idle-side amplifier's compare node is only about 0.11 V from balance, well inside its degenerated pair's range, so the pair fed its clamp only 40 to 90 nA. The clamp follower then sat far below its replica's current, and the idle pull device carried 1.2 to 1.4 µA instead of the replica's 0.3 µA, with real transconductance. That loop opposed the acting one through the main loop, which holds the difference of the two device currents. With the idle NMOS loop's pull-up gate frozen at its operating point, the PMOS loop read 65.2 dB at the fast corner (design deck). The clamp reference is now 0.2 µA, and the idle gains read 57.4, 58.8 and 50.9 dB (PMOS) and 54.7, 56.8 and 51.7 dB (NMOS) at tt, slow and fast. The thd bench reads −71.9 and −71.6 dB at 1 Vpp at tt and slow, against −74.4 and −72.3 dB before. A deeper clamp costs THD, because the idle device then hands over the whole leg skew within about a microsecond at each crossing. With a 0.03 µA clamp the idle gains exceeded 64 dB at every corner tried, but the thd bench read −68.4 dB at tt (−70.9 dB with the skew at 15 %), and a 0.1 µA clamp gave −69.8 dB at tt. A 15 % skew with the old clamp cut the idle gain at fast to 14 dB, because the idle device then took half of the skew.

## Power-down detectors stopping the solver
In the pd bench's wake and sleep at the fast corner, the run stopped with 'timestep too small' as soon as the output of one of the power-down ramps' detectors began to move: the clamp detector 326 µs after EN fell, or the hold or floor detector in other runs. It stopped so with second-order Gear at maximum steps of 0.5, 1, 2 and 5 µs, with trapezoidal integration, with 10 fF on every node and with 10 pF on HPCS, and the node named in the message changed from run to run (refd, hpcs, iref). The bias cell alone, driven with the same timing, ran through its power-down. With backward Euler (maxord=1) the fast and tt runs complete, so the pd deck sets it. The slow run still stops 0.7 ms after EN falls, as the hold ramp passes 0.65 V and its detector trips, which is the trip that stopped the slow whole run before its sense line became 1 Ω. The detectors are inverters with a weak PMOS on a slow ramp, and they are the suspects. This is listed as open.

## Power-down current after a wake
The pd bench once powered up cold with EN low only. It now also wakes the driver with EN and the sequencer's outputs at the sequencer's own counts, drops them together as the sequencer's reset does, and runs 8 ms on. At the fast corner the current after the wake settles to the cold figure, 0.0374 µA against 0.0375 µA, and at tt it reads 0.00042 µA against 0.00058 µA, with no climb at either. The climb to 2 µA after a sleep at the slow corner has not been reproduced, because the slow run stops on the detector trip above.

## Detector trips in the power-down, partly mended (open)
Design decks of the pd bench's wake and sleep, with the cold wait cut to 1.3 ms, 2 ms of power-down and no maxord, placed every stop at a detector edge. At the fast corner the run stopped 250 µs after EN fell, as the mute detector (moff) fell and the clamp ramp's NOR began to rise, and at the slow corner 475 µs after EN fell at the start of the same edge. With 100 Newton iterations a step it stopped at the same instant. With every node saved, no node left the rails and nothing moved in the signal path, and the last accepted step was the full 2 µs, because the detector nodes carry too little charge for the step control to see the edge coming. The node named in the message is only the first one in the node list that fails the Newton test, so it does not locate the fault.

Three faults were found in the detectors. The mute replica's high level is vcb, within 0.1 V of the moff NAND's threshold at the fast corner, so moff took about 50 µs to fall and ended at 0.18 V instead of a rail. Each ramp gate's NOR (ngoc, ngoh, ngof, bias_off, hold) has its request input next to the output and the detector input at VDD, so the series node floats while the request is low and the detector switches the gate through it. No detector has hysteresis, so each edge is as slow as its ramp allows.

These design decks were run, each changing the bias cell alone:

| Change | fast | slow |
|---|---|---|
| none | stops 250 µs after EN, mute edge | stops 475 µs, mute edge |
| hysteresis (a 0.5/4 µm PMOS from VDD to cl1, hl1 and fl1, gated by the second inverter, and an NMOS on moff gated by ngoc) | stops 324 µs, clamp edge | stops 475 µs, mute edge |
| NOR inputs swapped, request at VDD | stops 326 µs, clamp edge | stops 561 µs, clamp edge |
| hysteresis and 0.15 pF on cl1, hl1 and fl1 | stops 446 µs, hold edge | |
| all three | stops 446 µs, hold edge | runs through, 0.0011 µA 2 ms after EN |
| all three, 1.35 pF on hl1 | runs through, 0.038 µA 2 ms after EN | not run |

The unchanged circuit at tt stopped 430 µs after EN fell, at the clamp edge. With all three changes the tt deck stopped 2.5 µs after EN rose, at the bias step of the wake, which the unchanged circuit passes. The changes are therefore not in the schematic yet. The pd deck keeps backward Euler, and the case stays listed as pending.

The same design decks were then run with the floor amplifiers and the output stage taken from their extraction, as the driver's configuration now simulates them. The mute detector's PMOS (Mdi1) was given a 1/4 µm device on pg, a pull-up of about 0.25 µA, so that moff trips near the NMOS threshold instead of near vcb. At tt moff then falls from the rail to 1 mV within one 2 µs step, with mrep at 0.42 V against its 0.88 V top, and stays at 1 mV, which mends the first fault. Every stop still came at the first step in which a detector's output, or the gate after it, left a rail. In the slow stop at the floor edge, with every node saved, no node but fl1 and fup moved by more than 0.2 mV over the last five accepted steps, which were already 25 to 100 ns long. Whether an edge stops changes with devices that are static at that instant, so the stops cannot yet be tied to a circuit fault.

| Change to the bias cell | tt | slow | fast |
|---|---|---|---|
| hysteresis on all four detectors, inputs swapped, 0.15 pF on cl1, hl1 and fl1 | stops 86 µs after EN rises, in the wake's floor ramp | | |
| pull-up mute detector, inputs swapped, hysteresis on all four | stops 423 µs after EN falls, clamp edge | stops 831 µs, floor edge | stops 236 µs, mute edge |
| as above, with 0.15, 1.35 and 0.15 pF on cl1, hl1 and fl1 | stops 687 µs, floor edge | | |
| pull-up mute detector, inputs swapped, no hysteresis | | stops 835 µs, floor edge | stops 313 µs, clamp edge |
| pull-up mute detector, inputs swapped, hysteresis on cl1, hl1 and fl1, 1.35 pF on each | | runs through, 0.0012 µA 2 ms after EN | stops 73 µs after EN rises, in the wake's floor ramp |
| as above, with 0.15, 1.35 and 0.15 pF | stops 342 µs, mute edge | | stops 236 µs, mute edge |

The stop at the wake's bias step did not recur with the extracted cells. A rerun of a deck stops at the same instant. With backward Euler the fast deck of the fourth row runs through and reads 0.038 µA 2 ms after EN falls, as the unchanged circuit does. No combination has run the wake and power-down through at all three corners, so bias.sch is unchanged, the pd bench and the whole bench were not run with these changes, and the pd deck keeps backward Euler.

## 1.4 Vpp tone clipped at the slow corner (open)
At ss, 1.7 V and −20 °C the thd bench with `--at vpp=1.4` clips at 1.544 V, so THD reads −31.9 dB and MN's least share of its floor falls to zero while MP is in triode and the main loop is open. The positive peak of 1.6 V into 16 Ω needs 43.75 mA through MP with 0.1 V across it, an on-resistance of 2.3 Ω. With gp at its 0.3 V floor, MP gives about four times that at the slow corner, so the tone would need an MP about four times as wide, with four times the gate capacitance on gp and a new compensation. The specification asks for 1.4 Vpp at the typical corner only, where the share is 0.93, and at the fast corner it is 0.95. The row stays listed as least_share_1v4_slow.

## Noise integrated to 22.96 kHz
The noise bench swept `dec 50 20 24k`, whose last point is 22.96 kHz, so the figure left out the top of the band and read 5.91 µVrms. Held to 24 kHz it read 6.01 µVrms at tt and 85 °C, over the specification's 6 µVrms. The sweep now starts at 19.963 Hz so that its last point is 24.0008 kHz, the bench writes the swept band, and the measurement refuses a sweep that does not cover 20 Hz to 24 kHz. The stage1 pair was widened from 2500 to 3500 µm a side (14,000 µm²) for its flicker noise, which gives 5.86 µVrms.

Trials at tt and 85 °C on design netlists gave 5.84 µVrms with 1.5 times the stage1 sink degeneration, which also cut the sink current, and 6.01 µVrms with 1.5 times the common buffer's tail current, because the bias noise that reaches the buffer's skewed mirror doubled. Widening the buffer pair to 12,000 µm a side as well gave 5.80 µVrms, but cost 6° of buffer margin, and the whole bench at the slow corner then stopped on a time step 1.36 ms after EN fell, in the bias release. It ran through with a 0.7 µs step limit, and with the stage1 pair alone widened it ran through unchanged (pop 5.72 mV, settling 0.82 ms), so the buffer pair was kept at 8000 µm.

## Planted EN fault hidden by the ASLEEP synchroniser
Once the sequencer waited for a synchronised ASLEEP, the planted fault that loads the EN synchroniser's second stage with a constant no longer failed the seq bench (`make seq-bench` on a patched copy, model at tt, failures = 0). EN low clears the ASLEEP synchroniser too, so after every EN rise it takes two clocks to pass ASLEEP, and the wake timing and the glitch filter came from it rather than from the EN synchroniser. The fault now makes the off state read the first stage of both synchronisers, which the bench catches.

## Power-down after a wake stops on a time step at tt
The pop_signal bench first started from the awake operating point, as the thd bench does, and dropped EN at the tone's peak. At tt it stopped on a time step 0.64 ms after EN fell with second-order Gear ("trouble with node refd") and 0.71 ms after it with backward Euler ("trouble with node hpcs"), with the driver still drawing 1.36 mA. The same deck with a 1 mV tone stopped 0.72 ms after EN fell, so the stop does not come from the tone. The pd bench, run in one pass at the 100 kHz counts with a 2 ms cold wait, stopped the same way at tt 0.58 ms after EN fell, as the supply current fell through 1 mA in the bias release, where the two-pass deck with a 4 ms cold wait had run through in CI. Each of these runs used the bias cell as it was before the wake cell was split out of it. The stops move with changes that the circuit does not see, as in the earlier detector stops above, so they are not yet tied to a circuit fault. The pop_signal bench now wakes the driver with timed sequencer outputs from power-up, as the pd bench does, rather than from the awake operating point. With the wake cell split out of bias and its ASLEEP detector added, the stress bench's state 4, started from the awake operating point with the 1 GΩ node shunt, stopped the same way at tt 0.2 ms after EN fell ("trouble with node hpcs"), and the awake operating point without the shunt was still in gmin stepping after 2 CPU minutes. State 4 therefore repeats the clocked wake of state 1 without the shunt. The woken pop_signal bench ran through at tt.

At the slow corner, on commit 3cd3750 (wake cell with its ASLEEP detector), the one-pass pd bench stopped on a time step 20 ns after EN started to fall ("trouble with node xdut.nb"), the stop that the two-pass deck with a 4 ms cold wait had met, so a 2 ms cold wait passed once does not remove it. With a 1 µs step limit the run passed EN's fall and stopped 0.71 ms later ("trouble with node hpcs"), in the power-down, as the tt runs did. The woken pop_signal bench at slow stopped 0.92 ms after EN fell ("trouble with node hpcs"), after the mute shunt's fade had moved OUT by 52.3 mV in 20 µs, with the supply still at 1.29 mA.

The whole bench at the slow corner, with the sequencer at 100 kHz and the wake cell, woke the driver (READY 0.765 ms after EN) and stopped on a time step 1.36 ms after EN fell, as the supply fell through 0.9 mA in the bias release. The bench of commit f31d64b ran through this part at slow with the bias cell before the split and a 1 MHz clock.

## Power-down fade of the mute shunt moved OUT by 61 mV (open)
With EN falling at the peak of a 20 Hz, 1 Vpp tone, the shunt's gate is discharged by 25 nA from VDD. It slews for about 0.6 ms before the shunt conducts, and then the shunt, saturated with its source on vcb, grows its current with a time constant of about 13 µs. A design deck of the driver at tt (sequencer outputs from sources, EN at the positive peak) read 61.2 mV in 20 µs, and the pop_signal bench reads 61.2 and 83.0 mV at the two peaks.

A slow gate ramp cannot serve both signs. At one peak the shunt's source is vcb and its current grows exponentially, so the gate must slew at under about 30 mV/ms. At the other peak its source is mid and it follows the gate, so the gate must cover the whole 0.26 V at under about 0.12 V/ms. Together they take far longer than the 2 to 5 ms power-down.

A fade servoed on the shunt's current was therefore tried in design decks. Two 1:20 replicas of the shunt share its gate and bulk, one with its source on vcb and one on mid, so the one that shares the shunt's source carries the shunt's current over 20 at either peak. Their sum is held to a reference current that grows at about 1.5 µA/ms, and a 0.1 µA pull-down first brings the gate from VDD to the shunt's threshold. These faults were met on the way:
- A 0.5 µA fast pull-down overshot the catch and moved OUT by 8 to 11 mV, so it was cut to 0.1 µA and the reference waits for the catch.
- The servo's pull-up and pull-down did not balance exactly, which stalled the fast phase for about 0.6 ms at tt. Both now engage only at the catch.
- At the slow corner the replicas' diode rose to 0.8 V and turned off the switch above it, so the servo lost the shunt (54 mV in 20 µs). The diode and the switch were widened.
- The done detector chattered at its threshold, so it now holds itself until the next wake.
- A servo on the difference of the two replicas faded linearly at tt but collapsed near the end at the positive peak (57 mV in 20 µs), where it subtracts two nearly equal saturated currents, so the sum was kept.
- A 25 nA hold on the gate, added for the wake, stayed on after the servo and pulled the gate down at 2 V/ms (31 mV in 20 µs). It must be gated by the wake request.

The ramp then held OUT to 5.3 to 5.5 mV in any 20 µs at tt at both peaks, but the edge that ends the servo stepped OUT by 7.1 mV at tt and 11.1 mV at slow, and the slow deck stopped on a time step about 4.9 ms after EN fell. Handing the replicas over to vcb on a 0.1 ms ramp read 7.2 mV at tt and 12.9 mV at slow, and cutting the pull-up and the pull-down on separate edges dropped the gate by 30 mV in 0.2 µs, because each carries 2 µA into 13 pF. The end of the fade needs both currents to fade together, for example from one bias that is ramped down. The servo is not in the schematic, and the pop_signal row stays listed.

## Asleep detector rising while the supply current falls
In a design deck at tt, asleep_d rose about 1 µs after the bias was released, while the supply current was still falling through 13 µA. Delaying it by two long PMOS devices charging 2.4 pF put it about 24 µs after the release, with the supply under 1 µA within 5 µs of the release, but the Schmitt trigger then drew up to 59 µA as its slow input crossed its window, and 14.8 µA with its stacks lengthened to 10 µm. That delayed detector was tried with the servo fade above and is not in the schematic. The detector in the schematic rises about 1 µs after the release, and the sequencer only uses it to start a new wake.

## Slow whole run stopped in the bias release after the wake cell was split out
With the wake cell, its asleep detector and the 100 kHz sequencer, the whole bench at slow stopped on a time step 1.09 ms after EN fell, in the bias release, both with its check for asleep every 100 µs and with one plain transient to a fixed end. A 1 TΩ shunt on every node, about 1 pA at 1 V, let it run through to asleep (1.37 ms after EN fell) with the same wake figures. Set for every bench of the driver's configuration, the same shunt kept the awake operating point of stress state 2 from converging at tt, where the stress deck's own node shunt did not take effect, so the shunt is now set in the whole bench alone. It also raised the pd bench's power-down current at fast from 0.0378 to 0.0436 µA, which is a further reason to keep it out of that bench.
