* logic in d_cosim on icarus, with its own 32 MHz clock, and bridges to the analog side

.model logic_core d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/therm_cosim.vvp"]
* one threshold, so no edge passes through an unknown state, which the counter would take as two rising edges
.model to_logic adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

abridge_in [rst_n_pin start_pin test_mode_pin test_gate_pin cmp_out qa_out qb_out qc_out]
+ [rst_n_d start_d test_mode_d test_gate_d cmp_d qa_d qb_d qc_d] to_logic

alogic [rst_n_d start_d test_mode_d test_gate_d cmp_d qa_d qb_d qc_d]
+ [ramp_run_d window_en_d test_sel_d test_window_d ring_hold_d done_d busy_d timeout_d phase_error_d overflow_d
+  cs15 cs14 cs13 cs12 cs11 cs10 cs9 cs8 cs7 cs6 cs5 cs4 cs3 cs2 cs1 cs0
+  cw15 cw14 cw13 cw12 cw11 cw10 cw9 cw8 cw7 cw6 cw5 cw4 cw3 cw2 cw1 cw0] logic_core

abridge_out [ramp_run_d window_en_d test_sel_d test_window_d ring_hold_d done_d busy_d timeout_d phase_error_d overflow_d]
+ [ramp_run_in window_en_in test_sel_in test_window_in ring_hold_in done busy timeout phase_error overflow] to_analog

abridge_counts [cs15 cs14 cs13 cs12 cs11 cs10 cs9 cs8 cs7 cs6 cs5 cs4 cs3 cs2 cs1 cs0
+  cw15 cw14 cw13 cw12 cw11 cw10 cw9 cw8 cw7 cw6 cw5 cw4 cw3 cw2 cw1 cw0]
+ [count_sense_15 count_sense_14 count_sense_13 count_sense_12 count_sense_11 count_sense_10
+  count_sense_9 count_sense_8 count_sense_7 count_sense_6 count_sense_5 count_sense_4
+  count_sense_3 count_sense_2 count_sense_1 count_sense_0
+  count_window_15 count_window_14 count_window_13 count_window_12 count_window_11 count_window_10
+  count_window_9 count_window_8 count_window_7 count_window_6 count_window_5 count_window_4
+  count_window_3 count_window_2 count_window_1 count_window_0] to_analog

* pins driven by the bench through kit buffers on their own supply
xdrv_rst rst_n_src vss vss vdd_bench vdd_bench rst_n_pin sky130_fd_sc_hd__buf_2
xdrv_start start_src vss vss vdd_bench vdd_bench start_pin sky130_fd_sc_hd__buf_2
xdrv_mode test_mode_src vss vss vdd_bench vdd_bench test_mode_pin sky130_fd_sc_hd__buf_2
xdrv_gate test_gate_src vss vss vdd_bench vdd_bench test_gate_pin sky130_fd_sc_hd__buf_2
