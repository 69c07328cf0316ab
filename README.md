# wigwag-therm

wigwag-therm is a microwatt temperature and process monitor, hard IP in SKY130, that sits beside the all-digital PLL of a radio transmitter.
A PTAT current from a self-biased reference charges a MIM capacitor from ground, and a continuous-time comparator ends the pulse when the ramp reaches the gate-source voltage of a diode-connected NMOS in weak inversion.
The pulse width is a CTAT voltage over a PTAT current,

    t_pulse = C_ramp * V_gs(T) / I_ptat(T) + t_cmp(T)

about 2.1 us at 27 C.
A three-stage gated ring oscillator counts stage delays during the pulse and then during a window of exactly 128 cycles of the 32 MHz reference clock.
The ratio of the two counts cancels the ring's process, supply and temperature dependence and gives temperature.
The ring is never reset, so the phase left at the end of one gate starts the next and the quantization error is first-order shaped.
From reset until its first gate the logic holds one ring node low, so the ring never starts from the balanced state that it powers up in.
In test mode the ring runs for a window that the tester sets, and its count reads NMOS and PMOS speed together.
Entering test mode primes the ring as a conversion does, and the tester opens its window once busy has fallen.

## Block diagram

```
             +----------------------------------- therm (vdd, vss) -----------------------------------+
             |                                                                                        |
             |  ptat_ref --i_ramp--> ramp (1.9 pF MIM, reset switch) --v_ramp--> cmp --cmp--+         |
             |     |  +----i_thr, i_load (threshold and sense load) ---------> cmp          |         |
             |     +-------i_cmp (bias) -------------------------------------> cmp          v         |
             |                                                                  gro_core              |
 clk, rst_n, |  therm_logic (clk domain)                --ramp_run-->  en = test_mode ? test_gate     |
 start,      |   sequencer, phase_decode, arithmetic    --window_en->       : ramp_run & !cmp         |
 test_mode,->|        ^                                 --test_sel-->         | window_en            |
 test_gate   |        |                                 --ring_hold->   3 gated stages, MOS loads     |
             |        |                                                 node a held low by ring_hold  |
 counts,   <-|        +--- qa qb qc, cycles <--- gro_counter <--qc----  3 phase latches, filter on qc |
 flags       |                                   (ring domain)                                        |
             +----------------------------------------------------------------------------------------+
```

Kit standard cells (sky130_fd_sc_hd buffers and an inverter) stand between the logic and every analog block, as cells/therm.spice shows.
The comparator's sense gate adds about 1.4 pF to the 1.9 pF of MIM on v_ramp.

## Results

gro_core is drawn by layout/gro_core.py (`make gds` writes build/gds/gro_core.gds, and `make picture` makes doc/gro_core_layout.png).
The nets are assigned to horizontal metal2 rows by a first-fit rule inside the script.
signoff/gro.toml judges the drawn core alone (DRC, LVS, extraction and stage_delay_spread), and every bench of signoff/therm.toml simulates the extracted core with the other blocks as schematics.
signoff's tables label these rows "schematic" because the other blocks are, although each run's cells.spice holds the extracted gro_core.
The logic is synthesised, placed and routed by the kit's stock OpenROAD flow (`make flow`, flow/run.py, sky130hd), and its current at tt comes from OpenSTA's power analysis of the routed netlist with the activity of a gate-level Icarus run (flow/logic_power.py).
Rows that are not met or not built are listed in signoff/pending, which CI prints.
doc/datasheet.rst gives the same figures for an integrator, with the datasheet's plots.
The figures come from the CI run of commit 6d5d804 on a clean clone (.ci/run, empty HOME, 8 cores), which ended in SIGNOFF OPEN for therm, with only the project's own row noise_reading and the planted fault kick_arm_to_supply failing, both listed, and SIGNOFF PASS for gro.
Its start-up and cmp_offset figures equal lone signoff sims of commit 92ce174, whose reference is the same.
The follower's leg of that reference shifts the comparator's mismatch draws: cmp_offset is met in CI's eight draws, but 1 of 30 samples at ff is outside (-16.53 mV), which signoff/pending lists (cmp_offset_samples).

