# wigwag-therm

wigwag-therm is a microwatt temperature and process monitor, hard IP in SKY130, that sits beside the all-digital PLL of a radio transmitter.
A PTAT current from a self-biased reference charges a MIM capacitor from ground, and a continuous-time comparator ends the pulse when the ramp reaches the gate-source voltage of a diode-connected NMOS in weak inversion.
The pulse width is a CTAT voltage over a PTAT current,

    t_pulse = C_ramp * V_gs(T) / I_ptat(T) + t_cmp(T)

about 2.1 us at 27 C.
A three-stage gated ring oscillator counts stage delays during the pulse and then during a window of exactly 128 cycles of the 32 MHz reference clock.
The ratio of the two counts cancels the ring's process, supply and temperature dependence and gives temperature.
The ring is never reset, so the phase left at the end of one gate starts the next and the quantization error is first-order shaped.
In test mode the ring runs for a window that the tester sets, and its count reads NMOS and PMOS speed together.

## Block diagram

```
             +----------------------------------- therm (vdd, vss) -----------------------------------+
             |                                                                                        |
             |  ptat_ref --i_ramp--> ramp (3.3 pF MIM, reset switch) --v_ramp--> cmp --cmp--+         |
             |     |  +----i_thr, i_load (threshold and sense load) ---------> cmp          |         |
             |     +-------i_cmp (bias) -------------------------------------> cmp          v         |
             |                                                                  gro_core              |
 clk, rst_n, |  therm_logic (clk domain)                --ramp_run-->  en = test_mode ? test_gate     |
 start,      |   sequencer, phase_decode, arithmetic    --window_en->       : ramp_run & !cmp         |
 test_mode,->|        ^                                 --test_sel-->         | window_en            |
 test_gate   |        |                                                 3 gated stages, MOS loads     |
             |        +--- qa qb qc, cycles <--- gro_counter <--qc----  3 phase latches, filter on qc |
 counts,   <-|                                   (ring domain)                                        |
 flags       +----------------------------------------------------------------------------------------+
```

Kit standard cells (sky130_fd_sc_hd buffers and an inverter) stand between the logic and every analog block, as cells/therm.spice shows.

## Results

Every figure comes from the run named beside it, on the schematic (transistors with junction areas and estimated wire loads) unless the column says otherwise.
Rows that are not met or not built are listed in signoff/pending, which CI prints.

| Row | Limit | Figure | Run | Source |
|---|---|---|---|---|
| conv_ratio_typ | 0.45 to 0.55 at tt | 0.535, not yet in CI | a lone conv bench run at tt (`signoff sim`), with an earlier gro_core of the same design; in CI the run exceeds signoff's 30-minute limit | schematic |
| conv_count_error | at most 1 count | 1 at tt, not yet in CI | the same lone run; ss and ff not measured yet | schematic |
| startup_time | at most 20 us | 10.55 / 17.13 / 10.38 us (tt / ss / ff) | startup bench | schematic |
| startup_settle (own row) | at most 32 us | 12.02 / 17.51 / 11.88 us (tt / ss / ff) | startup bench | schematic |
| supply_current | at most 10 uA at tt | not measured yet | power bench at tt, over the 30-minute limit in CI | schematic |
| ring_period | at least 2.0 ns | 2.580 ns worst (ff, -20 C); 4.359 ns slowest (ss, 85 C) | ring bench at -20 C and 85 C at every corner | schematic |
| speed_ss, speed_tt, speed_ff | at least 1000 counts | not measured yet | speed bench at 27 C and 1.8 V, over the 30-minute limit in CI | schematic (the specification asks for the extracted layout, which is not drawn yet) |
| freeze_count_error (own row) | at most 1 count | 1 / 1 / 1 (tt / ss / ff) | freeze bench | schematic |
| idle_current (own row) | at most 10 nA | 0.103 / 0.090 / 0.592 nA (tt / ss / ff) | idle bench | schematic |
| logic_failures, logic_unknown_outputs | 0 | 0, 0 | logic bench (Icarus) | RTL |
| temperature_error, resolution, model_agreement | | not built | model and agree benches | model |
| flow slack and violation rows | | not built | flow script | gate level |

Unless the run column says otherwise, the figures come from the signoff run of .ci/run on a clean clone (signoff 1.6c, fixed seed 1).
A whole-circuit run (conv, speed, power) takes about 35 CPU minutes, so these rows stand in signoff/pending until the conversion deck is made cheaper.
The ring draws 86 uA while running at tt and 119 uA at ff and -20 C (ring bench).
The cmp bench at tt gives a pulse of 2.14 us, a threshold of 315 mV and a comparator delay of 31 ns.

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

One conversion at tt:

    make cosim
    signoff sim signoff/therm.toml conv --corner tt

The tests, with the whole sign-off run (the command that CI runs through .ci/run):

    make check
