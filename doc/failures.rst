Design failures
===============

Each entry is a failure met while the design was built, with its cause and the fix that was made.

Logic in d_cosim read as all zeros
----------------------------------

The first whole-circuit run never started a conversion: busy stayed low through the hold-off.
The logic's 40-bit output vector came back from d_cosim as zeros, because the Icarus shim passes at most 32 bits a port.
The wrapper now has an 8-bit flags port and a 32-bit counts port, which d_cosim maps in port order.

Hold-off too slow to simulate
-----------------------------

With the 32 MHz clock driven from the deck through a kit buffer and an adc_bridge, every clock edge became a breakpoint of the analog solver, and the 64 us hold-off alone took about 5 CPU minutes (17.7 s for 4 us at tt).
The clock reaches nothing but the logic, so the d_cosim wrapper now makes it in Verilog time, and only the logic's output changes reach ngspice.

Outputs unknown after a reset held from time zero
-------------------------------------------------

With rst_n low from the first instant, the flops of the testbench's first version saw no falling edge and stayed unknown.
The benches now raise rst_n at time zero and pull it low 5 ns (Icarus bench) or 20 ns (decks) later, as a power-on reset pulse does.

Logic bench counted done on a racing edge
-----------------------------------------

The bench counted done strobes at the rising edge of clk, the same instant at which the gated-clock flop raises done, so strobes were missed or not by event order.
The bench now counts rising edges of done itself.

Counter stepped twice for one qc edge
-------------------------------------

The first whole-circuit conversion at tt reported count_window 11096 against 6512 ring transitions (count_error 4584).
The adc_bridge between qc and the counter had separate low and high thresholds, so an edge that spent a time step between them passed through an unknown state, and Verilog takes both 0 to x and x to 1 as rising edges.
The bridges into the logic now switch at one threshold, vdd/2.

Comparator delay of 500 ns with a plain cascode on the sense drain
------------------------------------------------------------------

The sense device (W/L of 8000, so that its V_gs sits near 0.3 V) carries about 1.8 pF of junction and overlap capacitance on its drain, and with only a cascode there the drain's movement absorbed most of the signal current, so the delay was about 495 ns at tt.
The drain is now held still by a regulated cascode whose booster copies the threshold device, and the decision is made on the small i_load node.

Comparator cascode cut off by the ramp's overlap current
---------------------------------------------------------

With the booster alone, the current that the ramp injects through the sense device's gate-drain overlap (about 0.7 pF times the ramp slope) pushed the drain up while the sense current was small, cut off the cascode, and the comparator never tripped at tt.
A bleed sink of 0.44 of i_cmp on the sense drain now exceeds the overlap current.

Comparator tripped at run rise
------------------------------

With the run switch on the drain side of the output sink, charge sharing at the rising edge of run flipped and latched out at tt.
The switch now sits on the source side of the sink.

Comparator clamp without headroom at ss
---------------------------------------

At ss, -20 C and 1.7 V the high-threshold clamp saturated its loop, and the comparator tripped with the ramp at 0.12 V.
The clamp is a low-threshold device, and the gain device is a pfet_01v8 of l = 0.35 um, which also cured early trips at ff and 85 C where a short low-threshold gain device had pinned i_load at the mirror's compliance.

Comparator delay moved with the supply
--------------------------------------

An inverter-threshold detector changed the delay by 5 ns over 1.7 V to 1.9 V, and a fixed-bias replica clamp by 19 ns.
A run-gated current-ratio detector with cascodes and the clamp loop bring the change to 0.03 ns.

Low-threshold device as the threshold reference
-----------------------------------------------

nfet_01v8_lvt extrapolates to only about 0.6 V at 0 K, which limits the pulse's sensitivity to about 0.6 %/K, so the threshold and sense devices are nfet_01v8.

Reference held off at ss by regular-threshold cascodes
------------------------------------------------------

The PMOS cascodes of the reference needed vdd of at least 1.6 V at ss, so the loop came alive only at the end of the supply ramp.
They are low-threshold devices now.

Reference moved with the supply
-------------------------------

The uncascoded sink of the vcp generator moved i_ramp by 0.08 % over 1.7 V to 1.9 V, M2's drain moved the current by 0.025 % per mV, and a follower with its body on vss moved vcp by 24 mV.
The sink is cascoded, M2 has a longer low-threshold cascode, and the follower's body is tied to its source in its own p-well.

Model error at ss for long narrow devices
-----------------------------------------

nfet_01v8 and pfet_01v8 of w = 0.42 um and l = 20 um, and pfet_01v8_hvt of w = 0.42 um and l = 8 um, stop the kit's ss models with "Pclm is not positive".
These sizes are not used.

Reference start-up stuck from seeded states
-------------------------------------------

Seeded initial states found several stuck or slow starts: vcp held near vdd blocked the cascodes, the vcp and vcn generators could lock each other out, the kick devices were weak at ss with their body on vdd, and low cascode sources blocked one branch.
A diode-chain start-up could not both kick at ss and stay shut at ff.
vcp now comes from a follower on vgp, kick devices switched by vcn and p1 take the loop out of the zero-current state, their bodies are tied to their sources, and a small capacitor kicks the loop during the supply ramp.
A regular-threshold kick device leaked 0.67 nA at ff, which the mirror's stronger inversion (vgp lower) now avoids.

PTAT slope too flat with short beta-multiplier devices
------------------------------------------------------

With l = 1 um, M1 and M2 gave a PTAT slope of 0.215 %/K. With l = 2 um it is 0.266 %/K.

Ramp loaded by the comparator's sense gate
------------------------------------------

With 3.3 pF of MIM, the whole-circuit conversion at tt gave a pulse of 2.90 us and a ratio of 0.726, outside 0.45 to 0.55, because the comparator's sense device adds about 1.4 pF of gate capacitance on v_ramp.
The MIM capacitor is now about 2.0 pF, and the cmp bench gives a pulse of 2.14 us at tt.
Note that part of the ramp capacitance is now a MOS gate, whose value moves with temperature and process.

Start-up bench with trapezoidal integration
-------------------------------------------

After an .ic start, trapezoidal integration kept a false doubled current in the measuring source, so the start-up bench uses gear integration.

Phase latch sampled a stage late
--------------------------------

The first phase latches closed together with en and lagged the slow edge of the ring by about 0.55 ns, one stage delay at tt, so a freeze left c at 1.52 V with qc low.
The latches are now clocked by latch_en, which rises 0.18 ns to 0.30 ns after en and falls 1.2 ns to 1.9 ns after it, so they close only once the ring has stopped and judge the frozen node voltage.

Ring current too high
---------------------

The first gro_core drew 117 uA while running at tt, from a strong keeper with a large gate on the latch node and crowbar current in the Schmitt triggers.
Keepers made weak by long series devices with their gates on the rails, and weaker Schmitt feedback, bring it to 86 uA.

Pass-gate latch pushed the ring backwards
-----------------------------------------

A pass-gate latch input shared charge with a frozen ring node when the gate reopened, pulling c from 1.07 V to 0.80 V across vdd/2 at tt (count_error 3), and at ss, -20 C and 1.7 V the pass gate barely conducted at mid-rail.
The latch input is a clocked inverter.

Negative idle current at ff
---------------------------

Pulling ring node b from 0 V to mid-rail coupled the floating nodes a and c above vdd at ff and 85 C, and their junctions discharged into vdd, so the idle bench read -0.92 nA.
The idle bench now starts b at mid-rail.

Minimum-length PMOS leakage
---------------------------

A minimum-length pfet_01v8 leaks about 45 nA per um of width at ff and 85 C, which alone would break the 10 nA idle limit, so every PMOS in gro_core has l of at least 0.25 um.

Freeze bench reran Icarus after a reset
---------------------------------------

d_cosim runs its Icarus simulation only once in an ngspice process, and after a reset it stops with "This VVP simulation has already run", so the freeze bench could not loop over transients with the counter in place.
The bench finds the freeze instants in runs without the counter, then writes a second deck with the counter and decoder and sources it for one long transient.

Whole-circuit runs over the time limit
--------------------------------------

With the final gro_core, every whole-circuit run in CI was stopped at signoff's 30-minute limit, and so was a lone conv run at tt with `signoff sim`.
Most of the cost is step control.
ngspice lowers trtol from 7 to 1 once XSPICE devices are present, and at trtol 1 a conversion (about 1,900 ring periods) needed 1.03 million Newton iterations and 1,852 CPU seconds, even with the hold-off cut to 16 us for the test (old gro_core, about 1.8 ms an iteration for about 320 devices).
The ring alone, with no XSPICE device, needs about 450 iterations a period at trtol 1 and 145 at trtol 7, and a tighter reltol or chgtol costs as much as trtol 1 for the same period.

