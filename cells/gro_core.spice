.subckt gro_core vdd vss ramp_run cmp window_en test_mode test_gate hold qa qb qc

* gating, en = test_mode ? test_gate : (ramp_run & !cmp) | window_en
xcmp_inv_p cmp_n cmp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ l of 0.25, a minimum pfet leaks tens of na at ff and 85 c
xcmp_inv_n cmp_n cmp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
xmode_inv_p test_mode_n test_mode vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ as cmp_inv_p
xmode_inv_n test_mode_n test_mode vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
xrun_p1 run_m ramp_run vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ aoi21 pull-up, two in series
xrun_p2 run_m cmp_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ aoi21 pull-up
xrun_p3 run_n window_en run_m vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ aoi21 pull-up
xrun_n1 run_n ramp_run run_s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
xrun_n2 run_s cmp_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
xrun_n3 run_n window_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
xrun_inv_p run run_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ as cmp_inv_p
xrun_inv_n run run_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
xmux_p1 mux_m test_mode vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ aoi22 pull-up, two in series
xmux_p2 mux_m test_gate vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ aoi22 pull-up
xmux_p3 gate_n test_mode_n mux_m vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ aoi22 pull-up
xmux_p4 gate_n run mux_m vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ aoi22 pull-up
xmux_n1 gate_n test_mode mux_s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
xmux_n2 mux_s1 test_gate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
xmux_n3 gate_n test_mode_n mux_s2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
xmux_n4 mux_s2 run vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum

* en and en_n
* en passes two inverters after gate and en_n an always-on pass gate and one inverter, so that
* headers and footers switch together.
xsplit_inv_p gate gate_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ drives two branches
xsplit_inv_n gate gate_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
xen_pre_p en_pre gate vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ as split_inv_p
xen_pre_n en_pre gate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
xpass_p en_n_pre vss gate vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ always on, stands in for the en_pre delay
xpass_n en_n_pre vdd gate vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ always on
xen_drv_p en en_pre vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 $ three footers and the latch clock gate, about 15 ff
xen_drv_n en en_pre vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ half the pmos
xen_n_drv_p en_n en_n_pre vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.25 as=0.7308 ad=0.7308 ps=5.62 pd=5.62 $ three headers, about 30 ff
xen_n_drv_n en_n en_n_pre vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1 $ half the pmos

* latch clock
* latch_en follows en up but falls 1.2 ns to 1.9 ns after it, so the latches close only once the
* ring has stopped and they settle on the frozen node voltage, not on where the node was as en fell.
xlate_1_p late_1 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.0 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ long, sets the latch clock delay
xlate_1_n late_1 en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ long, sets the latch clock delay
xlate_2_p en_late late_1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.0 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ long, sets the latch clock delay
xlate_2_n en_late late_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ long, sets the latch clock delay
xopen_p1 open_m en vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 $ nor pull-up, two in series
xopen_p2 latch_en_n en_late open_m vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 $ nor pull-up
xopen_n1 latch_en_n en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ half the pmos
xopen_n2 latch_en_n en_late vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ half the pmos
xopen_drv_p latch_en latch_en_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 $ three latch clocks, about 10 ff
xopen_drv_n latch_en latch_en_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ half the pmos

* stage a, input c
xa_head a_hd en_n vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ wider than the pull-up, so it adds little delay
xa_up a c a_hd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ minimum l and narrow w, so the delay follows the pfet drive over process
xa_down a c a_ft vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum size, so the delay follows the nfet drive over process
xa_foot a_ft en vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ wider than the pull-down
xa_load_n vss a vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.6 as=0.174 ad=0.174 ps=1.78 pd=1.78 $ gate load sets the period with about 18 fF of drawn wiring, even over the swing with load_p
xa_load_p vdd a vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.6 as=0.174 ad=0.174 ps=1.78 pd=1.78 $ gate load

* stage b, input a
xb_head b_hd en_n vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ as a
xb_up b a b_hd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ as a
xb_down b a b_ft vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ as a
xb_foot b_ft en vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ as a
xb_load_n vss b vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.6 as=0.174 ad=0.174 ps=1.78 pd=1.78 $ as a
xb_load_p vdd b vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.6 as=0.174 ad=0.174 ps=1.78 pd=1.78 $ as a

* stage c, input b
xc_head c_hd en_n vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ as a
xc_up c b c_hd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ as a
xc_down c b c_ft vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ as a
xc_foot c_ft en vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ as a
xc_load_n vss c vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.6 as=0.174 ad=0.174 ps=1.78 pd=1.78 $ as a
xc_load_p vdd c vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.6 as=0.174 ad=0.174 ps=1.78 pd=1.78 $ as a

* start-up hold
* node a is held low from reset until the first gate. The ring would otherwise power up balanced,
* and its escape from that state would be set by noise and offsets, not by en.
xhold a hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ l of 0.5 for leakage, still clears node a in nanoseconds
xhold_b b vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ dummy, equal load on b
xhold_c c vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ dummy, equal load on c

