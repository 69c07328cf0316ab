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

Every figure below is on the schematic (transistors with junction areas and estimated wire loads) and comes from the run named beside it.
Rows that are not met or not built are listed in signoff/pending, which CI prints.

| Row | Limit | Figure | Run |
|---|---|---|---|
| conv_ratio_typ | 0.45 to 0.55 at tt | 0.534592 (pulse 2.138 us) | conv bench |
| conv_ratio_corners | 0.2 to 1.5 | 0.5346 / 0.9154 / 0.2649 (tt / ss / ff) | conv bench |
| conv_count_error | at most 1 count | 0 / 0 / 0 (tt / ss / ff) | conv bench |
| conv_escape (own row) | at most 1 ring period | 0.30 / 0.29 / 0.57 periods (tt / ss / ff) | conv bench |
| startup_time | at most 20 us, eight mismatch samples | 10.74 / 19.41 / 10.48 us (tt / ss / ff, worst sample) | startup bench |
| startup_settle (own row) | at most 32 us | 12.02 / 17.51 / 11.88 us (tt / ss / ff) | startup bench |
| ref_loop_gain, cmp_phase_margin | at most 0.5, at least 45 degrees | not built | stability bench |
| supply_current | at most 10 uA at tt | 2.64 uA, analog blocks and interface cells only, the logic not counted | power bench |
| ring_period | at least 2.0 ns | 2.618 ns fastest (ff, -20 C), 4.439 ns slowest (ss, 85 C) | ring bench at -20 C and 85 C at every corner |
| speed_ss, speed_tt, speed_ff | at least 1000 counts | 6369 / 7007 / 7692 (ss / tt / ff) | speed bench at 27 C and 1.8 V (the specification asks for the extracted layout, which is not drawn yet) |
| speed rise goals | at least 1.10 | 1.1002, and 1.0978 short of the limit (ss to tt, tt to ff) | speed bench |
| speed_count_error (own row) | at most 1 count | 0 / 0 / 0 (ss / tt / ff) | speed bench |
| freeze_count_error (own row) | at most 1 count | 1 / 1 / 1 (tt / ss / ff) | freeze bench |
| idle_current (own row) | at most 10 nA | 0.105 / 0.091 / 0.597 nA (tt / ss / ff) | idle bench |
| logic_failures, logic_unknown_outputs | 0 | 0, 0 | logic bench (Icarus, on the RTL) |
| temperature_error, resolution, model_agreement | | not built | model and agree benches |
| flow slack and violation rows | | not built | flow script |

Unless the run column says otherwise, the figures come from the signoff run of .ci/run on a clean clone (signoff 1.6c, fixed seed 1), and from the schematic.
The power bench at tt gives an idle current of 1.99 uA and a conversion charge of 0.668 nC, with the ring running for 6.39 us.
The ring draws 87 uA while running at tt and -20 C, and 118 uA at ff and -20 C (ring bench).

## Run time

The whole-circuit decks run the 64 us hold-off at a maximum step of 20 ns, and from just before its end they put a time point on every clock edge.
ngspice lowers trtol from 7 to 1 whenever XSPICE devices are present.
The conv and power decks set it back to 7, because their ratio, pulse, count error and average current hold against trtol 1, while the ring runs about 1 % slow there, so those decks print the raw counts and the ring period for diagnosis only.
The speed deck, whose figure is a raw count, keeps trtol 1.
These runs at tt prove the settings. They are lone decks with a copy of signoff's netlist, seven or eight of them sharing the 8 cores, made before whole_chip.spice put a time point on every clock edge and, for the speed deck, before test mode primed the ring (doc/failures.rst).

| Deck | Setting | Figures | CPU time |
|---|---|---|---|
| conv | trtol 7, hold-off at 20 ns steps | ratio 0.534545, pulse 2.13803 us, count_error 1, escape 0.33 periods | 811 s |
| conv | trtol 1, hold-off at 20 ns steps | ratio 0.534685, pulse 2.13806 us, count_error 1, escape 0.31 periods, period 3.42552 ns | 1,733 s |
| conv | trtol 1, hold-off at 2 ns steps | ratio 0.534685, pulse 2.13806 us, count_error 1, period 3.42551 ns | 1,810 s |
| power | trtol 7 | 2.64351 uA | 762 s |
| power | trtol 1 | 2.63189 uA | 1,712 s |
| speed | trtol 1 | count 7009 | 1,127 s |
| speed | trtol 1, reltol 2e-4 | count 7009 | 2,052 s |

A conversion at tt still takes more than the 5 CPU minutes aimed at, and conv_cpu_time stands in signoff/pending (doc/failures.rst gives the attempts).

In the CI run that made the results above (.ci/run on a clean clone with an empty HOME, on this 8-core machine), .ci/run took 26 minutes of wall time and 141 CPU minutes.
The whole-circuit decks took 120 of those minutes, as ngspice's own analysis times show.

| Deck | tt | ss | ff |
|---|---|---|---|
| conv | 845 s | 944 s | 828 s |
| power | 876 s | | |
| speed (27 C, 1.8 V) | 1,229 s | 1,105 s | 1,352 s |

No 2-core machine was tried. At 141 CPU minutes the run would need at least 71 minutes there, and the `minutes` of the whole-circuit benches (45 for conv and power, 60 for speed) are more than twice each deck's slowest run here.

## Files

| Path | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block, and the top netlist therm.spice |
| rtl/ | synthesisable SystemVerilog: gro_counter, phase_decode, therm_logic, therm_digital |
| benches/ | ngspice decks, the d_cosim wrappers and the whole-circuit measurement |
| tests/ | the logic's self-checking Icarus bench and the measurement's tests |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review and failure log |

## Use

The project needs `signoff`, the sign-off command installed on the design machines, as well as ngspice with d_cosim on Icarus, Icarus Verilog, Python 3 with NumPy and pytest, and the sky130A kit under `$PDK_ROOT`.
`signoff` judges every row of the specification, and only a run whose last line reads SIGNOFF PASS is signed off.
A last line of SIGNOFF OPEN means that everything that failed is on the pending list.

One conversion at tt, about 14 CPU minutes:

    make cosim
    signoff sim signoff/therm.toml conv --corner tt

The tests, with the whole sign-off run (the command that CI runs through .ci/run):

    make check