| Row | Limit | Figure (tt / ss / ff) | Source, bench |
|---|---|---|---|
| conv_ratio_typ | 0.45 to 0.55 at tt | 0.53133 | extracted core, conv |
| conv_ratio_corners | 0.2 to 1.5 | 0.5313 / 0.8997 / 0.2734 | extracted core, conv |
| conv_count_error | at most 1 count | 0 / 1 / 0 | extracted core, conv |
| conv_escape (own row) | at most 1 ring period | 0.22 / 0.26 / 0.45 | extracted core, conv |
| startup_time | 20 us, eight samples | 13.26 / 13.92 / 11.34 us, worst sample | schematic, startup |
| startup_dropout (own row) | 20 us, eight samples | 9.24 / 9.74 / 8.93 us, worst sample | schematic, startup |
| startup_slow_return (own row) | 20 us, eight samples | -30.08 / -5.59 / -44.84 us, worst sample | schematic, startup |
| startup_settle (own row) | 32 us | 18.49 / 18.88 / 16.06 us | schematic, startup |
| ref_loop_gain | at most 0.5 | 0.341 / 0.343 / 0.339 | schematic, stability |
| cmp_phase_margin | at least 45 degrees | 67.3 / 70.6 / 58.3 | schematic, stability |
| cmp_offset (own row) | -15 mV to 15 mV, eight samples | -5.71 to 1.50 / -3.45 to 3.42 / -10.19 to -2.23 mV | schematic, offset |
| supply_current | at most 10 uA at tt | 6.24 uA: 3.91 uA analog blocks, core and interface cells, and 2.33 uA of logic | extracted core and routed logic, power |
| ring_period | at least 2.0 ns | 2.330 ns fastest (ff, -20 C), 4.607 ns slowest (ss, -20 C) | extracted core, ring |
| speed_ss, speed_tt, speed_ff | at least 1000 counts | 5998 / 7436 / 9049 at 27 C and 1.8 V | extracted core, speed |
| speed rise goals | at least 1.10 | 1.2397 (ss to tt), 1.2169 (tt to ff) | extracted core, speed |
| speed_count_error (own row) | at most 1 count | 0 / 0 / 1 | extracted core, speed |
| freeze_count_error (own row) | at most 1 count, eight samples at tt | 1 in every sample | extracted core, freeze |
| idle_current (own row) | at most 10 nA | 0.098 / 0.086 / 0.545 nA | extracted core, idle |
| drift_count_error (own row) | at most 1 count at ff | 0 | extracted core, drift |
| stage_delay_spread (gro.toml) | at most 3 % | met, gro SIGNOFF PASS | extracted layout, spread |
| temperature_error | 2.5 C, eight samples | 0.96 / 1.01 / 0.94 C, worst sample | model, model |
| temperature_error_stretch | 1.0 C (stretch) | missed in 1 of 24 samples (1.014 C, ss sample 6) | model, model |
| resolution | at most 0.1 C | 0.0562 / 0.0579 / 0.0583 C | model, model |
| pulse_supply (own row) | at most 0.05 % | 0.040 / 0.031 / 0.043 % | model, model |
| k2_drift (own row) | at most 2 % at tt | 0.16 % | model, model |
| noise_reading (own row) | at most 0.2 C rms | 0.32 / 0.27 / 0.36 C, missed (estimates) | model and .noise, model |
| model_agreement | at most 0.3 % | 0.003 / 0.027 / 0.057 % | model against extracted core, agree |
| logic_failures, logic_unknown_outputs | 0 | 0, 0 on the RTL and on the routed netlist | Icarus, logic |
| flow setup slack, slow and fast | at least 0 ns | 3.236 ns (ss_n40C_1v60, qc at 4.554 ns), 1.598 ns (ff_100C_1v95, qc at 2.0 ns) | routed logic, flow |
| flow hold slack, slow and fast | at least 0 ns | 0.216 ns, 0.100 ns (the worse of ff hot and cold) | routed logic, flow |
| flow_route_violations | 0 | 0 | routed logic, flow |

