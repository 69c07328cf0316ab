.subckt cmp vdd vss v_ramp i_thr i_load i_cmp run out

* threshold and sense devices
* fingers are interleaved for matching, and the drain areas assume that two fingers
* of the same device share each drain strip
xthr1 i_thr i_thr vss vss sky130_fd_pr__nfet_01v8 w=90 l=0.18 as=13.05 ad=13.05 ps=90.29 pd=90.29 $ w/l 8000 in all, v_gs near 0.3 v at 0.3 ua
xthr2 i_thr i_thr vss vss sky130_fd_pr__nfet_01v8 w=90 l=0.18 as=13.05 ad=13.05 ps=90.29 pd=90.29 $ threshold finger
xthr3 i_thr i_thr vss vss sky130_fd_pr__nfet_01v8 w=90 l=0.18 as=13.05 ad=13.05 ps=90.29 pd=90.29 $ threshold finger
xthr4 i_thr i_thr vss vss sky130_fd_pr__nfet_01v8 w=90 l=0.18 as=13.05 ad=13.05 ps=90.29 pd=90.29 $ threshold finger
xthr5 i_thr i_thr vss vss sky130_fd_pr__nfet_01v8 w=90 l=0.18 as=13.05 ad=13.05 ps=90.29 pd=90.29 $ threshold finger
xthr6 i_thr i_thr vss vss sky130_fd_pr__nfet_01v8 w=90 l=0.18 as=13.05 ad=13.05 ps=90.29 pd=90.29 $ threshold finger
xthr7 i_thr i_thr vss vss sky130_fd_pr__nfet_01v8 w=90 l=0.18 as=13.05 ad=13.05 ps=90.29 pd=90.29 $ threshold finger
xthr8 i_thr i_thr vss vss sky130_fd_pr__nfet_01v8 w=90 l=0.18 as=13.05 ad=13.05 ps=90.29 pd=90.29 $ threshold finger
xthr9 i_thr i_thr vss vss sky130_fd_pr__nfet_01v8 w=90 l=0.18 as=13.05 ad=13.05 ps=90.29 pd=90.29 $ threshold finger
xthr10 i_thr i_thr vss vss sky130_fd_pr__nfet_01v8 w=90 l=0.18 as=13.05 ad=13.05 ps=90.29 pd=90.29 $ threshold finger
xthr11 i_thr i_thr vss vss sky130_fd_pr__nfet_01v8 w=90 l=0.18 as=13.05 ad=13.05 ps=90.29 pd=90.29 $ threshold finger
xthr12 i_thr i_thr vss vss sky130_fd_pr__nfet_01v8 w=90 l=0.18 as=13.05 ad=13.05 ps=90.29 pd=90.29 $ threshold finger
xthr13 i_thr i_thr vss vss sky130_fd_pr__nfet_01v8 w=90 l=0.18 as=13.05 ad=13.05 ps=90.29 pd=90.29 $ threshold finger
xthr14 i_thr i_thr vss vss sky130_fd_pr__nfet_01v8 w=90 l=0.18 as=13.05 ad=13.05 ps=90.29 pd=90.29 $ threshold finger
xthr15 i_thr i_thr vss vss sky130_fd_pr__nfet_01v8 w=90 l=0.18 as=13.05 ad=13.05 ps=90.29 pd=90.29 $ threshold finger
xthr16 i_thr i_thr vss vss sky130_fd_pr__nfet_01v8 w=90 l=0.18 as=13.05 ad=13.05 ps=90.29 pd=90.29 $ threshold finger
xsense1 sense_drain v_ramp vss vss sky130_fd_pr__nfet_01v8 w=90 l=0.18 as=13.05 ad=13.05 ps=90.29 pd=90.29 $ matched to xthr
xsense2 sense_drain v_ramp vss vss sky130_fd_pr__nfet_01v8 w=90 l=0.18 as=13.05 ad=13.05 ps=90.29 pd=90.29 $ sense finger
xsense3 sense_drain v_ramp vss vss sky130_fd_pr__nfet_01v8 w=90 l=0.18 as=13.05 ad=13.05 ps=90.29 pd=90.29 $ sense finger
xsense4 sense_drain v_ramp vss vss sky130_fd_pr__nfet_01v8 w=90 l=0.18 as=13.05 ad=13.05 ps=90.29 pd=90.29 $ sense finger
xsense5 sense_drain v_ramp vss vss sky130_fd_pr__nfet_01v8 w=90 l=0.18 as=13.05 ad=13.05 ps=90.29 pd=90.29 $ sense finger
xsense6 sense_drain v_ramp vss vss sky130_fd_pr__nfet_01v8 w=90 l=0.18 as=13.05 ad=13.05 ps=90.29 pd=90.29 $ sense finger
xsense7 sense_drain v_ramp vss vss sky130_fd_pr__nfet_01v8 w=90 l=0.18 as=13.05 ad=13.05 ps=90.29 pd=90.29 $ sense finger
xsense8 sense_drain v_ramp vss vss sky130_fd_pr__nfet_01v8 w=90 l=0.18 as=13.05 ad=13.05 ps=90.29 pd=90.29 $ sense finger
xsense9 sense_drain v_ramp vss vss sky130_fd_pr__nfet_01v8 w=90 l=0.18 as=13.05 ad=13.05 ps=90.29 pd=90.29 $ sense finger
xsense10 sense_drain v_ramp vss vss sky130_fd_pr__nfet_01v8 w=90 l=0.18 as=13.05 ad=13.05 ps=90.29 pd=90.29 $ sense finger
xsense11 sense_drain v_ramp vss vss sky130_fd_pr__nfet_01v8 w=90 l=0.18 as=13.05 ad=13.05 ps=90.29 pd=90.29 $ sense finger
xsense12 sense_drain v_ramp vss vss sky130_fd_pr__nfet_01v8 w=90 l=0.18 as=13.05 ad=13.05 ps=90.29 pd=90.29 $ sense finger
xsense13 sense_drain v_ramp vss vss sky130_fd_pr__nfet_01v8 w=90 l=0.18 as=13.05 ad=13.05 ps=90.29 pd=90.29 $ sense finger
xsense14 sense_drain v_ramp vss vss sky130_fd_pr__nfet_01v8 w=90 l=0.18 as=13.05 ad=13.05 ps=90.29 pd=90.29 $ sense finger
xsense15 sense_drain v_ramp vss vss sky130_fd_pr__nfet_01v8 w=90 l=0.18 as=13.05 ad=13.05 ps=90.29 pd=90.29 $ sense finger
xsense16 sense_drain v_ramp vss vss sky130_fd_pr__nfet_01v8 w=90 l=0.18 as=13.05 ad=13.05 ps=90.29 pd=90.29 $ sense finger