Three changes were tried against the target of 5 CPU minutes for a conversion at tt.

1. The comparator's 32 threshold and sense fingers as two devices with nf = 16 saved 1.8 % (715 s against 728 s, both at trtol 7), too little to change the schematic, so the fingers stay.
2. trtol 7 (`set xtrtol=7`) in the conv and power decks cut the iterations of a conversion from 1.01 million to 390,000. At tt the ratio moved by 0.026 % (0.534545 against 0.534685), the pulse by 0.0014 %, and count_error was 1 in both runs, but the ring ran 1.05 % slow and the raw counts fell by 1 %, so those decks print the counts and the period for diagnosis only. The speed deck, whose figure is a raw count, keeps trtol 1.
3. With the ring held from reset (see the next entry), the hold-off runs at a maximum step of 20 ns instead of 2 ns, which cuts its cost from about 150 s to 16 s and changed no count at trtol 1.

A conversion at tt now takes 811 CPU seconds in a lone run with seven other runs on the machine, and 845 in CI, so the target is still missed, and the row stays in signoff/pending as conv_cpu_time.
The remaining cost is the ring itself, and a cheaper conversion needs a cheaper ring model or fewer devices switching with it.

Ring started from its power-up balance
--------------------------------------

After the hold-off the ring had never run, and its nodes sat near mid-rail when the first prime opened.
Its escape from that balance was set by step control alone. In a run at tt with trtol 1 it took 34 ns (10 ring periods), and in earlier runs 7 ns to over 380 ns, in one of which count_sense came out 61 counts short.
The logic now raises ring_hold from reset until the first prime or the entry into test mode, and an NMOS in gro_core holds node a low meanwhile, with dummies of the same size on b and c.
The conv bench prints the escape time in ring periods (0.31 at trtol 1 and 0.33 at trtol 7, at tt), held to at most one period by the row conv_escape.
The hold devices add about 0.4 fF to each node, and the ring period at tt rose by 1.7 %.

Power bench without a figure
----------------------------

The power deck measured with .meas lines whose vectors the deck's save list left out, so every measure failed, and ngspice then ran the transient a second time, where d_cosim refused to restart and no conversion happened.
The power figures now come from the measurement script, which reads the one transient's data and fails when the run shows no done, no ring activity or a zero count.

First tester window after reset
-------------------------------

In the first CI run of the speed deck, the first tester window after reset counted 6371, 7009 and 7694 against 6368, 7006 and 7690 ring transitions (ss, tt, ff).
The phase latches are transparent only while the ring runs, so until the first gate they hold their power-up state, and P0 was taken from that state. When the gate opened they jumped to the ring's real state.
Entering test mode now primes the ring for 8 cycles as a conversion does, and P0 is taken two cycles after the prime, with busy high until then. The row speed_count_error holds the count to the ring's transitions within 1, and in lone speed runs the counts now equal them at every corner (6369, 7007 and 7692).

Co-simulation behind the analog solver at ss
--------------------------------------------

The first CI run of the conv deck at trtol 7 converted at ss (ratio 0.915, count_error 0), but ngspice printed "XSPICE time is behind vtime" and the Icarus shim "time reversal" at the two clock edges that raise and drop done, so signoff voided the run.
After the window the analog side is quiet and takes long steps. When such a step passes a clock edge at which the logic's outputs change, d_cosim cuts it back to just after that edge, and where the shortened step fails again, ngspice retries at a time before the edge, which the co-simulator has already passed.
whole_chip.spice now holds a source whose corners put a time point on every clock edge and 10 ps after it, from just before the hold-off ends, so no step passes an edge and none is cut.

Regulated cascode short of phase margin
---------------------------------------

The stability bench found the comparator's regulated cascode (booster and cascode) with 26.5 degrees of margin at tt, -17.2 degrees near the end of the ramp at ss and 28.8 degrees at ff, against the 45 degrees of cmp_phase_margin.
Its loop gain is about 24, with the dominant pole near 20 kHz and a second pole set by the booster's 38 nA load on cas_gate.
Three attempts were made at tt with the stability and cmp benches, and none is kept.

1. A capacitor at the booster's output (0.51 pF of MIM on cas_gate, with 20 fF on gain_out) gave 57 to 61 degrees at every corner, but the comparator's delay rose from 31 ns to 98 ns and the pulse from 2.1379 us to 2.2177 us, because the booster's small current must slew cas_gate as the sense current rises. With 0.1 pF and 0.2 pF the margin was 37.5 and 45.3 degrees at 53 ns and 69 ns of delay.
2. A booster of half the width at the same current density, with the gain_out capacitor, gave 24.3 degrees (19 ns). Widening the cascode as well gave 25.5 degrees (29 ns).
3. A Miller capacitor of 20 fF or 50 fF from cas_gate to sense_drain gave 27.4 and 29.0 degrees at 42 ns and 64 ns.

The 20 fF on gain_out alone lifts the clamp loop from 44.7 to 60 degrees, but it leaves the cascode loop as it was.
The row stays in signoff/pending with its best figure from the cells as drawn.

Clamp loop open at ss
---------------------

At ss, 1.7 V and -20 C the gain stage cannot carry its bias at a source-gate voltage of about 0.82 V, so gain_out sits near 5 mV through the whole ramp and the clamp loop's gain is 0.09 (46.8 at tt).
A low-threshold gain stage and detector restored the loop (gain 19, 37 degrees) but raised the delay at ss from 24.7 ns to 137 ns, so it was not kept, and the case is listed in signoff/pending.

Stability bench latched at its operating point
----------------------------------------------

With ramp_run high, the operating point found the tripped comparator even with a nodeset on the decision node.
The bench now takes a nodeset of every node from a 2 us transient with ramp_run raised, and steps v_ramp from there.
Its gate-drain capacitance is read at 100 Hz, because at 1 MHz and above the loops no longer hold the sense drain and the figure swung between -0.1 pF and 0.95 pF.

Speed goal missed by the long-channel ring
------------------------------------------

With 0.5 um channels in the stages, the ring's delay barely followed the kit's corners, and the test-mode counts rose by 10.02 % and 9.78 % from ss to tt and from tt to ff, against 10 % for both speed goals.
The stages now have minimum-length pull-ups and pull-downs, and larger MOS gate loads hold the fastest period above 2.0 ns, so the delay follows the drive while the load does not move with the corners.

Frozen node counted twice by the transition detector
----------------------------------------------------

In the freeze bench, a ring node that froze inside the transition detector's 1 mV smoothing band crept back out, and the detector's output went part way and back, which counted as a transition (tt, sample 5, read 2).
The band is now 1 uV in the freeze and drift benches.

Drift bench read a running value across long steps
--------------------------------------------------

Over the 1 ms idle the solver takes long steps, and a measure taken at an instant returned an interpolated value (0.73 V for a node frozen at 1.39 V).
The drift deck now reads the last time point before each instant.

Drawn ring slower than the schematic
------------------------------------

The first drawing placed three full slices (stage and latch) in a row, so the ring rows were 65.6 um long and each ring node carried 28.6 fF to 29.1 fF of wiring, and the extracted ring ran at 8.31 ns at tt against about 3.4 ns on the schematic.
The stages now sit side by side ahead of the three latches, with 30.7 um ring rows and 17 fF to 18 fF a node.
That was still about 14 fF a node more than the 4 fF estimated, and with the 1.3 um by 1.3 um gate loads the extracted ring ran 53 % slower than the schematic (4.89 ns against 3.20 ns at tt and -20 C), so the slowest stage (1.16 ns at ss) missed the 0.9 ns budget.
The gate loads are now 0.6 um by 0.6 um, sized on the extracted core, which gives 2.33 ns at ff, 1.9 V and -20 C and 4.61 ns at ss and -20 C (0.77 ns a stage).

Stage c on other rows than its twins
------------------------------------

First-fit row sharing put stage c's footer and latch-input nets on other rows than stages a and b, so node a carried about 1 fF less wiring than b and c.
The stage nets now have fixed rows, and the spread of the three stage delays is 1.3 % to 1.4 %.

Runt on qc from a long latch node
---------------------------------

With each latch's x node drawn across all three stages, the freeze bench at tt gave count_error 1.98, with a runt on qc.
Deleting the x, y and z wiring capacitors from the extracted netlist gave 1 and no runt, so each x node is now kept to its own span.