At tt the model bench also gives a sensitivity of 0.690 %/K at -20 C and 0.797 %/K at 85 C, a change of the comparator's delay of 1.16 ns over 1.7 V to 1.9 V, and the second-order constant k2 = 2.80e-3.
The spread of i_ramp over the eight mismatch samples runs from 3.1 % below to 2.9 % above the nominal part at tt, and the reference's part of the worst error is at most 0.19 C (0.20 C at ss).
Its noise figures are estimates from .noise: 5.0 ns of timing jitter a reading at tt, or 0.32 C.
startup_time is a start from a discharged supply, timed from the start of a 10 us ramp.
startup_dropout is a restart after the supply has fallen to 0 V in 1 us and stayed off for 1 us, timed from the start of its 1 us return.
startup_slow_return is a second dropout of the same run, 1 us off with a 100 us return, timed from the moment the supply reaches its final value; a negative figure means that the current was back before that.
All are timed until the ramp current stays within 1 % of its final value.
With `make startup-dropouts` on commit 92ce174 (nominal sample), off times of 1 us to 50 us with 1 us edges take 7.4 to 10.2 us and a 10 us return takes 18.2 / 13.1 / 17.5 us, both from the start of the return, and returns of 10 us to 1 ms after 0.2 us or 5 us off, at each corner's process at both ends of temperature and supply, are back within 11.2 us of the supply reaching its final value.
At the fs crossing at -20 C and 1.7 V a dropout with a 10 us return takes 25.7 us or more, which signoff/pending lists (startup_dropout_fs_slow_edges).
doc/crossings.rst gives the blocks at the crossings of process, temperature, supply and passives.

## Run time

The conv, power and agree decks run at trtol 7 and the speed deck at reltol 2e-4, and the speed deck simulates the ring and its interface with the logic but not the idle reference, ramp and comparator (7007 counts and a period within 0.0003 % of the whole circuit at tt, on the schematic).
signoff/pending (step_control) gives the lone runs on the extracted core that judged these settings at tt, ss and ff.
The CI run of commit 6d5d804 took 34 min of wall time and 166 CPU minutes (user and system time of .ci/run, measured with /usr/bin/time), over the 150 CPU minutes that keep it within 120 minutes on a 2-core machine, against 147 CPU minutes for commit 6dff249 and 127 for commit f522331.
Its speed bench, whose circuits did not change, took 8 % to 19 % longer than in the CI run of commit f522331, so most of the rise is the machine's speed on the day, and the rest is the startup bench's slow return and its second fault.
The rows of the table below not marked otherwise are from the CI run of commit cd7ea85 or the lone runs named, and were not measured again.
These are the CPU times of its benches:

| Bench | CPU time | Measured in |
|---|---|---|
| speed (27 C, 1.8 V) | 442 / 368 / 474 s (tt / ss / ff) | CI of 6d5d804, ngspice's analysis time |
| model, eight samples and the nominal run at each corner | 2871 s, 106 s a run | CI of 6d5d804, ngspice's time as the bench prints it |
| conv | 276 / 262 / 299 s | CI of 6d5d804, ngspice's analysis time |
| agree | 342 / 326 / 359 s, the model's blocks included | CI of 6d5d804, ngspice's time as the bench prints it |
| freeze, eight samples at tt | 690 s | lone signoff sim |
| flow (make flow) | 1203 s | lone make flow of the present logic |
| power | 301 s | CI of 6d5d804, ngspice's analysis time |
| ring | 166 s | lone signoff sim |
| startup, eight samples at each corner | 368 s | CI of 6d5d804, wall time of its 27 runs from their files' times, beside the other benches |
| offset, eight samples at each corner | 68 s | lone signoff sim |
| stability | 64 s | lone signoff sim |
| gro.toml (DRC, LVS, extraction, spread) | 60 s | lone signoff run |
| drift | 54 s | CI of 6d5d804, ngspice's analysis time |
| pytest | 11 s | lone run |
| idle, logic | 5 s, 5 s | lone signoff sim |

