whole conversion on transistors after the reset hold-off

.include cells/therm.spice
.include benches/logic_cosim.spice

* ngspice drops trtol from 7 to 1 once XSPICE devices are present. At 7 a conversion needs 2.4 times
* fewer iterations, and on the extracted core the ratio, the pulse and the count error hold against
* trtol 1, but the ring runs 1.4 % to 2.6 % slow, so the raw counts and the period are printed for
* diagnosis only. The escape time moves by up to 0.09 periods against trtol 1, far inside its
* one-period limit.
.control
set xtrtol=7
.endc

.include benches/whole_chip.spice

xtherm vdd vss ramp_run_in window_en_in test_sel_in test_window_in ring_hold_in cmp_out qa_out qb_out qc_out therm

* start one cycle after the hold-off ends, changing between clock edges
vstart start_src 0 pwl(0 0 65.02u 0 65.0202u {vdd} 65.051u {vdd} 65.0512u 0)
vmode test_mode_src 0 0
vgate test_gate_src 0 0

.tran 0.1n 74u 0 20n
.end
