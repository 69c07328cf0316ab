average supply current at 1 ks/s from one conversion and an idle stretch

.include cells/therm.spice
.include benches/logic_cosim.spice

* ngspice drops trtol from 7 to 1 once XSPICE devices are present. At 7 a conversion needs 2.4 times
* fewer iterations, and on the extracted core the average current holds within 0.26 % of trtol 1,
* though the ring runs 1.6 % slow.
.control
set xtrtol=7
.endc

.include benches/whole_chip.spice

xtherm vdd vss ramp_run_in window_en_in test_sel_in test_window_in ring_hold_in cmp_out qa_out qb_out qc_out therm

* one conversion after the hold-off, then the clock keeps running with its gate closed
vstart start_src 0 pwl(0 0 65.02u 0 65.0202u {vdd} 65.051u {vdd} 65.0512u 0)
vmode test_mode_src 0 0
vgate test_gate_src 0 0

.tran 0.1n 81u 0 20n
.end