Freeze instants with a negative delay
-------------------------------------

On the extracted core the enable path is slower than on the schematic, and the c edge came before the freeze slot's own delay, so the bench's computed delays went negative (-301 ps at tt), most instants froze at the same moment and count_error read 3 at tt. At ss and ff the critical instant lay outside the bisection's bracket of -200 ps to +300 ps.
The slot now waits one period more when the delay would be short, and the bracket spans 0.4 of a period on each side of the estimate.

DRC on the first drawing
------------------------

pfet gate contacts 0.21 um from p-diffusion broke Magic's licon and implant spacing (0.235 um) at 190 places, and tap contacts too near the strip ends broke the metal1 end rule.
The gate contacts are now 0.33 um from diffusion, and the tap contacts are kept back from the ends.

Latch outputs with a short low pulse
------------------------------------

On the extracted core at ss, -20 C and 1.7 V, the conv deck at trtol 7 counted 84 fewer sense transitions than the ring made.
The ring itself ran cleanly: the latch chain's falling edge took 3.4 ns and its rising edge 1.9 ns, so qa, qb and qc were low for only 0.75 ns to 0.9 ns of each 4.6 ns period, and at trtol 7, with 0.3 ns to 0.45 ns steps, the buf_2 after qc missed some of those pulses.
The same skew gave low pulses of 0.73 ns at tt and 0.42 ns at ff and -20 C (lone test-mode runs of the extracted core with the interface buffers, reltol 1e-4).
The cause was the Schmitt trigger's pull-up, two 0.42 um pfets in series, which raised z in 1.55 ns against 0.37 ns for its fall.
Its pfets, with the feedback pfet scaled with them so that the window stays at 0.62 V to 1.12 V (0.59 V to 1.10 V before, tt), are now 1.26 um wide, and qc is high for 2.37 ns and low for 2.23 ns at ss, 1.64 and 1.58 ns at tt, and 1.22 and 1.11 ns at ff and -20 C.

Freeze bisection judged a latch still resolving
-----------------------------------------------

The freeze bench's bisection runs stopped 2 ns after the latch closed, and within a picosecond of the metastable point qc was still moving (0.77 V to 1.55 V at the end), so the bench counted an edge caught part way as a runt (tt, sample 4, read 2) and took its state from a value that had not resolved.
Each bisection run now stops at least 24 ns after its freeze (4 ns before), with the ring held frozen to the end, and a qc that has still not reached a rail counts as an error.

Counter increment too slow at ss through the kit's adder map
------------------------------------------------------------

In the first run of the stock flow, the kit's adder map built the 14-bit increment of gro_counter as a ripple of half adders, about 0.36 ns each in ss_n40C_1v60, and setup slack at the slow corner was -1.39 ns with qc at 4.607 ns (OpenSTA on the routed result).
The flow's configuration now leaves the adder map out, so ABC builds the increment from plain gates, and the slow setup slack became 0.39 ns.

Clock trees on the phase decoder's nets
---------------------------------------

qc clocks the counter and also reaches the phase decoder as data, and the tree builder took every net that the clock passes through, in the decoder and the span adders, for a clock net and gave 52 of them trees of sixteen-fold buffers with dummy loads.
The placed area grew from 15,300 um2 to 20,500 um2, and detailed routing took 457 s of a 1,006 CPU s flow.
The tree builder is now given the gated clock and qc only, with clkbuf_2 and clkbuf_4.

Free clock's tree drew tens of microamperes
-------------------------------------------

With trees of clkbuf_16 on the free 32 MHz clock, and eight delay buffers that matched its six sinks to the gated tree, the routed logic drew 28.5 uA at 1 kS/s (power analysis at tt from a gate-level run).
The free clock's six sinks now take it without a tree, and the hold misses that the gated tree's latency leaves are repaired with delay cells on the data paths, which seldom switch.
The logic then drew 11.26 uA, still above its 2.1 uA budget (see the pending list).

Power analysis took the clocks' activity from the SDC
-----------------------------------------------------

The first power analysis read the flow's SDC, and OpenSTA then set the activity of each clock network from its period, the gated clock running at 32 MHz through the whole millisecond and qc at 217 MHz, which gave 535 uA.
The power session now has only a virtual clock, so every pin takes its activity from the gate-level trace.

Pulse moves with the supply at cold
-----------------------------------

The model bench (signoff sim, nominal samples) gave a spread of the pulse over 1.7 V to 1.9 V of 0.576 % at tt, 0.682 % at ss and 0.075 % at ff, against the architecture's 0.05 % budget (pulse_supply row).
The worst temperature is -20 C at every corner, and at 85 C the spread is 0.012 % at tt.
The reference is not the cause, because i_ramp moves by only 0.03 % over the same supply range.
At tt the comparator fires 17.1 ns earlier at 1.7 V than at 1.8 V (t_cmp 8.5 ns against 25.6 ns at -20 C), which is the supply term of R8 returning at low supply and cold, where the gain stage runs short of headroom (cmp_gain_headroom in the pending list).
At ss and -20 C the pulse is not monotonic in the supply (3.655 us, 3.630 us and 3.650 us at 1.7 V, 1.8 V and 1.9 V), so the row takes the spread over the three supplies and not the change between the ends, which would read 0.134 %.
A run of the tt blocks with finer step control (reltol 1e-5 and 0.5 ns steps against 1e-4 and 2 ns) gave 0.570 % against 0.576 %, and error_c 0.960 C against 0.956 C.
The cause was the comparator's clamp, and its fix is under "Comparator clamp out of headroom at low supply" below.

Planted ramp mirror fault caught by nothing
-------------------------------------------

Without i_ramp's cascode the ramp current rises 0.43 % from 1.7 V to 1.9 V at tt, and the supply spread of the pulse becomes 0.330 %, 0.898 % and 0.259 % at tt, ss and ff (signoff sim of the model bench on a patched copy, nominal samples).
At tt and -20 C the falling pulse partly cancels the comparator's own supply term above, so the spread drops from 0.576 % to 0.330 % there.
Because pulse_supply already fails on the clean design, the fault cannot turn a passing item into a failing one until the comparator meets the budget.
Once the clamp was fixed and the model bench read the edge off its fine time points, the clean row read 0.029 %, 0.021 % and 0.040 %, and the fault 0.401 %, 0.511 % and 0.297 % (signoff sim of the model bench, nominal samples, on a patched copy), so CI's fault run now catches it.

Logic current five times its budget
-----------------------------------

The first routed netlist drew 11.26 uA at 1 kS/s (flow/logic_power.py at tt), against the 2.1 uA of the architecture's budget, so supply_current read 14.76 uA against the specification's 10 uA.
Two causes were found in the power report.
The count spans were formed from the live counter and phase (span(p1, now) and span(p0, now)), so their adders switched at every ring transition while the ring ran.
The reset and test_mode synchronisers sat on the free 32 MHz clock and took 2.6 uW between them.
The spans now take a third registered snapshot P2, so their adders move only at the snapshots, and both synchronisers run on the gated clock.
The hold-off keeps the gate open through reset, and the raw test_mode now opens the gate too, so that test mode is still seen while the sequencer is idle.
The logic then drew 3.98 uA (lone run on the new routed netlist), and the logic bench passed on the RTL and on the routed netlist.

Comparator clamp out of headroom at low supply
----------------------------------------------