* sense drain cascode, biased from a replica
* the replica stacks a copy of xcas on two threshold fingers, each at the current density of its
* original at the crossing, so sense_drain sits at the threshold's drain voltage there; an error of
* cas_gate reaches the threshold only through the sense device's drain-induced barrier lowering
* i_load follows vdd, and on xcas's drain it moved sense_drain by 3 mv and the pulse by 3.7 ns
* over 1.7 v to 1.9 v, so the low vt xcast on the same gate holds that drain near 0.1 v above
* sense_drain, the threshold difference of the two flavours
xcas cas_mid cas_gate sense_drain vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ 24 times xrcas, for i_thr and the extra current
xcast i_load cas_gate cas_mid vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ same size as xcas, low vt
xrcas cas_gate cas_gate rep_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ replica of xcas at 38 na
xccg cas_gate vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ about 0.2 pf, holds cas_gate against xcas's gate-drain overlap
xrep1 rep_mid rep_mid vss vss sky130_fd_pr__nfet_01v8 w=90 l=0.18 as=13.05 ad=13.05 ps=90.29 pd=90.29 $ two threshold fingers at 1/8 of i_thr
xrep2 rep_mid rep_mid vss vss sky130_fd_pr__nfet_01v8 w=90 l=0.18 as=13.05 ad=13.05 ps=90.29 pd=90.29 $ second replica finger
xbl1 load_mid pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ twice the bias stack current
xbl2 load_mid pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ unit of xpd
xblc1 cas_gate pcas load_mid vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ unit of xpdc
xblc2 cas_gate pcas load_mid vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ unit of xpdc

* extra cascode current
* xcas carries twice i_cmp more than the sense current, which lifts its source conductance and so the
* pole of the sense drain's capacitance; xsrc returns the same current at i_load, so the crossing stays
* at equal sense and load currents, and a mismatch of xsink against xcopy and xsrc is an offset
* the mirrors stay biased and only their drains are switched with run, so sink and source start
* together; a switched x_gate lagged the sink by 300 ns and tripped the comparator at run rise
xsink1 sink_drain i_cmp vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ unit of xbias, 16 units for twice i_cmp
xsink2 sink_drain i_cmp vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ sink unit
xsink3 sink_drain i_cmp vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ sink unit
xsink4 sink_drain i_cmp vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ sink unit
xsink5 sink_drain i_cmp vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ sink unit
xsink6 sink_drain i_cmp vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ sink unit
xsink7 sink_drain i_cmp vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ sink unit
xsink8 sink_drain i_cmp vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ sink unit
xsink9 sink_drain i_cmp vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ sink unit
xsink10 sink_drain i_cmp vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ sink unit
xsink11 sink_drain i_cmp vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ sink unit
xsink12 sink_drain i_cmp vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ sink unit
xsink13 sink_drain i_cmp vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ sink unit
xsink14 sink_drain i_cmp vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ sink unit
xsink15 sink_drain i_cmp vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ sink unit
xsink16 sink_drain i_cmp vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ sink unit
xswsink sense_drain run sink_drain vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ drain side, so no step reaches i_cmp
xcopy1 copy_drain i_cmp vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ a quarter of xsink, static
xcopy2 copy_drain i_cmp vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ copy unit
xcopy3 copy_drain i_cmp vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ copy unit
xcopy4 copy_drain i_cmp vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ copy unit
xccas x_gate cas_gate copy_drain vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 as=0.725 ad=0.725 ps=5.58 pd=5.58 $ a quarter of xcas, holds copy_drain at the sink's drain voltage
xsrcd x_gate x_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ long, near strong inversion for matching
xsrc1 src_drain x_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ four units of xsrcd
xsrc2 src_drain x_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ source unit
xsrc3 src_drain x_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ source unit
xsrc4 src_drain x_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ source unit
xswsrc i_load run_b src_drain vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ low vt, on with src_drain near i_load

