test-mode count of a 4 us tester window straight after the hold-off

.include cells/therm.spice
.include benches/logic_cosim.spice
.include benches/whole_chip.spice

* test mode once the hold-off has ended, then the tester's 4 us window
vstart start_src 0 0
vmode test_mode_src 0 pwl(0 0 65.02u 0 65.0202u {vdd})
vgate test_gate_src 0 pwl(0 0 65.52u 0 65.5202u {vdd} 69.52u {vdd} 69.5202u 0)

.tran 0.1n 70u 0 20n
.end