The clamp had its body on vdd, so its source on i_load sat about 0.9 V (the gain stage's v_sg) below its body, and the body effect raised its threshold.
The gain stage's v_sg and the clamp's v_sg together left gain_out at 54 mV at tt and 5 mV at ss (1.7 V, -20 C), xgsink fell out of saturation, and the clamp loop lost its gain.
i_load then drifted toward the detector's level well before the crossing, and the comparator fired early at 1.7 V, which was the supply term of the pulse at cold (pulse_supply).

Three attempts were made.
Each was judged first with the model bench's block deck (benches/model.py, schematic, nominal sample) rerun with a 0.5 ns step limit and reltol 1e-5, because the bench's own 2 ns steps cannot resolve the output edge (see the next entry).

1. The clamp in its own n-well with its body on its source, sizes unchanged. The spread was 0.005 % at tt and -20 C, but 0.26 % at ss and -20 C, where gain_out still began the ramp at 95 mV and t_cmp was 43.4 ns at 1.7 V against 52.4 ns at 1.8 V. Dropped.
2. As 1, with the clamp's length cut from 1 um to 0.5 um. Every corner was at most 0.033 % except ff at 85 C (0.055 %), but at ss the revived gain stage carried the regulated cascode's oscillation near the end of the ramp onto gain_out (717 kHz, 0.2 V peak to peak), the stability bench's clamp step did not settle, and the bench gave no figure at ss. Longer gain sinks (l of 12 um and 16 um) made t_cmp flatter at tt but raised ss at -20 C to 0.056 % and 0.11 %. Dropped.
3. As 2, with about 20 fF of MIM on gain_out. Kept.

With the clamp loop working at ss, i_load is held there as at tt, and the cascode loop's least margin at ss rose from -17.2 to 26.0 degrees.
The kept design gave these figures (signoff sim, schematic, nominal samples unless noted).

=====================================  ==========  ==========  ==========  ===========
Figure                                 tt          ss          ff          Before (tt, ss)
=====================================  ==========  ==========  ==========  ===========
pulse spread at -20 C, fine steps      0.033 %     0.012 %     0.030 %     0.570 %, 0.685 %
pulse spread at 85 C, fine steps       0.004 %     0.013 %     0.041 %     0.005 %, 0.062 %
t_cmp, 1.7 V less 1.9 V, -20 C         0.94 ns     0.22 ns     0.72 ns     -16.9 ns, 3.2 ns
t_cmp, 1.7 V less 1.9 V, 85 C          0.63 ns     0.75 ns     0.58 ns
pulse_supply_pct, model bench          0.0185 %    0.0804 %    0.0854 %    0.576 %, 0.682 %
cmp bench delay_ns                     25.8        21.5        21.0        31.0, 24.7
cmp bench icmp_ua                      0.408       0.306       0.679       0.380, 0.143
offset_mv, eight samples               -6.0..-2.5  -3.7..-0.4  -7.6..-3.2
cmp_margin_deg (stability)             26.6        26.0        28.8        26.5, -17.2
clamp_margin_deg (stability)           61.5        65.0        57.4        44.7, 77.1
ref_loop_gain (stability)              0.340       0.342       0.337       0.340, 0.426
startup time_us, worst of eight        12.08       19.74       10.48       10.74, 19.41
startup settle_us                      12.12       18.03       11.88
=====================================  ==========  ==========  ==========  ===========

The fine-step rows come from the model bench's block deck at a 0.25 ns step limit and reltol 1e-5 (0.5 ns gave 0.036 %, 0.015 % and 0.024 % at -20 C and 0.002 %, 0.004 % and 0.033 % at 85 C).
The last column comes from the same deck at 0.5 ns and from the same benches before the change, except the start-up times, which are those of the pending list.
t_cmp still falls with the supply by up to 0.94 ns, against the 0.5 ns of R8, and in the trial with 16 um gain sinks that change was below 0.2 ns at tt and at ss and 85 C, so most of it is the drain conductance of xgsink, whose v_ds follows vdd.
That fall offsets the ramp's own rise at 85 C (next entry but one), so flattening t_cmp alone would move the pulse at ss and 85 C to about 0.057 %.
A whole-circuit conversion at ss (conv bench, signoff sim, schematic) gave a ratio of 0.915, count_error 0 and escape_periods 0.26.
The clamp's 20 fF MIM needs about 3.2 um by 3.2 um, and its own n-well adds a few femtofarads to i_load, which is not in the schematic.

Model bench steps over the comparator's edge
--------------------------------------------

The model bench's ramp transients run at a 2 ns step limit and reltol 1e-4, and there the solver crosses the regenerative output edge in one step, from decide at 0.54 V with out low to out at 1.66 V.
t_out is then set by the step grid, within about 2 ns.
At ss, 85 C and 1.8 V the first attempt above gave t_out 1.67385 us at 2 ns steps against 1.67625 us at 0.5 ns steps and reltol 1e-5.
pulse_supply needs 0.67 ns to 0.82 ns at 85 C (0.05 % of the pulse), so the bench's figure there is set by where the edges fall on the grid, and the kept design reads 0.0804 % at ss (85 C) and 0.0854 % at ff (-20 C) in the bench against 0.013 % and 0.030 % with fine steps.
The cmp bench uses the same step limit.
The benches are unchanged here, and the row stays pending.

Ramp charge rising with the supply at 85 C
------------------------------------------

At 85 C the charge that the ramp takes to reach the threshold rises with the supply, by about 0.046 % at tt and 0.063 % at ss from 1.7 V to 1.9 V, although the threshold and i_ramp barely move.
40 ns into the ramp at tt and 85 C, v_ramp was 8.578 mV at 1.7 V and 8.431 mV at 1.9 V for the same charge through the measuring source (23.20 fC), so about 0.5 fC that moves with the supply reaches v_ramp at the start of the ramp by another path, most likely the reset switch's gate (runs of the model bench's block deck at 0.5 ns and reltol 1e-5, with a trial comparator whose sense drain moved by the same 2.24 mV at every supply).
The ramp and its reset drive are outside the comparator, and the cause is not confirmed.

Model bench's comparator edge on the step grid
----------------------------------------------

With the clamp in its own well the model bench still read pulse_supply as 0.080 % at ss and 0.085 % at ff, while the same block deck at 0.25 ns steps and reltol 1e-5 read 0.013 % and 0.041 %.
At 2 ns steps the solver crossed the comparator's output edge in one step, so t_out landed up to 2 ns off, against the 0.7 ns that the row allows at 85 C.
Each ramp now runs twice, first with 20 ns steps to find the edge and then with time points forced every 0.1 ns from 60 ns before it to 30 ns after it.
The bench then read 0.029 %, 0.021 % and 0.040 % at tt, ss and ff (nominal samples, signoff sim), and a run with 25 ps forced points, 0.5 ns steps and reltol 1e-5 read 0.033 %, 0.016 % and 0.042 %.
The two readings differ by up to 0.005 % of the pulse (0.1 ns to 0.2 ns), which the ramp's own 2 ns steps leave, and the row holds in both.
The second run doubles the bench's CPU time to about 45 s a run.

Conversion ratio at ss against trtol 1 after the clamp change
--------------------------------------------------------------

With the comparator's clamp in its own well, lone trtol-1 conversions (signoff sim of benches/conv.sp without its xtrtol line) gave ratios of 0.53323, 0.91436 and 0.26375 at tt, ss and ff, against 0.533306, 0.914881 and 0.263763 at trtol 7 in the CI run of commit cd7ea85.
tt and ff agree within 0.014 %, but ss differs by 0.057 %, where the earlier comparator agreed within 0.021 %.
count_error was the same in both settings (0, 0 and 1).
Running the conversion decks at trtol 1 would cost about 2.4 times their CPU time, about 20 more CPU minutes on this machine's fast days, so the decks stay at trtol 7 and the miss is listed under step_control in the pending list.

Noise run latched with the ramp held at the threshold
------------------------------------------------------

With ramp_run high and the ramp held at the threshold, the operating point found the tripped comparator (i_load at 1.6 mV, cmp at vdd), and a DC sweep of the held ramp from that state never left it.
From a settled state the held comparator tripped about 25 mV below the threshold (tt, 27 C: at 0.289 V against a threshold of 0.315 V), because it lacks the current that the moving ramp injects through the sense gate's overlap.
A first fix ran .noise with the ramp held 2 mV below that level, 21 mV to 28 mV below the threshold, where the sense pair carries less than half its current at the trip.
The current that the moving ramp injects into the sense drain leaves through the clamp, as a current into i_load does, and 0.1 uA into i_load moved the held trip to about the threshold.
The noise deck now takes a nodeset of every node from a 2 us transient with ramp_run raised, holds the ramp at the threshold, and sweeps a current into i_load down from 0.4 uA to find the least one that keeps the held comparator open (131 nA at tt, 103 nA at ss, nominal samples).
That is the order of the overlap current of the moving ramp (about 0.7 pF at 0.15 V/us).
.noise runs with 5 nA more, and the run fails if its operating point has tripped or the ramp is not within 1 mV of the threshold.

Comparator noise referred at its low-frequency gain
----------------------------------------------------

The first noise run referred the noise at i_load to the ramp through the gain at 1 Hz and gave 125 ns of jitter (7.8 C) at tt.
The clamp loop holds i_load at low frequency, so the gain from the held ramp to i_load rises from 0.55 at 1 Hz to about 8 near 1 MHz, and the output noise peaks there.
The next version took ngspice's input-referred spectrum at each frequency and averaged it over the comparator's delay t_cmp, but t_cmp includes the comparator's offset, which is near zero or negative in some mismatch draws, and one draw read 6.8 C (tt, sample 8).
The bench now integrates the input-referred spectrum up to the comparator's band, where the gain from the held ramp to i_load has fallen from its peak to its 1 Hz value over the square root of 2 (18 MHz at tt).
Above that band the input-referred noise rises only because the gain falls.