* overlap current
* the ramp injects about 90 na at tt through the sense gate-drain overlap, and the falling sense
* drain takes a few tens of na more from xcas near the crossing; both would otherwise add to the
* load current there
xbleed1 sense_drain i_cmp vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ unit of xbias, 1/8 of i_cmp
xbleed2 sense_drain i_cmp vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ unit of xbias
xbleed3 sense_drain i_cmp vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ unit of xbias

* bias from i_cmp
xbias1 i_cmp i_cmp vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ eight units for exact mirror ratios
xbias2 i_cmp i_cmp vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ bias unit
xbias3 i_cmp i_cmp vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ bias unit
xbias4 i_cmp i_cmp vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ bias unit
xbias5 i_cmp i_cmp vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ bias unit
xbias6 i_cmp i_cmp vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ bias unit
xbias7 i_cmp i_cmp vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ bias unit
xbias8 i_cmp i_cmp vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ bias unit
xpd pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ low vt stack keeps pcas high at ss cold
xpdc pcas pcas pbias vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ cascode bias for the replica feed and detector
xpscas pcas i_cmp psink vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ holds the sink drain against supply
xpsink psink i_cmp vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ half unit, 1/16 of i_cmp

* gain stage and clamp
* the clamp loop holds i_load where xgain carries its bias, so the node only has to
* fall a few tens of millivolts once the sense current passes i_load
xgain gain_out i_load vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ i_load near vdd - 0.8 v, inside the mirror compliance
xgsink1 gsink_mid i_cmp vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ four half units, 1/4 of i_cmp
xgsink2 gsink_mid i_cmp vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ half unit
xgsink3 gsink_mid i_cmp vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ half unit
xgsink4 gsink_mid i_cmp vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ half unit
* gain_out follows vdd, and on the sinks' drains it moved their current and the trip by about
* 0.7 ns over 1.7 v to 1.9 v at -20 c, so a low vt cascode on i_cmp holds their drains
xgcas gain_out i_cmp gsink_mid vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ same as xpscas
* the clamp sits in its own n-well with the body on its source, because with the body on vdd
* its threshold rose by the gain stage's v_sg and left xgsink without headroom at 1.7 v and cold
xclamp vss gain_out i_load i_load sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ small gate on the fast node, short for ss headroom
xcgain gain_out vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ about 200 ff, dominant pole of the clamp loop

* run control
xrunn run_b run vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum inverter
xrunp run_b run vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum inverter
xrunsw run_src run vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ source switch, no charge sharing onto decide
xdethead det_head run_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ header, opens after the sink switch

* detector, run-gated
* decide rises once xgain would carry about three times its bias
xdet1 det_mid i_load det_head vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ copy of xgain
xdet2 det_mid i_load det_head vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ copy of xgain
xdetc1 decide pcas det_mid vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ cascode keeps xdet v_ds off the supply
xdetc2 decide pcas det_mid vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ unit of xpdc
xdsink decide i_cmp run_src vss sky130_fd_pr__nfet_01v8 w=12 l=2 as=3.48 ad=3.48 ps=24.58 pd=24.58 $ about 0.4 ua while run is high
xdrst decide run_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ holds decide low while run is low

* regeneration and output
xregen i_load decide vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ turns on near 0.45 v and latches until run falls
xdbn decide_b decide vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum inverter
xdbp decide_b decide vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ minimum inverter
xoutn out decide_b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88 $ inv_1 sizes for a buf_2 and gate load
xoutp out decide_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ inv_1 sizes

* estimated wiring
cw_sense_drain sense_drain vss 4f
cw_cas_gate cas_gate vss 2f
cw_cas_mid cas_mid vss 1f
cw_rep_mid rep_mid vss 1f
cw_sink_drain sink_drain vss 2f
cw_copy_drain copy_drain vss 1f
cw_src_drain src_drain vss 1f
cw_x_gate x_gate vss 1f
cw_load_mid load_mid vss 1f
cw_pbias pbias vss 2f
cw_pcas pcas vss 2f
cw_psink psink vss 1f
cw_gain_out gain_out vss 2f
cw_gsink_mid gsink_mid vss 1f
cw_run_b run_b vss 2f
cw_run_src run_src vss 2f
cw_det_head det_head vss 1f
cw_det_mid det_mid vss 1f
cw_decide decide vss 2f
cw_decide_b decide_b vss 1f

.ends cmp
