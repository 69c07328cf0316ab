test-mode count of a 4 us tester window after one conversion

.include cells/therm.spice
.include benches/logic_cosim.spice
.include benches/whole_chip.spice

* one conversion, then test mode and a 4 us window
vstart start_src 0 pwl(0 0 65.02u 0 65.0202u {vdd} 65.051u {vdd} 65.0512u 0)
vmode test_mode_src 0 pwl(0 0 73.5u 0 73.5002u {vdd})
vgate test_gate_src 0 pwl(0 0 74.2u 0 74.2002u {vdd} 78.2u {vdd} 78.2002u 0)

.tran 0.1n 78.8u 0 2n
.end