These add up to about 150 CPU minutes.
The planted faults follower_sink_on_na and kick_arm_to_supply each rerun the startup bench with its eight samples at each corner, 721 s and 730 s of wall time for their 24 runs in the same CI run, beside each other and the other faults.
The rest of CI's time goes to installing packages, building the co-simulation and the layout, and signoff's own checks.
The lone runs were made one bench at a time with two jobs on the clone of that CI run, right after it (user and system time from /usr/bin/time).

The machine's speed varies from day to day by more than a factor of two.
The conversion at ss took 232 CPU s with 307,690 solver iterations in the CI run of commit cd7ea85, 458 s with 307,336 iterations in that of fe74761, whose comparator was slightly different, and 697 s in the CI run of an earlier revision whose commit was not kept.
A day as slow as that last one, three times slower than the run above, would make the total near 300 CPU minutes, past the 150 that keep .ci/run within 120 minutes on a 2-core machine.
No 2-core machine was tried.
The `minutes` of each whole-circuit bench (45 for conv, power and agree, 60 for speed) allow such a slow day with two runs sharing each core.

## Files

| Path | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block, and the top netlist therm.spice |
| rtl/ | synthesisable SystemVerilog (gro_counter, phase_decode, therm_logic, therm_digital), and the behavioural view of the whole IP (therm_behavioural.sv with its generated table therm_view_pkg.sv) |
| benches/ | ngspice decks, the d_cosim wrappers, the whole-circuit measurement and the command benches (stability, model, agree, flow) |
| model/ | the Python model of the pulse, the counts and the trim |
| flow/ | the OpenROAD flow script with its configuration and SDC, and the logic's power analysis |
| tests/ | the logic's self-checking Icarus bench, its gate-level and power runs, the planted faults and the measurements' tests |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| layout/ | the klayout.db script that draws gro_core, and its picture |
| doc/ | datasheet and its plot generator, design review, crossings and failure log |

## Use

The project needs `signoff`, the sign-off command installed on the design machines, as well as ngspice with d_cosim on Icarus, Icarus Verilog, Python 3 with NumPy and pytest, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, OpenSTA, Yosys, Magic, Netgen and KLayout, and the sky130A kit under `$PDK_ROOT`.
`signoff` judges every row of the specification, and only a run whose last line reads SIGNOFF PASS is signed off.
A last line of SIGNOFF OPEN means that everything that failed is on the pending list.

One conversion at tt on transistors, 5 to 14 CPU minutes with the machine's speed:

    make conversion

It builds the co-simulation and gro_core's GDS, runs the conv bench and the model bench at tt, and prints count_sense, count_window, their ratio and the temperature that the model's trim of the typical part reads from them.
The counts come from a run at trtol 7, where the ring runs about 1.5 % slow, so the raw counts are low by about that much while their ratio holds.
On a fresh clone of commit e786381 with an empty HOME it took 7.3 minutes of wall time (426 CPU s) and printed 3892 and 7325, a ratio of 0.531331 and 27.19 C.

The tests, with the whole sign-off run (the command that CI runs through .ci/run):

    make check

`make agree-temps` runs the agree bench at -20 C and 85 C at tt, outside CI.
`make startup-dropouts` runs the startup bench's dropout with off times from 1 us to 50 us and with 10 us edges at each corner, its slow return with off times of 0.2 us and 5 us and returns of 10 us to 1 ms at each corner's process at both ends of temperature and supply, and the dropout at the sf and fs crossings at -20 C and 1.7 V, outside CI.
The datasheet's plots are made outside CI by `make datasheet`, which needs matplotlib for Python 3, runs the model bench and reads the last `make signoff`.
