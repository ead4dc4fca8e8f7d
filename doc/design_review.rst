Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the plan, and the plan was revised for each finding. A second review of the plan added the cases S1 to S5. The review of the first whole circuit added R12 to R25, the review of the revised plan R26 to R29, the review of the drawn driver and its revised plan R32 to R44, and the review of the documents R45 (R30, R31, R37 and R41 concern the distortion at the crossings, the loop's operating points and the floor amplifiers' layout, and are not in this table yet). Each row's fix says whether it is done or still open. The table gives each failing case, its severity, the fix, and the bench or run that covers it. Benches marked CI run in ``signoff run signoff/pocalm.toml``; the others are make targets whose results are recorded in ``doc/runs.md``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A 400/2 µm sg13_lv pair alone gives 2.7 µVrms of flicker noise at the input, so with the resistors the noise exceeds 6 µVrms before any other source.
     - fatal
     - Pair of 10,000 µm² a side (2500/4 µm) in weak inversion, gm1 about 1.6 mS.
     - noise bench (CI), tt at 85 °C, which prints each block's share
   * - R2
     - An RC filter between cm_buffer and the non-inverting input adds about kT/C of noise at a noise gain of 2.
     - serious
     - No filter. The buffer pair is sized by area and gm.
     - noise bench (CI)
   * - R3
     - The pair's capacitance at the 10 kΩ node puts a pole in the feedback factor and leaves about 50° at a 2 MHz crossover.
     - serious
     - Cf across the feedback resistor, Cm1 of 100 pF for the final gm1, crossover below 1.2 MHz. Cf had to be cut to 3 pF (see the design failures), because the bootstrapped pair shows only a few pF.
     - loop bench (CI) at every corner
   * - R4
     - floor_p's NMOS pair cannot take inputs at the level where MPS's current meets the reference, and floor_n misses the same way.
     - fatal
     - Sense currents folded through mirrors onto resistors, so the compare nodes sit 0.47 V from their rails.
     - floor_loop bench (CI) and the floor start figures of the whole bench (CI)
   * - R5
     - The output offset adds Vos/16 Ω to one device, so with a 1:200 sense copy only 4 mV of offset fits under 1.0 mA at 3σ.
     - serious
     - Standing current is the smaller of I(MP) and I(MN), sense ratio 1:100, load current printed apart.
     - idle bench (CI) with 30 samples at each corner
   * - R6
     - With a 5 % leg skew the band where both floor amplifiers can hold is 2.7σ of the leg mismatch, and beyond it both gates run away.
     - serious
     - Legs skewed by 15 %, leg sources of 17 and 23 µm by 2 µm.
     - ``make skew-run``, stage2's leg sinks shifted by ±6σ, recorded in ``doc/runs.md``
   * - R7
     - Muting by holding x1 leaves stage2's own offset in control of the gates, so a fifth of dice step OUT by about 12 mV.
     - serious
     - The main loop stays closed whenever the output stage conducts, the soft clamp only limits windup, mute is a shunt at the input resistor's midpoint.
     - whole bench (CI, pop row) and ``make pop-mismatch`` on mismatch samples, recorded in ``doc/runs.md``
   * - R8
     - A mute switch ramped in gate voltage hands over within 17 µs.
     - serious
     - The shunt's gate ramps at about 1.5 V/ms, so its conductance crosses from 1 mS to 10 µS over about 150 µs instead of in one 20 µs window.
     - whole bench (CI, pop row)
   * - R9
     - When stage1 clips, a folding node falls to 0.1 V and the off pair device sees 1.27 V.
     - serious
     - Catch devices on the folding nodes aimed at 0.3 V, sinks that start about 0.24 µs behind the top sources, and tail-to-gate clamps. At the slow corner fa still falls to 0.19 V in the 2 Vpp tone, and the row is open at 1.241 V.
     - stress bench (CI, lv_pair row)
   * - R10
     - RST_N at a tone peak drops the bias at once, and with CLK stopped EN low is never seen.
     - serious
     - Power-down is timed by analog ramps, the bias is released after the floor reference is down, and EN reaches the ramps through its own level shifter.
     - stress bench (CI) with RST_N at a tone peak and CLK stopped before EN falls
   * - R11
     - level_up with too little margin fails to flip at ss, −20 °C, VDD 1.9 V, VDDD 1.08 V.
     - serious
     - Input devices sized for about 10 times the latch's current at that crossing, and a pull-up that makes an absent VDDD read as low.
     - ``make shifter-crossings``, recorded in ``doc/runs.md``
   * - S1
     - With CLK stopped, an EN low-high cycle would restart every sequencer output at once, and READY would read high during sleep.
     - serious
     - EN low clears the sequencer asynchronously, with a clocked release through the synchroniser.
     - sequencer testbench (``make rtl-test``) and the stress bench, which raises EN again with CLK stopped
   * - S2
     - EN falling during a 20 Hz, 1 Vpp peak moves OUT by 0.5 V within 400 µs.
     - serious
     - Not fixed yet. The shunt fades back on over about 150 µs, then the clamp closes and the floor ramp starts, so the order holds but the fade is shorter than 2 ms.
     - whole bench (CI) for the fade at rest, and ``make pop-en-fall-20hz``, which moves OUT by 62 mV in 20 µs at tt and is listed as pending
   * - S3
     - A 3σ offset drives x1 past stage2's skew during the bias step, so one output device turns on before the floor ramp.
     - serious
     - The output gates are held by bounded currents through the floor ramp, and a proportional hand-over with the clamp at low gain releases them (R16, R27). With 0.5 mV, the driver's 3σ input offset, in series with stage1 in either sign, the largest step is 5.22 and 4.96 mV.
     - ``make pop-offset-3sigma``, recorded in ``doc/runs.md``
   * - S4
     - With IN resting 5 mV from the common, wake_settle reads near zero however late the driver unmutes.
     - serious
     - IN rests 20 mV above the common, and the settle time counts from EN until both OUT has settled and READY has risen.
     - whole bench (CI, wake_settle row)
   * - S5
     - The floor loops' margins were measured only at 2 mA, not at idle.
     - serious
     - Each floor loop is measured at 2 mA and with the output held 2 mV from the common, and the lower margin is reported.
     - floor_loop bench (CI)
   * - R12
     - thd_db counted harmonics 2 to 10 only. The same waveforms counted in full gave −69.6, −70.2 and −69.4 dB at tt, slow and fast.
     - fatal
     - The figure is the residual after the fundamental over one coherent period, on a grid as fine as the time step, with the 24 kHz figure printed beside it.
     - thd bench (CI), and the square-wave, clipped-sine and 25th-harmonic tests in ``make test``
   * - R13
     - The floor amplifiers slewed 0.25 µA into 21 pF, so the idle-side device sat at zero current for about 50 µs after each crossing.
     - fatal
     - The Miller capacitor returns to the folded cascode's source, and a replica clamp holds o just under its action level.
     - thd bench (CI), which prints the least idle-side current as a share of its floor at 1 and 1.4 Vpp
   * - R14
     - At ff, 85 °C both floor amplifiers were railed off while their pull devices conducted, so the loops did not set the standing current.
     - serious
     - The inactive pull device is held near 0.2 µA by a clamp referred to a replica with the same source resistor, so the acting loop absorbs most of the leg skew. At the idle point, 2 mV from the common, the idle amplifier is still partly in its linear range and its pull device carries up to about 1 µA at the fast corner. Each loop keeps at least 50 dB of loop gain there at tt, slow, fast and the six crossings. A deeper clamp raises that gain but makes the hand-over at each crossing abrupt and costs THD.
     - floor_loop bench (CI), which refuses a margin under 20 dB of loop gain and prints the gain at the idle point, ``make crossings`` and the thd bench (CI)
   * - R15
     - The margin wrapped the phase, so a loop at −245° read +65°.
     - serious
     - The margin is 180° plus the phase unwrapped from its low-frequency value. A loop under 20 dB, or with positive feedback at low frequency, is refused.
     - loop and floor_loop benches (CI), and the three-pole test in ``make test``
   * - R16
     - The gate parks release at floor_en while the soft clamp holds x1 away from ref2, and one gate falls in a microsecond.
     - fatal
     - The parks release at floor_en onto bounded holds of about 6.5 µA a gate, a mirror of a current that fades as the hold ramp rises. The floor amplifiers override the holds during the floor ramp, and the holds fade in the sequencer's hand-over step (160 clocks) while a 6 kΩ branch beside the 90 kΩ clamp keeps x1 within stage2's linear range. Unlike the plan, the branch is on from power-up rather than only during the hand-over, because x1 must also stay near the balance point during the floor ramp. It fades through a follower from the hold ramp at the end of the hand-over.
     - whole bench (CI, pop row), ``make pop-offset-3sigma`` and ``make pop-mismatch``
   * - R17
     - The pop figure compared samples 20 µs apart on a 1 µs grid.
     - serious
     - The figure is the largest max − min of OUT − HPCS over any 20 µs window on the simulator's own points.
     - whole bench (CI), and the sub-microsecond pulse test in ``make test``
   * - R18
     - Stage1's sleep switches tie the tail and folding nodes to HPCS, which dips 8.9 mV at the bias release.
     - serious
     - The sleep switches tie the tail, both folding nodes and the non-inverting input to inn, which the resistors hold at the common, so the sense pin carries no switch.
     - whole bench (CI, pop row)
   * - R19
     - The mute shunt ramps in gate voltage, READY rises before the fade ends and power-down lasts 1.45 ms.
     - serious
     - Partly fixed. The shunt's gate ramp is 1.5 times as fast, the fade takes about 250 µs at tt, and READY rises 300 µs after unmute, which at fast came 11 µs before OUT settled (R45). The fade is still a subthreshold sigmoid of a linear gate ramp, not shaped in conductance, and the power-down takes about 1.4 ms at the slow corner. Both are listed as pending.
     - whole bench (CI, wake_settle and pop rows)
   * - R20
     - The catch devices carried 11 µA against an 80 µA need at ss, −20 °C, and the pair saw 1.24 V.
     - serious
     - Catch devices sized for the sink current, with a clamp on the folding nodes. The noise reads 5.92 µVrms at tt, 85 °C.
     - stress bench (CI, lv_pair row) and noise bench (CI)
   * - R21
     - The floor reference's steering pair left 4.8 of 6 µA at the slow corner.
     - serious
     - The reference side of the steering pair carries the floor's soft start, which falls to exactly zero once the ramp is up, with vrf 0.5 V under the ramp's top at the slow corner.
     - idle bench (CI, iq row at slow)
   * - R22
     - Mean − 3σ of the standing current was 0.36 mA at slow, with diode sense loads and a 1:100 MNS of one finger.
     - serious
     - See R28. The amplifiers' own offset was also cut by long-channel sources and mirrors.
     - idle bench (CI), 30 samples at every corner
   * - R23
     - stage2 was a mirror-loaded pair, not a folded cascode.
     - serious
     - stage2 folds its pair into PMOS cascodes and drives two skewed legs with NMOS cascoded sinks.
     - loop and thd benches (CI)
   * - R24
     - After a wake and sleep at slow, the supply current climbs to 2 µA within 4.4 ms. The pd bench starts only cold.
     - serious
     - The pd bench powers the driver up cold, wakes it with EN and the sequencer's outputs at the sequencer's own counts, drops them together and runs 8 ms on. Its figure is the worse of the cold current and the current after the sleep, each over a final millisecond in which it must hold still. It reads 0.0375 µA cold and 0.0374 µA after the wake at the fast corner, and 0.00058 and 0.00042 µA at tt, with no climb. The slow run stops on a time step 0.7 ms after EN falls, as the hold ramp's detector trips, so the climb at slow is neither reproduced nor ruled out.
     - pd bench (CI, fast); the slow case listed as pending
   * - R25
     - The 9.4 ms stress run took 20 CPU minutes a corner and timed out at slow.
     - serious
     - The stress bench is split by its state parameter into three short runs. Every state completes at every corner, state 2 with a 0.1 µs step limit that keeps ngspice's retries near the solution. With the hand-over step and all three drawn cells extracted, each clocked state takes about 20 CPU minutes, and a clean-clone CI run took 41 minutes on 8 cores, over the 30 that the specification aims at. The CI time is taken up by R38 and R42.
     - stress bench (CI) at state 1, 2 and 3, and the CI time printed by .ci/run
   * - R26
     - A floor amplifier cannot recover fast from a small tail and keep its gm near 1 µS.
     - fatal
     - Indirect compensation: o carries only tens of femtofarads, and recovery comes from the clamp band, not from the tail.
     - thd bench least idle-side current (CI), floor_loop margins (CI)
   * - R27
     - A bounded hold lets its gate go at a threshold.
     - serious
     - The hand-over is proportional: as the holds fade, the main loop takes whichever gate the offset frees through stage2's transconductance, with x1 near its balance point. With 3 mV in series with stage1's input, the largest 20 µs step of the hand-over is 1.9 mV for either sign (design deck at tt). Power-down mirrors it: the clamp comes back, then the holds ramp on, then the floor references fall.
     - whole bench (CI, pop row), ``make pop-offset-3sigma``
   * - R28
     - Sense drains at the diode loads and MNS of one finger give about 7.5 % sigma of the floor.
     - serious
     - MNS is 1:25 in four 10 µm units, MPS 1:25 in twelve. Both sense drains are held at the buffered common, ps through a PMOS cascode and ns by the fold device, and the floor reference is scaled to 25 µA with a 1 µA pedestal.
     - idle bench (CI), 30 samples at every corner
   * - R29
     - The stress bench cannot be cut below about 13 CPU minutes in one run.
     - serious
     - The lv_pair row runs the stress bench at state = 1, 2 and 3, each with at most one clocked wake.
     - stress bench (CI)

   * - R32
     - With a signal present when EN falls, the power-down pops. The shunt's fade moves OUT by 23 % of the held level in 20 µs, 4.7 mV of the whole bench's 20 mV rest and 62 mV with EN falling at a 20 Hz, 1 Vpp peak, after its gate has slewed for 0.5 to 0.8 ms.
     - serious
     - Open. The pop_signal bench wakes the driver, plays the 20 Hz tone and lets EN fall at either peak, and its row (10 mV at both peaks, every corner) is the project's own and listed. A fade servoed on the shunt's replica current was tried in design decks (see the design failures). Its ramp held OUT to 5.5 mV in 20 µs at tt, but its end stepped OUT by 7.1 mV at tt and 11.1 mV at slow, so it is not in the schematic. A new wake waits for ASLEEP.
     - pop_signal row (CI, listed)
   * - R33
     - Stress states 1 and 3 end while the driver still draws 1.35 to 1.45 mA.
     - serious
     - Every stress state that powers the driver down runs until the supply has stayed under 1 µA for over 100 µs, checked every 100 µs, and the measurement fails a run that ends awake. The power-down after RST_N at a tone peak is state 4, with its own row, lv_pair_reset.
     - stress bench (CI), states 1 to 4
   * - R34
     - The slow pd run stops 20 ns after EN starts to fall.
     - serious
     - The pd bench passes its 2 ms cold wait once and runs at the 100 kHz counts. At the slow corner it still stopped on a time step 20 ns after EN fell before the node shunt below was added to every bench, and it has not been run at slow since, so pd_after_wake_slow stays listed. The pd_current row (fast) is met.
     - pd bench (CI) at fast, pd_after_wake_slow listed
   * - R35
     - Nothing checks that the power-down has ended inside the pop window.
     - minor
     - The whole bench runs until asleep (see R33) and fails a run that ends awake. The slow run stopped on a time step in the bias release until every node of the whole bench was given a 1 TΩ shunt, about 1 pA at 1 V.
     - whole bench (CI)
   * - R36
     - The measurement tests pass with nine wrong measurements.
     - serious
     - Known-answer tests for idle, loop, whole, stress, pd and pop_signal. Each of the nine slips, applied to a copy of the measurement script, fails at least one test.
     - make test
   * - R38
     - CI needs 268 CPU minutes, about 42 time points for each CLK edge.
     - serious
     - The sequencer runs at 100 kHz and the whole bench stops CLK once READY has risen. The pd bench passes its cold wait once, the idle transient is 60 µs, and the longest benches are listed first. The CI time is printed by .ci/run, and the CPU minutes of each bench are recorded in the runs.
     - CI time printed by .ci/run
   * - R39
     - Documents overstate: pm_buffer marked as extracted, the bias-diode fault's "about twice", R25 calling the CI time open with no pending row, the pop at fast taken from the unmute.
     - minor
     - Each corrected. The README's results table is printed by a script that names the view of each row from its bench, and the fault's first lines give the 2.7 to 3.2 times that the idle bench shows.
     - the README's generated results table
   * - R40
     - A saturated shunt faded by a weak-inversion ramp still moves OUT by about 17 mV in 20 µs at −20 °C, at one peak only.
     - serious
     - Open with R32. The pop_signal row runs at both peaks, and the servo tried in design decks reads the shunt's current through a replica at each of its possible sources.
     - pop_signal row at both peaks (CI, listed)
   * - R42
     - The CPU budget does not hold with the additions.
     - serious
     - State 4 carries the power-down after the reset, the idle transient is shorter, and the longest benches start first. The loop's operating points are not added yet.
     - CI time printed by .ci/run
   * - R43
     - A 16-clock ready filter at 100 kHz puts READY at about 1.01 ms at slow.
     - serious
     - Every step is written in time with its count beside it: a 20 µs filter, 160 µs hand-over, 50 µs clamp release and READY 300 µs after unmute.
     - whole bench wake_settle (CI) at every corner
   * - R44
     - EN low for 50 µs and high again waits for ASLEEP, so OUT settles 3 to 5.6 ms after enable.
     - serious
     - A new wake starts only while ASLEEP is high. With EN low for 50 µs at tt the driver powers down, waits for ASLEEP and wakes again, with no step over 10 mV and nothing stuck, and READY rises 1.83 ms after EN returns. The 1 ms wake holds after EN has been low for at least the power-down time, 1.17 ms at tt.
     - make whole-en-low, the seq bench's EN-low cases (CI)
   * - R45
     - At fast READY rose at 0.705 ms, before OUT settled (0.716 ms); no document said where IN rests.
     - minor
     - Documents: READY ends the count, not the fade; IN rests within 20 mV of the common.
     - whole bench (CI)
