whole conversion on transistors after the reset hold-off

.include cells/therm.spice
.include benches/logic_cosim.spice
.include benches/whole_chip.spice

* start one cycle after the hold-off ends, changing between clock edges
vstart start_src 0 pwl(0 0 65.02u 0 65.0202u {vdd} 65.051u {vdd} 65.0512u 0)
vmode test_mode_src 0 0
vgate test_gate_src 0 0

.tran 0.1n 73.5u 0 2n
.end
