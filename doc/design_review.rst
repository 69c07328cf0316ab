Design review
=============

The plan was reviewed before design work by reading and arithmetic, with no simulation.
Each fault below was found with a failing case and fixed in the plan before the circuits were drawn up.
Cases Q1 and Q2 come from a second reading of the plan and the specification.
Cases R10 to R17 come from a review of the first whole circuit, which was run as well as read, and R18 to R22 from a reading of the revised plan.
Cases R23 to R32 come from a review of the built monitor, which was run at corners and mismatch draws beyond CI's own, and R33 to R38 from a reading of the plan revised after it.
The last column names the test or run that guards the fix, or says that its part is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - After done the clock gate stayed closed and test mode stopped the sequencer, so P0 and the tester's count were never taken and the speed rows read a stale count.
     - fatal
     - The clock gate is open while start, busy, the hold-off or the synchronised test_mode is high, and test_mode has its own two-flop synchroniser.
     - Logic bench, cases "test mode after a conversion" and "window after the hold-off". The speed bench enters test mode straight after the hold-off.
   * - R2
     - The frozen ring leaks through off devices during the 1 ms idle (several stages at ff and 85 C), so the latches jump when the sense gate opens and count_sense is off by up to 5 counts.
     - serious
     - A prime gate of 8 cycles at every start and on entry to test mode, with P0 taken two cycles later. The model carries the phase only within a conversion.
     - The prime gate is in the logic and is checked by the logic bench and the conv bench (three gates a conversion). Drift bench at ff and 85 C, row drift_count_error (0 counts, with 0.35 stages of drift over the idle). At this core's node capacitance the drift moves no latch, so the bench also passes with the prime removed and does not by itself show that the prime is needed.
   * - R3
     - With 2 pF and a threshold near 0.5 V in moderate inversion the pulse's sensitivity was about 0.48 %/K, so the error budget reached 3 C and the resolution at ss and 85 C was 0.094 C to 0.099 C.
     - serious
     - The threshold device works deep in weak inversion near 0.3 V, the ramp capacitor is about 3.3 pF, and the budgets assume 0.75 %/K with a slow stage of at most 0.9 ns.
     - The cmp bench prints the threshold voltage. The model bench prints the sensitivity at both temperature ends (0.682 %/K at -20 C and 0.867 %/K at 85 C at tt, model, CI run of commit cd7ea85), which misses the 0.75 %/K budget at the cold end (sensitivity in the pending list), and the rows resolution and temperature_error, which are met.
   * - R4
     - d_cosim draws no current, so the power bench could not see the counter, the clock gate or the registers, and a clock gate stuck open would have passed.
     - serious
     - The current budget is 6 uA with the logic at 2.1 uA. The logic as kit cells at transistor level is beyond a CI run, so the power bench adds the routed logic's current from OpenSTA at tt, with the activity of a gate-level Icarus run of one conversion and the rest of 1 ms, to its transistor figure.
     - Power bench, row supply_current, which prints the analog part, the logic part and their sum. The planted fault clock_gate_open is caught by the logic bench, which counts gated-clock edges while idle.
   * - R5
     - A freeze while node c crosses the latch threshold lets the c latch resolve slowly, so qc can send a runt to the counter and the decoder disagrees with it by 6 counts or more.
     - serious
     - A metastability filter after the c latch, so that qc makes a full edge or none.
     - Freeze bench, row freeze_count_error (1 in every sample at tt, ss and ff). Its bisection runs stop at least 24 ns after their freeze (4 ns before), so the latch has resolved before qc is judged, and a qc left between the rails counts as an error.
   * - R6
     - Nothing stopped a start right after reset, before the reference had settled, and 1 % of current error is 1.3 C.
     - serious
     - busy stays high for a hold-off of 2048 cycles (64 us) after reset, and the reference must settle to 0.05 % within half of it.
     - Startup bench (settle_us, row startup_settle). Logic bench, case "start in hold-off ignored".
   * - R7
     - A tester window of more than 16384 ring periods wraps the 14-bit cycle difference, so the count reads low with overflow clear.
     - serious
     - A clk-domain timer sets overflow when the tester's window passes 640 cycles (20 us), and counts saturate at 65535.
     - Logic bench, case "long tester window" (40 us).
   * - R8
     - A comparator output stage biased at a fraction of a microampere takes tens of nanoseconds, so its delay moved the pulse by about 0.3 % over 1.7 V to 1.9 V.
     - serious
     - A regenerative output stage biased at a few microamperes only while ramp_run is high.
     - The cmp bench prints the delay. The model bench characterises t_cmp at 1.7 V, 1.8 V and 1.9 V and prints its change (t_cmp_supply_ns), and temperature_error includes the supply. The change is 0.7 ns to 0.9 ns (model, CI run of commit cd7ea85), over the 0.5 ns budget, but the pulse meets its own supply row pulse_supply (at most 0.05 %).
   * - R9
     - A phase latch whose input stage stays powered draws 1 uA to 2 uA of crowbar current through the whole idle when its ring node froze mid-swing.
     - serious
     - The latches' input stages are clocked off while en is low.
     - Idle bench, row idle_current.
   * - Q1
     - In test mode a second tester window without dropping test_mode added to the first, because P0 was taken only when test_mode rose, and the 14-bit cycle difference could wrap with no flag.
     - serious
     - After each window's count is stored, P is copied into P0 and the window timer is cleared.
     - Logic bench, case "second tester window".
   * - Q2
     - A sense gate that ends while c is within millivolts of the latch threshold can leave qc resolved high with c frozen below the threshold. A plain latch then follows c down and up again when the window opens, and the counter counts one ring edge twice.
     - serious
     - The phase latches close on a delayed copy of en, after the ring has stopped, so they judge the same frozen voltage that they see when the ring restarts. A weak keeper gives the latch input about 0.15 V of hysteresis, so qc holds its state until c has clearly moved on.
     - Freeze bench, which resumes the ring after each of its 11 freezes (count_error 1 at tt, ss and ff). The counter in that bench is still the d_cosim model, so partial clocking of kit-cell flops is not yet simulated.
   * - R10
     - The whole-circuit rows depended on the machine and on step control. Seven whole-circuit runs of about 35 CPU minutes each were stopped at signoff's 30-minute limit, and the speed deck repeated a whole conversion before its window.
     - serious
     - The speed deck enters test mode straight after the hold-off. The hold-off runs at a maximum step of 20 ns once the ring is held (R14). The conv and power decks run at ngspice's trtol of 7, where the ratio, the pulse and the count error hold against trtol 1 at tt and the raw counts do not, so they are printed for diagnosis only. The speed deck keeps trtol 1.
     - The step-control runs named in the README and in signoff/pending (step_control), on the extracted core at tt, ss and ff. The speed deck now runs at reltol 2e-4, without the idle analog blocks. On the extracted core the conv deck's trtol 7 first gave 84 counts of count_error at ss, where trtol 1 gave 0: the latch filters left qc low for only 0.75 ns of a 4.6 ns period, and trtol 7's steps missed some of those pulses. With the filters' pull-ups widened (doc/failures.rst) count_error is 0, 1 and 1 at trtol 7 and 0, 0 and 1 at trtol 1. The ring period at trtol 7 stays 1.4 % to 2.6 % off, so step_control stays in signoff/pending.
   * - R11
     - No feedback loop's stability was shown: the reference's positive loop and the comparator's regulated cascode and clamp loops.
     - serious
     - A stability bench with loop breaks in .ac, locked rows ref_loop_gain and cmp_phase_margin.
     - Stability bench at tt, ss and ff. ref_loop_gain is met (0.341, 0.343 and 0.339 in the CI run of commit f522331). The regulated cascode missed cmp_phase_margin (26.6, 26.0 and 28.8 degrees) after three recorded attempts, and the replica-biased comparator of R23, whose only loop is the clamp loop, meets it.
   * - R12
     - conv_count_error passed on a broken conversion, such as a comparator that never fires or fires at once.
     - serious
     - The locked row conv_ratio_corners holds the ratio to 0.2 to 1.5 at every corner, and the conversion measurement fails on a zero count.
     - Conv bench at tt, ss and ff.
   * - R13
     - The comparator's sense gate is about 1.4 pF of the ramp's 3.4 pF, so a model with a constant C_ramp misses the transistor ratio by more than 0.3 %.
     - serious
     - The model takes the ramp's charge at the trip from block simulation at each corner and temperature.
     - The model bench takes Q_trip from block simulation at every temperature and supply and prints the effective C_ramp at both temperature ends. The agree bench holds model_agreement at every corner.
   * - R14
     - The first conversion after power-up started from a balanced ring, whose escape time was set by step control alone (7 ns to over 380 ns), and count_sense came out 61 counts short in one run.
     - serious
     - The logic's ring_hold output holds ring node a low through a kit buffer and a small NMOS from reset until the first prime or the entry into test mode.
     - Conv bench, row conv_escape (at most one ring period from the opening of the first prime to the ring's first full edge). Logic bench, cases on ring_hold.
   * - R15
     - Start-up and the latches were judged without mismatch.
     - serious
     - startup_time runs eight fixed-seed mismatch samples at every corner. Each device draws its own mismatch because instances are repeated.
     - Startup bench with its eight samples. Offset bench, row cmp_offset, with eight samples at every corner. Freeze bench, row freeze_count_error, with eight samples at every corner.
   * - R16
     - The power bench gave no figure. Its .meas lines failed in the first transient, and a second transient ran with the logic dead.
     - serious
     - The power deck runs one transient, and its figures come from a measurement of that run which fails without a done, ring activity or a count.
     - Power bench, row supply_current, which also prints the conversion's charge and the ring's running time.
   * - R17
     - Test-mode counts rose by 9.84 % and 9.59 % between process corners, short of the 10 % of both speed goals.
     - serious
     - The stages' pull-ups (0.84/0.15) and pull-downs (0.42/0.15) are at minimum length, and MOS gate loads of 1.3 um by 1.3 um hold the period, because the kit's corners move threshold and effective size but not gate capacitance.
     - Speed rows and both goals in CI on the extracted core, with the loads resized there to 0.6 um by 0.6 um (rises of 23.9 % and 21.7 %).
   * - R18
     - The comparator's margin was defined with the ramp held still, where the comparator has already tripped.
     - serious
     - The margin is taken over the ramp with the ramp's overlap current supplied, backed by a current step during a real ramp.
     - Stability bench. Its operating points are stepped along v_ramp with the gate-drain capacitance times the ramp slope injected at the sense drain, from reset to a tenth of the clamp's starting current, and a 20 nA step into i_load during a real ramp prints the ringing.
   * - R19
     - Convergence judged on counts alone is a lottery, because one count is 0.03 % to 0.05 % of the ratio.
     - serious
     - Step control is judged on the ratio, the pulse and the interpolated ring period, with counts within 2 and count_error within 1.
     - The step-control runs named in the README.
   * - R20
     - A drift bench without the prime cannot test R2.
     - serious
     - The drift bench drives the real sequence: a gate, 1 ms idle, the prime, two cycles, P0 and the sense gate.
     - Drift bench, row drift_count_error, which compares the sense count with the ring's transitions inside the sense gate only.
   * - R21
     - The planted model fault could not fail temperature_error, since the two-point trim removes its gain error.
     - serious
     - The model bench prints the supply sensitivity of t_pulse as a row of the project's own, and the fault is aimed at it.
     - Model bench, row pulse_supply, and the fault ramp_mirror_no_cascode, which moves the row at tt from 0.041 % to 0.162 % on the present circuits (model, signoff sim of the model bench at tt on a patched copy, nominal sample), and is caught in CI.
   * - R22
     - The second round of benches pushed the whole-circuit runs from 7 to 10 and CI past 150 CPU minutes.
     - serious
     - Block simulations from operating points, the logic fault aimed at the logic bench, and a CPU table of every bench.
     - The model's block simulations start from operating points and run ramps at six temperatures at 1.8 V and at the supply ends only at -20 C and 85 C. The logic fault is caught by the logic bench. The README's CPU table gives every bench's CPU time in CI.
   * - R23
     - The comparator's regulated cascode had 26 to 29 degrees of phase margin, and the capacitor that bought margin had to be slewed by the booster's 38 nA, so the delay rose from 31 ns to up to 98 ns. The delay spread from 8 ns (sf) to 48 ns (ss, cold).
     - serious
     - The booster is gone. The sense cascode takes its gate from a replica stacked on two threshold fingers, so the sense drain sits at the threshold's drain voltage at the crossing with no local loop. While ramp_run is high the cascode carries twice i_cmp more than the sense current, which keeps the sense drain's pole fast. An lvt device stacked above the cascode and an lvt cascode under the gain stage's sinks keep i_load and gain_out, which follow vdd, off the trip. The clamp loop, the only loop left, has 200 fF on gain_out. The worked headroom at ss, 1.7 V and -20 C is in doc/failures.rst.
     - Stability bench, row cmp_phase_margin, met at tt, ss and ff (67.3, 70.6 and 58.3 degrees, CI run of commit f522331). Offset bench, cmp_offset with eight samples (-12.4 mV to 7.1 mV over the 24 samples). Model bench, pulse_supply (0.041 %, 0.031 % and 0.043 % on the nominal parts, up to 0.087 % in mismatch samples, listed as pulse_supply_mismatch) and temperature_error. The delay is at most 47 ns at tt, ss and ff and 35 ns at sf and fs, its drift at most 0.19 ns/K at the sign-off corners and 0.27 ns/K at sf and fs (cmp and model benches, doc/crossings.rst), within budget. Its change over 1.7 V to 1.9 V is 1.0 ns to 1.5 ns, over the 0.5 ns budget (cmp_delay_supply in signoff/pending), and the pulse moves by 0.28 % at sf and -20 C (cmp_supply_sf). The model bench's split gives the comparator's part of the worst error as 0.19 C, 0.11 C and 0.29 C at the nominal parts, and the worst error with eight samples falls from 1.37 C, 1.62 C and 1.45 C to 0.86 C, 0.90 C and 0.94 C, against 0.76 C, 0.83 C and 1.09 C with the regulated cascode.
   * - R24
     - startup_time held only in CI's own eight draws at ss (19.74 us against 20 us), and other draws exceeded 20 us.
     - serious
     - Start-up within 15 us on the row's clock (5 us after the supply reaches its final value) in every sample. The old booster loop swung i_load between 0.09 V and 1.44 V while the supply came up at ss, beyond the reference's output compliance, and moved i_ramp by 1.2 % until 17 us. The comparator without that loop and a reference core at two units a branch bring the ramp case inside the budget.
     - Startup bench, row startup_time with eight samples at every corner (worst 13.26 us, 13.92 us and 11.34 us at tt, ss and ff, CI run of commit 6d5d804). ``make startup-samples`` runs 30 samples at ss: 11.78 us to 13.92 us, all within 15 us, and the slow return -6.65 us to -5.37 us (lone run of commit a2e2c9c). From seeded states with the supply already up the current settles within 1 % in 10 us or less at ss.
   * - R25
     - A start in the cycle of done, and in the two cycles after test_mode fell, was lost.
     - serious
     - The sequencer is idle in the cycle of done, so a start there is taken. In test mode a start is held and runs when test mode ends. A start while busy is low is always taken, and the datasheet says so.
     - Logic bench, cases "back-to-back from done" and "start right after test mode", on the RTL and the routed netlist.
   * - R26
     - The logic bench could not see a window of 127 cycles or a missing overflow term, and ran neither a reset nor test mode during a conversion. The unknown-output check looked at five instants.
     - serious
     - New logic-bench cases, and the unknown-output check on every clk edge after the first reset.
     - Logic bench, 19 cases, all passed on the RTL and the routed netlist: window_en high for exactly 128 clk periods in every conversion, a 45 us tester window that wraps the cycle difference (count 1696, overflow set), reset and test mode during a conversion, every phase state and a counter wrap at a snapshot.
   * - R27
     - P0 and P1 were taken on the clk edge that restarts the ring, and asynchronous clock groups hid that path from timing.
     - serious
     - Each snapshot is taken on the second edge after the edge that closes a gate, and the next gate opens on the third. The SDC cuts the ring-to-clk paths and the reset-to-ring paths one by one, each with its reason.
     - Logic bench, case "snapshot spacing", which forces an invalid phase on every edge except the snapshot's own. The flow's check_setup reports no unconstrained path.
   * - R28
     - The logic's power accepted a total with no activity annotated, and left out the nets driven from ports, the free 32 MHz clk among them. The logic drew 3.98 uA against its 2.1 uA budget.
     - serious
     - flow/logic_power.py fails when a pin lacks activity and adds C * V^2 * f of every port-driven net from the routed parasitics. A ripple counter on qc, kit clock gates on the snapshot and result registers, and the clock gate placed beside the clk pin.
     - tests/test_logic_power.py (unannotated report, which must fail). The logic draws 2.33 uA with the port nets (0.45 uA), still over its budget (power_logic in signoff/pending). supply_current reads 6.14 uA (3.81 uA analog and 2.33 uA logic, CI run of commit f522331).
   * - R29
     - The noise deck held run low with the ramp near ground, so the sense pair and the detector were off, and trim readings carried the noise of one conversion.
     - serious
     - The noise deck runs with run high and the ramp held at the threshold, from 1 Hz, and the model prints the noise of one reading, of the mean of 16 conversions 1 ms apart, and the worst error plus three times one reading's noise, all as estimates.
     - Model bench, row noise_reading of the project's own (at most 0.2 C). One reading's noise is 0.32, 0.27 and 0.36 C rms at tt, ss and ff (estimates), down from 0.58, 0.50 and 0.71 C with the regulated cascode, and still over budget (noise_reading in signoff/pending). Screened variants of the comparator reach 0.26 C at ff at best within the 100 ns delay budget, so the row needs a front end with more sense current (doc/failures.rst).
   * - R30
     - Six temperatures carried the error, the ramp current was taken in reset, K2 was never compared with its fit, and the agree bench compared one temperature.
     - moderate
     - A grid of 10 C with 85 C added, the ramp current during the rise, a row k2_drift of the project's own (at most 2 %), and tests in which the supply terms stay untrimmed.
     - Model bench and tests/test_model.py. k2 was refitted to 2.80e-3 after the comparator changed, and k2_drift reads 0.16 % at tt (CI run of commit f522331). ``make agree-temps`` gave 0.011 % at -20 C and 0.027 % at 85 C at tt (agree bench, nominal sample, present circuits).
   * - R31
     - ``make cosim`` did not build gro_core's GDS, so the README's conversion stopped with no value on a fresh clone.
     - serious
     - ``make conversion`` builds the co-simulation and the GDS, runs a conversion at tt and prints the counts, the ratio and the temperature read with the typical part's trim.
     - ``make conversion`` on a fresh clone of commit d0aff3e with an empty HOME: count_sense 3893, count_window 7325, ratio 0.531468, 27.15 C.
   * - R32
     - The flow timed the slow corner at its slowest ring period, checked hold only hot, and failed only on the word Error.
     - moderate
     - qc at 4.554 ns at ss, a cold fast view (ff_n40C_1v95) for hold, and a flow bench that fails on slew, capacitance and unannotated nets.
     - Flow bench: setup and hold slack 3.236 ns and 0.216 ns slow, 1.598 ns and 0.100 ns fast (the worse of hot and cold), and no slew, capacitance or annotation finding (lone run of make flow).
   * - R33
     - A start-up budget of 10 us from the start of a 10 us supply ramp left the reference no time.
     - serious
     - The budget is 5 us after the supply reaches its final value, 15 us on startup_time's clock.
     - As R24.
   * - R34
     - A noise budget of 0.1 C rms a reading needs about three times the reference's current, and the noise deck started at 1 kHz.
     - serious
     - The budget is 0.2 C rms a reading, with the spectrum from 1 Hz and the trim's sixteen readings averaged over their real spacing.
     - As R29.
   * - R35
     - In test mode the tester's asynchronous window could restart the ring on a snapshot edge.
     - serious
     - A clk-domain flop (test_window) follows the synchronised test_gate and drives gro_core's test_gate pin, so the window is a whole number of clk cycles.
     - Logic bench, cases "test_gate raised on the P0 edge" and "windows one cycle apart". Speed bench: 5998, 7436 and 9049 counts at ss, tt and ff (lone runs of the present logic), count_error 0, 0 and 1, rises 1.2397 and 1.2169.
   * - R36
     - A one-point trim on the linear ratio turns the pulse's process gain into 7 C to 12 C at the range ends.
     - serious
     - The one-point trim sets the offset of ln(ratio) at 27 C, with slope and curvature fixed from the typical nominal part.
     - Model bench (eight mismatch samples a corner, CI run of commit 6d5d804) and tests/test_model.py. After a one-point trim the worst error over -20 C to 85 C and 1.7 V to 1.9 V is 0.27, 0.39 and 0.53 C on the nominal parts at tt, ss and ff and 0.32 C to 1.60 C with mismatch, because the slope in the mismatch samples lies up to 2.4 % from the typical one. The same trim on the linear ratio gives 12 C to 20 C at ss and ff.
   * - R37
     - Two arm cycles could not meet the snapshot rule.
     - moderate
     - Arm is three cycles.
     - As R27.
   * - R38
     - The worst error at every corner came from one mismatch draw whose i_ramp was 17 % low, because the reference's offset adds to its 70 mV PTAT voltage and leaves a curvature that the fixed correction cannot follow.
     - serious
     - The PMOS mirror units are 0.84 um by 18 um in place of 0.42 um by 6 um, with the same w/l, because a mirror's current mismatch at a fixed current and w/l falls as 1/l. Units of twice the width in the NMOS pair left the spread as it was. The core runs at two units a branch with half the resistor, so vgp settles twice as fast as with one.
     - Spread of i_ramp over eight samples: 2.2 % at tt and 2.9 % at ss (startup bench, CI run of commit 6d5d804), from 8.1 % and 10.4 % (a deck of the reference and its loads run by signoff sim, outside CI). Model bench, temperature_error with eight samples (0.96 C, 1.01 C and 0.94 C worst in the same run, so the 1 C stretch goal misses in 1 of 24 samples; the reference's part is at most 0.20 C) and the split's reference part. startup_time as R24.
   * - R39
     - A 1 us supply dropout left vcn charged, so the kick was cleared at once: 44 us at ss.
     - serious
     - The kick's clear also waits for arm, which a falling supply discharges.
     - Startup bench, row startup_dropout.
   * - R40
     - A dropout with a 100 us return: the kick cleared at 0.8 V and vcp held the cascodes off: 41 us at ss.
     - serious
     - The follower's sink has its own uncascoded leg on vgp.
     - Startup bench, startup_slow_return; fault follower_sink_on_na.
