* klu, because the whole circuit runs no .noise and klu cuts about a tenth of the time
.options klu

* supply through the package's resistance
vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 0.5
vground vss 0 0
vbench vdd_bench 0 {vdd}

* power-on reset from 20 ns to 0.5 us; the clock rises at 15.625 ns + k * 31.25 ns
* From just before the hold-off ends, vmarks puts a time point on every clock edge and 10 ps after it,
* where the logic's outputs change. Without it d_cosim must cut a step that was already taken, and a
* cut step that fails again lands behind the co-simulator's time ("XSPICE time is behind vtime").
vmarks marks 0 pulse(0 1 64.015625u 10p 10p 15.605n 31.25n)
rmarks marks 0 1meg
vrst rst_n_src 0 pwl(0 {vdd} 20n {vdd} 20.2n 0 0.5u 0 0.5002u {vdd})

.control
set num_threads=1
save i(vsupply) v(vdd) v(xtherm.xring.xgro.a) v(xtherm.xring.xgro.b) v(xtherm.xring.xgro.c) v(xtherm.xring.xgro.en) v(xtherm.ramp_run) v(xtherm.cmp) v(done) v(test_gate_pin) v(xtherm.xring.test_sel)
save v(count_sense_0) v(count_window_0) v(count_sense_1) v(count_window_1) v(count_sense_2) v(count_window_2) v(count_sense_3) v(count_window_3) v(count_sense_4) v(count_window_4) v(count_sense_5) v(count_window_5) v(count_sense_6) v(count_window_6) v(count_sense_7) v(count_window_7) v(count_sense_8) v(count_window_8) v(count_sense_9) v(count_window_9) v(count_sense_10) v(count_window_10) v(count_sense_11) v(count_window_11) v(count_sense_12) v(count_window_12) v(count_sense_13) v(count_window_13) v(count_sense_14) v(count_window_14) v(count_sense_15) v(count_window_15)
run
rusage time totiter accept rejected
let count_sense = 1*(v(count_sense_0) gt 0.5) + 2*(v(count_sense_1) gt 0.5) + 4*(v(count_sense_2) gt 0.5) + 8*(v(count_sense_3) gt 0.5) + 16*(v(count_sense_4) gt 0.5) + 32*(v(count_sense_5) gt 0.5) + 64*(v(count_sense_6) gt 0.5) + 128*(v(count_sense_7) gt 0.5) + 256*(v(count_sense_8) gt 0.5) + 512*(v(count_sense_9) gt 0.5) + 1024*(v(count_sense_10) gt 0.5) + 2048*(v(count_sense_11) gt 0.5) + 4096*(v(count_sense_12) gt 0.5) + 8192*(v(count_sense_13) gt 0.5) + 16384*(v(count_sense_14) gt 0.5) + 32768*(v(count_sense_15) gt 0.5)
let count_window = 1*(v(count_window_0) gt 0.5) + 2*(v(count_window_1) gt 0.5) + 4*(v(count_window_2) gt 0.5) + 8*(v(count_window_3) gt 0.5) + 16*(v(count_window_4) gt 0.5) + 32*(v(count_window_5) gt 0.5) + 64*(v(count_window_6) gt 0.5) + 128*(v(count_window_7) gt 0.5) + 256*(v(count_window_8) gt 0.5) + 512*(v(count_window_9) gt 0.5) + 1024*(v(count_window_10) gt 0.5) + 2048*(v(count_window_11) gt 0.5) + 4096*(v(count_window_12) gt 0.5) + 8192*(v(count_window_13) gt 0.5) + 16384*(v(count_window_14) gt 0.5) + 32768*(v(count_window_15) gt 0.5)
set wr_singlescale
set wr_vecnames
wrdata whole.dat i(vsupply) v(vdd) v(xtherm.xring.xgro.a) v(xtherm.xring.xgro.b) v(xtherm.xring.xgro.c) v(xtherm.xring.xgro.en) v(xtherm.ramp_run) v(xtherm.cmp) v(done) v(test_gate_pin) v(xtherm.xring.test_sel) count_sense count_window
.endc