Comparator noise over the noise budget
--------------------------------------

With the ramp held at the threshold, the comparator's input-referred noise is 0.16 uV/sqrt(Hz) to 0.30 uV/sqrt(Hz) from 100 kHz to 10 MHz and 14 uV/sqrt(Hz) at 1 Hz (tt, 30 C, model bench's noise run).
Over its 18 MHz band this is 8.8 ns of jitter, against 2.9 ns from the ramp current, and one reading's noise is 0.58 C at tt and 0.50 C at ss against the 0.2 C budget (estimates, nominal samples, lone runs of the model bench).
Of the output noise at i_load up to 18 MHz, whose shares are weighted by the gain's peak near 1 MHz and not by their part of the jitter, the regulated cascode's booster and its bias carry most: xpsink 28 %, xboost1 and xboost2 31 %, xpd 12 %, xcas 8 % and xbl1 and xbl2 8 % of cells/cmp.spice, while the sense pair and the threshold device are not among the leaders.
The cure lies in the comparator, and noise_reading stays in the pending list.

Model's pulse between its ramp temperatures
-------------------------------------------

A first version of the 10 C grid ran ramps at six temperatures only (-20 C, 0 C, 20 C, 50 C, 70 C and 85 C) and interpolated C_ramp, t_cmp and the ramp current's share between them.
Against a run with a ramp at every grid temperature, its pulses were off by up to 0.124 % (60 C) and its errors by up to 0.18 C (tt, nominal sample), because t_cmp is not monotonic in temperature: 25.5 ns, 25.9 ns, 23.3 ns, 21.2 ns, 23.0 ns, 28.1 ns, 33.7 ns, 36.3 ns, 33.9 ns, 26.8 ns, 19.7 ns and 17.9 ns from -20 C to 85 C.
The bench now runs a ramp at every grid temperature at 1.8 V.
To hold its CPU time, only the first ramp runs coarsely to find its output edge, and each later one places its forced time points from the edge before it, scaled by the threshold over the current.
Those edges fell 4 ns before to 12 ns after the prediction inside the 100 ns of forced points, and the pulses agreed within 0.0007 % with a run that found every edge with its own coarse run (tt, nominal sample).
The bench takes about 75 CPU s a run at tt alone, against 42 s before.

Start lost in the cycle of done
-------------------------------

A controller that started the next conversion from done waited for a done that never came.
In the cycle of done the sequencer sat in a finishing state with busy low and went back to idle without looking at start, and the two cycles after test_mode fell dropped a start in the same way, because the synchronised mode still held the sequencer in test mode.
done now leaves the sequencer idle, so a start in its cycle is taken, and a start while busy is low in test mode is held and runs when test mode ends.
The logic bench runs six conversions back to back from done and starts one as test_mode falls.

Snapshot taken on the edge that opens the next gate
---------------------------------------------------

P0 and P1 were taken on the same clk edge that raised ramp_run or window_en, so their hold margin ran through the interface cells and the ring's first stage, and the SDC's asynchronous clock groups hid that path.
Arm and the settle after the sense gate are now three cycles, with each snapshot on the second edge after the gate closes and the gate opening on the third.
The logic bench drives qa and qb to an invalid code on every clk edge except the permitted one, so a snapshot anywhere else shows as a phase error or a count a few stages off.

Tester's window restarting the ring on a snapshot edge
------------------------------------------------------

In test mode the ring was gated by the tester's test_gate pin directly, so a window raised just before P0 was taken, or a gap of under three cycles between two windows, restarted the ring while the counter was captured.
The ring's test gate is now test_window, a clk-domain flop that follows the synchronised test_gate, so the ring runs a whole number of clk cycles and never on a snapshot edge.
cells/therm.spice takes gro_core's test_gate from the logic, and the tester's pin reaches only the logic.

Generated clocks on the ripple counter stopped the timer
--------------------------------------------------------

With a generated clock on the output of each ripple counter bit, OpenSTA's report_clock_properties and check_setup ran for more than 100 s without an answer, even with one generated clock, because the divider's output loops back to its own toggle input.
Each bit now gets a clock of its own at the clock pin of the bit above, 2^k ring periods long, so the one path that each bit clocks, from its output back to its input, is timed without a loop.

Tie cell's open output counted as an unannotated net
----------------------------------------------------

The flow bench's first run reported one unannotated driver at every corner, the LO output of the conb_1 that ties the reset synchroniser's input high.
That output has no net, so there is no parasitic to annotate.
The bench now lists the outputs without a net and leaves them out of the count.

Clock gate moved away from the clk pin
--------------------------------------

The logic's power run gave 1.78 uA for the free 32 MHz clk net alone (31 fF, of which 27.8 fF wire), 0.5 uA more than its whole budget.
The global placer had put the clock gate's latch and AND beside the clk pin, but the tree builder moved the AND to the middle of the gated clock's sinks, so clk crossed the block to reach it.
Both cells are now moved back beside the pin once the tree is built.

Register clock gates folded into the free clock
-----------------------------------------------

The first clock gates for the snapshot and result registers were a latch and an AND each on gclk, and synthesis folded gclk's own AND into each of them, so clk drove four more three-input ANDs.
A (* keep *) on gclk did not stop it.
They are now the kit's dlclkp through the platform's OPENROAD_CLKGATE, which synthesis cannot merge, and clk again drives only the main gate's latch and AND.

Register clocks without a tree
------------------------------

With the tree builder told about gclk alone, the four gated register clocks each drove 17 to 35 flops straight from a dlclkp_1, and the flow bench reported 126 slew and 2 capacitance violations (2.58 ns against 1.0 ns at ss).
The four nets are now listed for the tree builder beside gclk.

Unknown logic outputs opened the ring before reset
--------------------------------------------------

The first conversion with the logic's test_window driving gro_core's test gate found four ring gates before done.
Between time zero and the deck's power-on reset pulse at 20 ns the logic's flops are unknown, the Icarus shim passed them to the bridges as high, and with test_sel and test_window both high the ring ran for 4 ns at 17 ns.
The d_cosim wrapper now gives the analog side the flops' reset values until the first reset, as a reset held from power-up would.

Reference current spread between mismatch draws
-----------------------------------------------

Over eight mismatch draws the reference's i_ramp spread by 8.1 % (one sigma) at tt and 10.4 % at ss, against the architecture's 4 % (a lone deck that runs the reference and its loads from a supply ramp, `signoff sim` with eight samples).
The NMOS pair was not the cause, because units of twice the width left the spread as it was.
The PMOS mirror units (0.42 um by 6 um) set it: at a fixed current and w/l, the current mismatch of a mirror in strong inversion falls as 1/l.

Three sizes were tried with the same deck before the one kept.

1. Units of 0.84 um by 12 um gave 3.9 % at tt and 5.1 % at ss.
2. Units of 1.26 um by 18 um gave 2.5 % and 3.4 %, but the nine-fold gate area on vgp slowed the loop, and start-up at ss took 19.0 us to 20.2 us in eight samples (startup bench).
3. Units of 0.42 um by 18 um gave the same spread with a third of that area, but their higher overdrive cut the output compliance of i_load from 1.10 V to 0.99 V at ss and 1.7 V, so the clamp loop's margin at ff fell from 57 to 39 degrees (stability bench), and start-up at ss still took up to 20.0 us.

The units are now 0.84 um by 18 um (w/l as before, so vgp and the compliance stay where they were, 1.09 V at ss), and the core runs at two units a branch with half the resistor, so the diode's gm doubles and vgp settles faster.
The spread is 2.0 % at tt and 2.6 % at ss with the same deck and samples.

Start-up at ss set by the comparator's power-up
-----------------------------------------------

