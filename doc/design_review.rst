Design review
=============

The plan was reviewed before design work by reading and arithmetic, with no simulation.
Each fault below was found with a failing case and fixed in the plan before the circuits were drawn up.
Cases Q1 and Q2 come from a second reading of the plan and the specification.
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
     - Logic bench, case "test mode after a conversion". The speed bench converts once before it enters test mode.
   * - R2
     - The frozen ring leaks through off devices during the 1 ms idle (several stages at ff and 85 C), so the latches jump when the sense gate opens and count_sense is off by up to 5 counts.
     - serious
     - A prime gate of 8 cycles at every start, with P0 taken two cycles later. The model carries the phase only within a conversion.
     - The prime gate is in the logic and is checked by the logic bench and the conv bench (three gates a conversion). The drift bench (two conversions 1 ms apart at ff and 85 C) is not built yet.
   * - R3
     - With 2 pF and a threshold near 0.5 V in moderate inversion the pulse's sensitivity was about 0.48 %/K, so the error budget reached 3 C and the resolution at ss and 85 C was 0.094 C to 0.099 C.
     - serious
     - The threshold device works deep in weak inversion near 0.3 V, the ramp capacitor is about 3.3 pF, and the budgets assume 0.75 %/K with a slow stage of at most 0.9 ns.
     - The cmp bench prints the threshold voltage. The model bench, which prints the sensitivity at both temperature ends, is not built yet.
   * - R4
     - d_cosim draws no current, so the power bench could not see the counter, the clock gate or the registers, and a clock gate stuck open would have passed.
     - serious
     - The power bench runs the synthesised logic as kit cells at transistor level, and the current budget is 6 uA with the logic at 2.1 uA.
     - Not built yet: the power bench runs the logic in d_cosim until the flow produces the gate-level netlist.
   * - R5
     - A freeze while node c crosses the latch threshold lets the c latch resolve slowly, so qc can send a runt to the counter and the decoder disagrees with it by 6 counts or more.
     - serious
     - A metastability filter after the c latch, so that qc makes a full edge or none.
     - Freeze bench, row freeze_count_error.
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
     - The cmp bench prints the delay. The model bench, which characterises t_cmp at 1.7 V, 1.8 V and 1.9 V, is not built yet.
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
