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
             |  ptat_ref --i_ramp--> ramp (2.0 pF MIM, reset switch) --v_ramp--> cmp --cmp--+         |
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
The comparator's sense gate adds about 1.4 pF to the 2.0 pF of MIM on v_ramp.

## Results

gro_core is drawn by layout/gro_core.py (`make gds` writes build/gds/gro_core.gds, and `make picture` makes doc/gro_core_layout.png).
The nets are assigned to horizontal metal2 rows by a first-fit rule inside the script.
signoff/gro.toml judges the drawn core alone (DRC, LVS, extraction and stage_delay_spread), and every bench of signoff/therm.toml simulates the extracted core with the other blocks as schematics.
signoff's tables label these rows "schematic" because the other blocks are, although each run's cells.spice holds the extracted gro_core.
Rows that are not met or not built are listed in signoff/pending, which CI prints.
The figures come from the CI run of commit 1091535 on a clean clone (.ci/run, empty HOME, 8 cores, 19 min of wall time and 109 CPU minutes), which ended in SIGNOFF FAIL on conv_count_error at ss and freeze_count_error in one sample; both rows were then listed in signoff/pending.

| Row | Limit | Figure (tt / ss / ff) | Run |
|---|---|---|---|
| conv_ratio_typ | 0.45 to 0.55 at tt | 0.53457 | conv bench |
| conv_ratio_corners | 0.2 to 1.5 | 0.5346 / 0.9083 / 0.2648 | conv bench |
| conv_count_error | at most 1 count | 0 / 84 / 1, missed at ss (0 at trtol 1 in a lone run) | conv bench |
| conv_escape (own row) | at most 1 ring period | 0.21 / 0.26 / 0.44 | conv bench |
| startup_time, startup_settle | 20 us, 32 us | settle 12.02 / 17.51 / 11.88 us | startup bench, eight samples |
| ref_loop_gain | at most 0.5 | 0.340 / 0.426 / 0.336 | stability bench |
| cmp_phase_margin | at least 45 degrees | 26.5 / -17.2 / 28.8, missed | stability bench |
| cmp_offset (own row) | -15 mV to 15 mV, eight samples | within -7.4 mV to -1.0 mV (lone runs) | offset bench |
| supply_current | at most 10 uA at tt | 3.30 uA, the logic not counted (idle 1.99 uA, 1.32 nC a conversion) | power bench |
| ring_period | at least 2.0 ns | 2.330 ns fastest (ff, -20 C), 4.606 ns slowest (ss, -20 C) | ring bench |
| speed_ss, speed_tt, speed_ff | at least 1000 counts | 6000 / 7436 / 9047 | speed bench, 27 C and 1.8 V |
| speed rise goals | at least 1.10 | 1.2393 (ss to tt), 1.2166 (tt to ff) | speed bench |
| speed_count_error (own row) | at most 1 count | 0 / 0 / 0 | speed bench |
| freeze_count_error (own row) | at most 1 count, eight samples | 1 everywhere but tt sample 4 (2, one qc runt) | freeze bench |
| idle_current (own row) | at most 10 nA | 0.104 / 0.090 / 0.609 nA | idle bench |
| drift_count_error (own row) | at most 1 count at ff | 0, with 0.29 stages of drift over the idle | drift bench |
| stage_delay_spread (gro.toml) | at most 3 % | 1.46 / 1.53 / 1.43 % | spread bench; area 2421 um2, wiring 391 fF |
| logic_failures, logic_unknown_outputs | 0 | 0, 0 | logic bench (Icarus, on the RTL) |
| temperature_error, resolution, model_agreement, flow rows | | not built | |

doc/crossings.rst gives the blocks at the crossings of process, temperature, supply and passives.

## Run time

The conv and power decks run at trtol 7 and the speed deck at reltol 2e-4, and the speed deck simulates the ring and its interface with the logic but not the idle reference, ramp and comparator (7007 counts and a period within 0.0003 % of the whole circuit at tt).
signoff/pending (step_control) gives the lone runs that judged these settings at ss and ff, made on the schematic before the core was drawn.
In the CI run above the whole-circuit decks took these CPU times (ngspice's analysis times); the run as a whole took 109 CPU minutes.

| Deck | tt | ss | ff |
|---|---|---|---|
| conv | 582 s | 489 s | 652 s |
| power | 543 s | | |
| speed (27 C, 1.8 V) | 799 s | 722 s | 848 s |

A conversion at trtol 1 on the extracted core at ss took about 1,700 CPU s in a lone run. No 2-core machine was tried.

## Files

| Path | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block, and the top netlist therm.spice |
| rtl/ | synthesisable SystemVerilog: gro_counter, phase_decode, therm_logic, therm_digital |
| benches/ | ngspice decks, the d_cosim wrappers and the whole-circuit measurement |
| tests/ | the logic's self-checking Icarus bench and the measurement's tests |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| layout/ | the klayout.db script that draws gro_core, and its picture |
| doc/ | design review, crossings and failure log |

## Use

The project needs `signoff`, the sign-off command installed on the design machines, as well as ngspice with d_cosim on Icarus, Icarus Verilog, Python 3 with NumPy and pytest, and the sky130A kit under `$PDK_ROOT`.
`signoff` judges every row of the specification, and only a run whose last line reads SIGNOFF PASS is signed off.
A last line of SIGNOFF OPEN means that everything that failed is on the pending list.

One conversion at tt, about 14 CPU minutes:

    make cosim
    signoff sim signoff/therm.toml conv --corner tt

The tests, with the whole sign-off run (the command that CI runs through .ci/run):

    make check