With the old comparator, startup_time at ss (19.74 us in the worst of CI's eight samples) was set by the supply-ramp case, yet the reference itself was within 1 % at 11 us.
Between 11 us and 17 us the booster loop of the comparator's regulated cascode swung i_load between 0.09 V and 1.44 V, beyond the output compliance of the reference's i_load branch, and the disturbance reached vgp and vcp and moved i_ramp by up to 1.2 %.
The replica-biased comparator has no such loop, and the reference's core at two units a branch settles faster.

Replica-biased cascode on the sense drain
-----------------------------------------

The regulated cascode's booster loop (26.6, 26.0 and 28.8 degrees at tt, ss and ff) was replaced by a cascode xcas whose gate cas_gate comes from a replica: a copy of xcas (xrcas) stacked on two threshold fingers (xrep1, xrep2), fed with 2/16 of i_cmp.
Both the fingers and the replica cascode run near the current density of their originals at the crossing, so sense_drain sits near the threshold's drain voltage there, and no local loop is left on the sense drain.
A plain cascode is slow because the sense drain's capacitance (about 1.8 pF) must move with the cascode's gate-source voltage, so xcas also carries a run-gated extra current of twice i_cmp, sunk at sense_drain by xsink and returned at i_load by xsrc, which raises its source conductance.
A mismatch between xsink and xcopy with xsrc is an offset at the crossing, so both mirrors are long devices with 16 and 4 units of the xbias size.

The first version carried only i_cmp as extra current, with xcas at 16 times the replica's width.
Its delay was 121 ns at tt (cmp bench), because the sense drain was still falling at the crossing and took about 0.1 uA of the cascode's current.
Twice i_cmp, a 0.2 pF MIM capacitor on cas_gate against xcas's gate-drain overlap, a cascode on xcopy's drain so that it sits at the sink's drain voltage and not on the supply, and three bleed units (0.375 of i_cmp) against the overlap current and that lag bring the delay to 17.2 ns at tt, 11.7 ns at ss and 34.0 ns at ff (cmp bench, nominal sample, 2 ns step limit).

Headroom at ss, 1.7 V and -20 C, at the crossing (cmp deck at a 0.25 ns step limit and reltol 1e-5, schematic, nominal sample):

===========================  ===========  ==================================
Device                       Node         Headroom
===========================  ===========  ==================================
xsense, xthr                 sense_drain  0.418 V against 0.403 V of i_thr
xcas (0.9 uA)                i_load       v_ds 0.274 V (0.691 V less 0.418 V)
xrcas, xrep                  cas_gate     0.975 V, rep_mid 0.415 V
xblc (replica feed)          cas_gate     v_sd 0.220 V (load_mid 1.195 V)
xsink, xcopy                 sink_drain   0.417 V and 0.416 V
xsrc                         src_drain    v_sd 0.560 V, x_gate 0.517 V
xgsink                       gain_out     v_ds 0.284 V
===========================  ===========  ==================================

Extra-current mirrors kicked i_cmp
----------------------------------

With the run switch in the source of xsink and xcopy, the sources fell from their floating level at run rise and pulled i_cmp from 0.448 V to 0.377 V at ff, which took about 1 us to recover and moved every mirror on i_cmp through the ramp.
With drain-side switches the sinks' gates see no step.

Comparator tripped at run rise by a lagging extra source
--------------------------------------------------------

With xcopy and x_gate switched by run as well, x_gate had to fall about 0.7 V through the gate capacitance of xsrc, and the source lagged the sink by about 300 ns.
The cascode took the sink's current from i_load, the clamp ran out, and out latched 50 ns after run rose at tt, ss and ff.
xcopy now runs statically at a quarter of the sink current (0.15 uA at tt), x_gate stays biased, and only the drains of xsink and xsrc are switched.
A trial with xcas of width 4 um and two xsrc units, to take capacitance off i_load, tripped again at run rise, because the smaller x_gate step no longer matched the sinks' kick of i_cmp, and was dropped.

Clamp loop short of margin with the replica cascode
---------------------------------------------------

xcas's wider drain and xsrc's drains added capacitance to i_load, which lowered the clamp loop's second pole near the end of the ramp, where the clamp carries a tenth of its starting current.
With 20 fF on gain_out the stability bench gave 40.7 degrees at tt (36.1 degrees with four bleed units).
The margin against gain_out's capacitor was not monotonic (39.0, 36.1, 34.1 and 37.4 degrees at 10 fF, 20 fF, 40 fF and 100 fF with four bleed units), and with three bleed units 100 fF gave 44.3 degrees.
200 fF gives 58.9, 58.9 and 53.8 degrees at tt, ss and ff (stability bench, lone signoff sim), and is kept.
400 fF gave 80.5 degrees, but the clamp then lagged the ramp and the comparator fired 46 ns before the crossing at tt, so it was dropped.

Pulse moves with the supply with the replica-biased cascode
-----------------------------------------------------------

With the replica-biased cascode the model bench gives pulse_supply of 0.125 %, 0.188 % and 0.118 % at tt, ss and ff, and t_cmp_supply of 3.53 ns, 3.27 ns and 2.88 ns (nominal samples, lone signoff sim), against 0.029 %, 0.021 % and 0.040 % before and the architecture's 0.5 ns.
At tt the pulse falls by 3.4 ns from 1.7 V to 1.9 V at -20 C and rises by 1.7 ns at 85 C, and at 27 C the delay moves by only 0.27 ns.
The cause was not found, and these trials were made at tt, -20 C, 1.7 V and 1.9 V with the cmp deck at a 0.25 ns step limit and reltol 1e-5:

1. A ramp of 1 mV/us, slow enough to be static, moved the trip by 0.05 mV between the supplies, although sense_drain rose 2.9 mV with i_load through xcas's output conductance, so the drain-induced barrier lowering of the sense device is not the cause.
2. The change grows with the capacitor on gain_out: 2.9 ns at 100 fF and 3.5 ns at 200 fF, and with xcas, xrcas and xccas at l = 1 um 1.8 ns, 2.3 ns and 2.9 ns at 20 fF, 100 fF and 200 fF.
3. xcas, xrcas and xccas at l = 4 um cut the sense drain's movement to 1.1 mV, but gave 3.8 ns.
4. A self-cascode on xgsink, against the 2 % that its current follows gain_out, gave 3.2 ns.
5. xcas of width 4 um with 20 fF on gain_out gave 1.6 ns, and 2.3 ns with xsrc behind a cascode on pcas as well. Neither was run in the stability bench.

The design is kept for its phase margin, offset and delay, and pulse_supply is listed in signoff/pending.

Window count error at trtol 7 with the replica-biased comparator
----------------------------------------------------------------

The conversion at tt (conv bench, schematic, trtol 7) gave a ratio of 0.54024 and count_error 6, all of it in the window gate (count_window 7332 against 7326 ring transitions), while ss gave 0.9227 and count_error 1.
The comparator is idle during the window, because ramp_run falls 88 ns after the trip, and its output has one rising and one falling edge in the run.
The same conversion without the deck's trtol 7 (a copy of benches/conv.sp without its xtrtol line) gave a ratio of 0.54083 and count_error 0, with 7433 counts and transitions in the window, and the previous comparator gave count_error 0 at trtol 7 (0.53331).
The error is therefore one of step control, which the comparator's slowly settling bias lines after ramp_run falls most likely provoke, and it is listed under conv_count_error in signoff/pending.

Pulse moved with the supply through the sense cascode's drain
-------------------------------------------------------------

The replica-biased comparator moved the pulse by 3.70 ns between 1.7 V and 1.9 V at tt and -20 C (offset deck at 0.25 ns steps and reltol 1e-5, nominal sample), and still by 3.8 ns with the extra current switched off at xswsink and xswsrc.
With every device of the comparator but the output inverters on a fixed 1.8 V source inside the cell, the change was 0.1 ns.
Ideal sources in place of xgsink and of the replica feed, and the clamp's drain on a source that follows vdd, removed only 0.7 ns, 0.7 ns and 0.5 ns.

i_load sits one source-gate voltage of xgain below vdd and follows it, and through xcas's drain-induced barrier lowering it raised sense_drain by 3.2 mV at 1.9 V, which raised the sense current by 0.4 %.
With xcas's drain on a source 0.2 V below i_load at 1.9 V the change fell to 0.9 ns.
xcas and its replica at l = 1 um and 2 um still moved sense_drain by 2.6 mV and 2.3 mV and gave 3.0 ns.

xcas, xrcas and xccas are now regular-threshold devices, and xcast, an lvt device of xcas's size on the same gate, is stacked above xcas, so that xcas's drain sits about 0.1 V above sense_drain whatever i_load does.
sense_drain then moved by 0.5 mV, and the pulse by 1.9 ns at tt and -20 C but by -3.3 ns at tt and 85 C.
xswsrc, with its gate at vss and its body at vdd, works near its threshold, so src_drain stayed 19 mV to 51 mV above i_load at 1.7 V and xsrc's source-drain voltage followed vdd.
xswsrc is now an lvt device.
The deck then gives 1.2, 1.1 and 0.8 ns at tt and -20 C, 27 C and 85 C, -2.0 and 0.5 ns at ss and -20 C and 85 C, and 1.7 and 0.7 ns at ff and -20 C and 85 C.
The model bench gives pulse_supply of 0.0510 %, 0.0555 % and 0.0674 % at tt, ss and ff, and t_cmp_supply of 1.35 ns, 2.03 ns and 1.63 ns (nominal samples, lone signoff sim), so both rows are still missed.

These trials on the stacked cascode were dropped, all with the deck above.

1. An lvt xswsrc of 4 um gave -1.4 ns at tt and -6.3 ns at ss, both at -20 C, because its gate capacitance on i_load grows with vdd.
2. An lvt xswsrc with its body on src_drain gave 2.3 ns and 1.4 ns, and an lvt NMOS switch on run 2.7 ns and 2.4 ns, at tt and ss at -20 C.
3. xgsink behind an lvt cascode on i_cmp gave 2.3 ns and 3.5 ns with the NMOS switch, at tt and ss at -20 C.
4. xcast of 20 um by 1 um gave 4.1 ns and 8.0 ns, through its larger drain on i_load.

The regular-threshold replica lifts cas_gate by about 85 mV, which leaves the replica feed's cascode xblc 0.09 V at ss, 1.7 V and -20 C.
With the extra current off, the stacked cascode still moves the pulse by 2.4 ns, 2.9 ns and 1.8 ns at tt, ss and ff at -20 C, and that remainder is not yet traced.

Pulse moved with the supply through the gain sinks' drains
----------------------------------------------------------

With the stacked sense cascode, gain_out still follows vdd, and the drains of the gain stage's sinks xgsink with it.
An lvt cascode with its gate on i_cmp (xgcas, the same device as xpscas) now holds those drains, and with the lvt xswsrc the offset deck at 0.25 ns steps gives 0.8, -1.0 and 1.0 ns at tt, ss and ff at -20 C, and 0.6, 0.6 and 0.5 ns at 85 C.
The model bench gives pulse_supply of 0.039 %, 0.031 % and 0.042 % at tt, ss and ff (nominal samples, lone signoff sim), so the row is met again, and the stability bench gives the clamp loop 55.5 degrees or more.
t_cmp still changes by up to 1.5 ns over the supply range (cmp_delay_supply in signoff/pending).

Conversion ratio near the top of its window
-------------------------------------------

The replica-biased comparator trips a few millivolts above the threshold, and the conversion at tt gave a ratio of 0.5483 (conv bench, lone signoff sim), close to the 0.55 of conv_ratio_typ.
The four MIM units of the ramp are now 15.2 um square in place of 15.7 um, about 0.12 pF less, and the same conversion gives 0.5315 with count_error 1.

Fixed correction left stale by the comparator
---------------------------------------------

After the comparator and the ramp changed, the least-squares fit of the second-order constant to the typical nominal part was 2.804e-3, 9.1 % from the fixed 2.57e-3, and the project's row k2_drift failed at tt.
k2 is now 2.80e-3, and the row reads 0.16 % (model bench, tt, nominal sample).

Planted ramp mirror fault left behind by the reference's resize
---------------------------------------------------------------

The first CI run after the reference's mirror units were resized ended in SIGNOFF FAIL for therm, because the patch of the fault ramp_mirror_no_cascode still named the old 0.42 um by 6 um units and no longer applied.
The patch was made again from the present cell.
On a patched copy the model bench gives pulse_supply of 0.162 % at tt, against 0.041 % on the clean design (nominal samples, signoff sim).

Noise of one reading against the comparator's delay
----------------------------------------------------

With the replica-biased comparator one reading's noise is 0.32, 0.27 and 0.36 C at tt, ss and ff (CI run of commit f522331), and ff at 85 C is the worst corner because its pulse is short.
The shares of the output noise at i_load that the entries above list follow the gain's peak near 1 MHz and not the jitter.
Referred to the ramp device by device (ngspice's per-device noise spectra of the model bench's noise deck, divided by the gain and integrated up to the band as the model does), the 3.2 ns of threshold jitter at ff splits as follows: the sense cascode xcas 1.8 ns, the extra-current path (xsink, and xcopy through the 1 : 4 mirror xsrcd and xsrc) 1.8 ns, the replica and its feed 1.3 ns, i_load's mirror in ptat_ref 0.75 ns, the sense pair 0.74 ns, and the bias, bleed and gain stage 0.7 ns together.
The ramp current adds 0.8 ns.
xcas's channel noise reaches i_load unfiltered above the sense drain's pole (0.82 pF against 1.0 uA of cascode current, about 4.5 MHz), while the band is 21 MHz.

Variants were screened with the same noise deck on the operating points of that CI run (schematic, nominal samples, estimates) and with the cmp bench (lone signoff sim):

==================================================  ====================  ======================
Variant of cells/cmp.spice                          Noise tt / ss / ff    Delay tt / ss / ff
==================================================  ====================  ======================
as built                                            0.33 / 0.27 / 0.38 C  35 / 22 / 50 ns
1 pF on cas_gate                                    0.32 / 0.26 / 0.35 C  not run
1 : 1 source mirror (0.44 uA more static current)   0.35 / 0.28 / 0.40 C  not run
no extra current                                    0.33 / 0.25 / 0.36 C  not run
60 fF on i_load                                     0.23 / 0.19 / 0.29 C  78 / 74 / 85 ns
60 fF, 1 pF on cas_gate and 1 : 1 mirror            0.21 / 0.18 / 0.26 C  77 / 73 / 79 ns
50 fF, 1 pF, 1 : 1 mirror, a quarter of the extra   0.18 / 0.16 / 0.20 C  92 ns at tt
200 fF, 1 pF, 1 : 1 mirror, a quarter of the extra  0.14 / 0.13 / 0.15 C  158 ns at tt
==================================================  ====================  ======================

The jitter goes as the input noise density times the square root of the band, and the band follows the delay, so a slower comparator averages more of its noise.
The sense pair and i_load's mirror alone would give about 0.16 C at ff at the present band, so at the present delay the rest of the comparator's noise would have to fall about eightfold, and in the best variant below 100 ns (79 ns at ff) still about twofold.
Within the 100 ns delay budget the best variant reaches 0.26 C at ff, so the row is not met by sizing.
The input-referred floor falls only as the sense current rises, and the sense drain's capacitance per unit of that current is fixed by the threshold device's current density.
A front end with about four times the sense current (a wider sense device and i_load at the same density), or a way of holding the sense drain whose noise does not reach i_load above its pole, is the next step.
This is the third recorded attempt at noise_reading, after the regulated cascode (0.58, 0.50 and 0.71 C) and the replica-biased cascode (0.32, 0.27 and 0.36 C), and none of the variants was adopted, because none meets the row within the delay budget and each costs delay, static current or both.

Comparator offset without margin at ff
--------------------------------------

cmp_offset holds in the eight mismatch samples that CI runs at each corner (-12.44 mV worst, ff, CI run of commit f522331), but 30 samples at ff give -18.11 mV to -0.16 mV, with a mean of -9.3 mV and a sigma of 3.9 mV, so 2 of the 30 are outside the -15 mV limit (offset bench, lone signoff sim).
The row takes the threshold less the ramp at the output edge, so the delay enters it times the ramp's slope, and at ff and 85 C the delay is 50.0 ns against 35.1 ns at tt and 22.5 ns at ss (cmp bench, nominal samples), with a slope of 0.2 V/us.
On the nominal part at ff, one more sink unit or one more bleed unit (a sixteenth of the extra current, or 1/8 of i_cmp) moves the offset by +6.0 mV, one more source unit by -18.4 mV, twice the extra current by -8.9 mV, and half the detector's sink current by +16.8 mV (offset bench, one run each).
A mismatch of a few percent between the extra current's sink and its 1 : 4 source mirror is thus worth about as much as the whole sigma, and the detector's trip level sets most of the delay at 85 C.
The means of CI's eight samples are -3.1, -0.1 and -8.0 mV at tt, ss and ff, so a common shift such as a fourth bleed unit cannot centre all three corners.
The reference's kick arm, added later, shifts the mismatch draws of every device after it in the netlist, and with the leg of commit 2a4160b the offset bench gives -16.22 mV in the fourth of CI's eight samples at ff, outside the limit, and -16.22 mV to -1.41 mV in 30 samples there (mean -9.6 mV, sigma 3.2 mV, lone signoff sims), so cmp_offset was listed as missed until the draws moved again (below).
The fix belongs with the front end that noise_reading needs (more sense current against the same mismatch, a shorter delay when hot), and the spread of 30 samples is listed as cmp_offset_samples in the pending list.

Reference start-up after a supply dropout
-----------------------------------------

After the supply fell to 0 V in 1 us, stayed off for 1 us and returned in 1 us, the reference took 36.6 us to 44.3 us at ss to come within 1 % of its final current, against 20 us (startup bench, eight samples, timed from the start of the return, lone signoff sim of commit 69e5ef8).
vcn is loaded only by two lvt diodes in weak inversion, so it kept about 0.47 V through the dropout, and the returning supply coupled it up to about 1.05 V.
xmkd then cleared the kick at once, xms and xms2, which vcn switches, stayed nearly off, and vcp, coupled up to within 0.2 V of the supply, held the cascoded mirrors off.
The startup bench had ramped the supply only from a discharged state, and had seeded its other states with the supply already up, so it never showed the case.

The kick's clear now also waits for arm, a node that an lvt mirror device on vgp charges to vdd once the loop carries current.
arm follows a falling supply down through the same leg, to within a threshold of 0 V, so every return finds the kick armed whatever charge vcn has kept.
The startup bench gives 3.2 us to 9.3 us in its eight samples at each corner (lone signoff sim of commit 2a4160b, at the step control given below).

The first version of the arm had no dc path but the leg, so arm floated whenever a trial solution held the loop off.
In the CI run of commit d88aa64 the model bench's operating point of ss sample 6 then needed true gmin stepping after dynamic gmin stepping had failed, and the bench counts such a warning as a failed run.
The model bench's operating points at its 36 points of temperature and supply failed that way in 2 of 93 parts (30 mismatch samples and the nominal part at tt, ss and ff, in a scratch deck of the same netlist), against none with the reference before the arm.
An off PMOS from vdd to arm, whose leakage holds arm at vdd while the loop is off, brings that to none of 93, and moves the dropouts with 1 us edges by at most 0.05 us at the nominal part (the same scratch deck).
The leg then had a cascode on vcp, and in the CI run of commit 6b40c75 the fault ramp_mirror_no_cascode could not be judged, because with the fault applied the operating point at ss, 0 C and 1.7 V needed true gmin stepping too: the node between the leg's two devices floated whenever both were off (1 of 93 faulted parts in the same sweep).
The leg is now one lvt device from vdd to arm, and the sweep fails in none of 93 parts, with the fault or without it.

Three other kicks were tried on the nominal part, in a scratch copy of the bench's dropout case:

1. A kick held by an inverter while arm is low, with no capacitor to the supply, restarted a dropout in 8.6 us to 8.9 us, but it released the loop at low supply on a 10 us ramp, and the start from a discharged supply at ff rose from 7.5 us to 15.1 us.
2. PMOS kick devices from vgp and vcp, gated by arm itself, left vcp above its operating point, where only the follower's 0.1 uA sink pulls its 1.3 pF down, and the start from a discharged supply took 14 us to 29 us.
3. A leg with a regular-threshold cascode, and an lvt device that empties arm when the supply falls, kept the loop's weak conduction during a slow return from charging arm, and brought every dropout with 10 us edges to at most 17.0 us at the three corners and at sf and fs at -20 C and 1.7 V.
   arm then charged late on the 10 us ramp from a discharged supply, and the start at ss rose to 15.2 us to 15.8 us, past the architecture's 15 us.

The adopted leg still lets that weak conduction charge arm during a slow return at fs at -20 C and 1.7 V, where the kick, coupled through 50 fF, reaches only about 0.6 V.
There a dropout with a 10 us return takes 21.3 us with a 1 us fall and 29.3 us with a 10 us fall (`make startup-dropouts`, commit 2a4160b), against 25.3 us and 23.7 us before the arm was added (the same scratch deck).
The case is listed as startup_dropout_fs_slow_edges in the pending list.

Reference start-up after a dropout with a slow return
-----------------------------------------------------

After the supply fell to 0 V in 1 us and stayed off for 1 us, a 100 us return brought the ramp current within 1 % of final only 41.23 us after the supply reached 1.7 V at ss, against 20 us (startup bench's slow return, nominal sample, lone signoff sim of commit deff5ce).
The kick pulled vgp down early in the return, so arm charged and the kick was cleared about 1.4 us after it fired, with the supply near 0.8 V, too low for the loop to run at ss and -20 C.
The returning supply then coupled vcp up to about 0.35 V above vgp, which held the cascoded mirrors off while the mirrors themselves were open.
The follower's sink was an m1 replica on na and carried only the loop's own current, about 1 % of the final current, and xms and xms2 hardly conducted with vcn kept near 0.8 V, so vcp took about 40 us to come down.
The startup bench had tried no return slower than 1 us, and make startup-dropouts none slower than 10 us.

The follower's sink is now fed by its own leg: a mirror unit on vgp without a cascode into an m1 diode.
It pulls vcp down whenever the PMOS mirrors conduct, however little the loop carries, so vcp no longer holds the cascodes off while the mirrors are open, whatever charge vcn has kept.
The leg adds 0.1 uA at tt and keeps the follower at the unit current, and the settled current is unchanged in five digits at tt, ss and ff.
In the startup bench's eight samples the slow return is back within 1 % 30.1 us, 5.6 us and 44.8 us before the supply reaches its final value at tt, ss and ff, and startup_time rose from 12.92 / 13.45 / 11.16 us to 13.26 / 13.92 / 11.34 us (lone signoff sims of commit 92ce174).
The planted fault follower_sink_on_na, which wires the sink to na again, gives up to 49.2 us at ss.

On the way, a start-up PMOS from vcp into na with its gate on na was tried on the nominal part at ss (scratch copy of the bench's slow return), since vcp stands 0.84 V to 0.94 V above na in the stuck state and at most 0.43 V above it while the loop runs.
Regular-threshold devices of 1 um and 2 um by 0.5 um brought the return back before the supply was up, but one of 4 um by 0.5 um took 22.7 us and one of 4 um by 1 um 31.8 us, so a wider device did not start the loop sooner (the cause was not traced), and an lvt device would leak nanoamperes at ff and 85 C (an operating point of the device alone).
It was dropped for the follower's leg, which adds no start-up device.

At fs at -20 C and 1.7 V the leg made the dropouts with 10 us returns slower, 25.73 us and 34.34 us with 1 us and 10 us falls against 21.3 us and 29.3 us, and the start from a discharged supply takes 15.16 us there (signoff sim of benches/crossings.toml, commit 92ce174); startup_dropout_fs_slow_edges stays listed.

With the leg the fault kick_arm_to_supply no longer takes startup_dropout past 20 us (19.15 us at worst at ss), and it is listed in signoff/pending.
The leg also shifts the comparator's mismatch draws, and cmp_offset is met again in CI's eight draws (-10.19 mV at worst at ff), but 1 of 30 samples at ff is still outside (-16.53 mV, offset bench, lone signoff sim), which cmp_offset_samples lists.

The leg also made the model bench's operating points less robust beyond CI's draws: with 30 samples at ss, samples 25 and 28 fail, because the initial operating point of a pulse transient (at -20 C and 1.9 V in sample 25) needs true gmin stepping after dynamic gmin stepping failed, which the bench counts as a failed run (lone signoff sim of commit e786381).
With the sink on na and the same draws all 30 run.
A scratch copy of that sample's points passed with only the pulse source's delay changed, so the failure turns on numerical detail; it has no fix yet and is listed as model_op_samples.

Start-up bench's step control
-----------------------------

The startup bench stepped with a 50 ns limit and ngspice's default truncation-error control, which steps across the kick at ff.
Against the same deck with a 1 ns step limit, on the nominal part of commit dd1485b, it read the start from a discharged supply at ff as 7.29 us against 10.44 us, and the dropout at ff as 8.28 us against 4.69 us, where the current came back from below instead of from above (lone signoff sims).
At that setting one of the 30 samples at ss of ``make startup-samples`` also read 16.77 us, with the comparator's i_load node rising out of the i_load mirror's compliance after the reference had settled, and at the present setting the same sample reads 12.41 us on commit 2a4160b.
The bench now sets trtol 1 and reltol 1e-4 at the same step limit, and every start-up figure of the nominal part comes within 0.16 us of the 1 ns run at tt, ss and ff.
The figures of the kicks tried above, and the figures before the arm, were taken at the former setting.