* latch a
* the keeper stays on while the latch is transparent and gives the input about 0.15 v of
* hysteresis (0.85 v rising, 0.69 v falling at tt), so a latch that closed on a node frozen at its
* threshold keeps its state when the ring starts again and the node moves on.
xa_in_p a_lp a vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.25 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ wide pmos brings the threshold near 0.45 vdd
xa_clk_p a_x latch_en_n a_lp vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.25 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ as in_p, cuts the input stage while frozen
xa_clk_n a_x latch_en a_ln vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 as=0.1856 ad=0.1856 ps=1.86 pd=1.86 $ as in_n, cuts the input stage while frozen
xa_in_n a_ln a vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 as=0.1856 ad=0.1856 ps=1.86 pd=1.86 $ settles x within the latch clock delay
xa_fwd_p a_y a_x vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ drives the keeper and the trigger
xa_fwd_n a_y a_x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
xa_keep_pr a_kp vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2.0 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ always on, long, keeps the keeper weak
xa_keep_p a_x a_y a_kp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ small gate keeps y light
xa_keep_n a_x a_y a_kn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ small gate keeps y light
xa_keep_nr a_kn vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4.0 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ always on, long, keeps the keeper weak

* metastability filter a, schmitt trigger
* a latch that closed mid-swing leaves y near 0.77 v, inside the trigger's window of about
* 0.6 v to 1.1 v, so q makes one full edge or none while the latch resolves.
xa_sch_p1 a_sp a_y vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 as=0.3654 ad=0.3654 ps=3.1 pd=3.1 $ three times the nfets, so z rises as fast as it falls and q keeps the ring's duty cycle; l of 0.25 for leakage
xa_sch_p2 a_z a_y a_sp vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 as=0.3654 ad=0.3654 ps=3.1 pd=3.1 $ as sch_p1
xa_sch_n2 a_z a_y a_sn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
xa_sch_n1 a_sn a_y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
xa_sch_fp vss a_z a_sp vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.5 as=0.3654 ad=0.3654 ps=3.1 pd=3.1 $ long, narrows the window and the crowbar current; scaled with sch_p1, so the window stays
xa_sch_fn vdd a_z a_sn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ long, narrows the window and the crowbar current
xa_out_p qa a_z vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ drives a buf_2 input and its wire
xa_out_n qa a_z vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum

* latch b
xb_in_p b_lp b vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.25 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ as a
xb_clk_p b_x latch_en_n b_lp vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.25 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ as a
xb_clk_n b_x latch_en b_ln vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 as=0.1856 ad=0.1856 ps=1.86 pd=1.86 $ as a
xb_in_n b_ln b vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 as=0.1856 ad=0.1856 ps=1.86 pd=1.86 $ as a
xb_fwd_p b_y b_x vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ as a
xb_fwd_n b_y b_x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ as a
xb_keep_pr b_kp vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2.0 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ as a
xb_keep_p b_x b_y b_kp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ as a
xb_keep_n b_x b_y b_kn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ as a
xb_keep_nr b_kn vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4.0 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ as a

* metastability filter b
xb_sch_p1 b_sp b_y vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 as=0.3654 ad=0.3654 ps=3.1 pd=3.1 $ as a
xb_sch_p2 b_z b_y b_sp vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 as=0.3654 ad=0.3654 ps=3.1 pd=3.1 $ as a
xb_sch_n2 b_z b_y b_sn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ as a
xb_sch_n1 b_sn b_y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ as a
xb_sch_fp vss b_z b_sp vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.5 as=0.3654 ad=0.3654 ps=3.1 pd=3.1 $ as a
xb_sch_fn vdd b_z b_sn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ as a
xb_out_p qb b_z vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ as a
xb_out_n qb b_z vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ as a

* latch c
xc_in_p c_lp c vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.25 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ as a
xc_clk_p c_x latch_en_n c_lp vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.25 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ as a
xc_clk_n c_x latch_en c_ln vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 as=0.1856 ad=0.1856 ps=1.86 pd=1.86 $ as a
xc_in_n c_ln c vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 as=0.1856 ad=0.1856 ps=1.86 pd=1.86 $ as a
xc_fwd_p c_y c_x vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ as a
xc_fwd_n c_y c_x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ as a
xc_keep_pr c_kp vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2.0 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ as a
xc_keep_p c_x c_y c_kp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ as a
xc_keep_n c_x c_y c_kn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ as a
xc_keep_nr c_kn vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4.0 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ as a

* metastability filter c
xc_sch_p1 c_sp c_y vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 as=0.3654 ad=0.3654 ps=3.1 pd=3.1 $ as a
xc_sch_p2 c_z c_y c_sp vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 as=0.3654 ad=0.3654 ps=3.1 pd=3.1 $ as a
xc_sch_n2 c_z c_y c_sn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ as a
xc_sch_n1 c_sn c_y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ as a
xc_sch_fp vss c_z c_sp vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.5 as=0.3654 ad=0.3654 ps=3.1 pd=3.1 $ as a
xc_sch_fn vdd c_z c_sn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ as a
xc_out_p qc c_z vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ as a
xc_out_n qc c_z vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ as a
.ends
