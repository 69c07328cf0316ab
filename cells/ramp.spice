.subckt ramp v_ramp reset vss

* ramp capacitor, about 1.9 pf in four equal units, sized for a ratio near 0.53 at tt
* the comparator's sense gate adds about 1.4 pf on v_ramp, so the total is near 3.3 pf
* top plate (c0) on v_ramp, so the bottom plate's substrate capacitance sits on vss
xc0 v_ramp vss sky130_fd_pr__cap_mim_m3_1 w=15.2 l=15.2
xc1 v_ramp vss sky130_fd_pr__cap_mim_m3_1 w=15.2 l=15.2
xc2 v_ramp vss sky130_fd_pr__cap_mim_m3_1 w=15.2 l=15.2
xc3 v_ramp vss sky130_fd_pr__cap_mim_m3_1 w=15.2 l=15.2

* reset switch
* minimum size keeps the charge injected on opening near 0.5 fc; off leakage is a few pa at ff and 85 c
xsw v_ramp reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

.ends
