average supply current at 1 ks/s from one conversion and an idle stretch

.include cells/therm.spice
.include benches/logic_cosim.spice
.include benches/whole_chip.spice

* one conversion after the hold-off, then the clock keeps running with its gate closed
vstart start_src 0 pwl(0 0 65.02u 0 65.0202u {vdd} 65.051u {vdd} 65.0512u 0)
vmode test_mode_src 0 0
vgate test_gate_src 0 0

.tran 0.1n 85u 0 2n

* the conversion lies within 65 us to 75 us at every corner, and the rest of the 1 ms period is idle
.meas tran charge_conv integ i(vsupply) from=65u to=75u
.meas tran idle_current avg i(vsupply) from=77u to=85u
.meas tran conv_nc param='-charge_conv*1e9'
.meas tran idle_ua param='-idle_current*1e6'
.meas tran iavg_ua param='-(charge_conv + idle_current*990u)*1e3*1e6'
.end
