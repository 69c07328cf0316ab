.subckt ptat_ref vdd vss i_ramp i_thr i_load i_cmp

* pmos mirror units, 0.1 uA each
* at a fixed current and w/l the current mismatch of a mirror in strong inversion falls as 1/l, so l = 18
* cuts the spread of i_ramp between draws to a quarter of l = 6; w/l as before keeps vgp, and with it
* the output cascodes' compliance, where it was
* vgp well below vdd keeps the start-up devices shut at ff
* core branches of two units each, so the core runs at 0.2 uA and vgp settles twice as fast
xmp1a p1 vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=18 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xmp1b p1 vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=18 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
* wide enough to stay in moderate inversion, long for low dibl
xmp1c na vcp p1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
* diode branch
xmp2a p2 vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=18 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xmp2b p2 vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=18 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
* diode taken from the cascode's drain
xmp2c vgp vcp p2 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58

* beta multiplier, k = 8
* w/l = 2 a unit at 0.1 uA, weak inversion (gm/id near 24); l = 1 would flatten the ptat slope by a fifth
xmn1a na na vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmn1b na na vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
* lvt cascode holds the drain of m2 against vdd, which m2's dibl would otherwise turn into supply sensitivity
xmn2c vgp vcn n2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
* sixteen copies of the m1 unit
xmn2_0 n2 na ns vss sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmn2_1 n2 na ns vss sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmn2_2 n2 na ns vss sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmn2_3 n2 na ns vss sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmn2_4 n2 na ns vss sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmn2_5 n2 na ns vss sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmn2_6 n2 na ns vss sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmn2_7 n2 na ns vss sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmn2_8 n2 na ns vss sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmn2_9 n2 na ns vss sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmn2_10 n2 na ns vss sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmn2_11 n2 na ns vss sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmn2_12 n2 na ns vss sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmn2_13 n2 na ns vss sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmn2_14 n2 na ns vss sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmn2_15 n2 na ns vss sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58

* source resistor, about 335 kohm in eight equal segments
xr0 ns r0 vss sky130_fd_pr__res_high_po w=0.35 l=42
xr1 r0 r1 vss sky130_fd_pr__res_high_po w=0.35 l=42
xr2 r1 r2 vss sky130_fd_pr__res_high_po w=0.35 l=42
xr3 r2 r3 vss sky130_fd_pr__res_high_po w=0.35 l=42
xr4 r3 r4 vss sky130_fd_pr__res_high_po w=0.35 l=42
xr5 r4 r5 vss sky130_fd_pr__res_high_po w=0.35 l=42
xr6 r5 r6 vss sky130_fd_pr__res_high_po w=0.35 l=42
xr7 r6 vss vss sky130_fd_pr__res_high_po w=0.35 l=42

* pmos cascode bias
* the follower makes vcp = vgp - vgs, so vcp falls with vgp during start-up and never holds the cascodes off.
* its body is tied to its source (own p-well in deep n-well) to avoid body effect, which would move vcp with vdd.
xmf vdd vgp vcp vcp sky130_fd_pr__nfet_01v8_lvt w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
* m1 unit as the sink, fed from the follower's own leg below, so the follower runs at the unit current
xmfs vcp nf vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58

* nmos cascode bias
* unit mirror
xmp3 p3 vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=18 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
* unit cascode
xmp3c vcn vcp p3 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
* two narrow lvt diodes put vcn near 1.1 v
xmnd0 vcn vcn nd0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmnd1 nd0 nd0 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* start-up
* every device below is off once the loop runs: its gate-source voltage is at most 0.3 v at ff and 85 c,
* so it leaks tens of picoamperes there and far less elsewhere.
* pulls vgp into na while vcn is low, short for strength at ss and cold
xms na vcn vgp vgp sky130_fd_pr__pfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
* pulls vcp into na while vcn is low, lvt because vcp sits only a few hundred millivolts above vcn when stuck
xms2 na vcn vcp vcp sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* a cascode source left low with vgp high blocks branch a, and vcn can stay high meanwhile.
* this lvt device pulls vgp into na in that state only, narrow and long to cut its leakage at ff.
xms3 na p1 vgp vgp sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* power-up kick
* kk follows the supply ramp through the capacitor, turns the loop on early, and is cleared once vcn and arm are both high
xck kk vdd sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* minimum switches in series, only have to hold kk low
* vcn can keep its charge through a supply dropout and is coupled up as the supply returns, so the clear also waits for arm
xmkd kk vcn kd vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmke kd arm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* pulls vgp down during the ramp
xmkg vgp kk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* pulls vcp down during the ramp
xmkc vcp kk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* kick arm
* a mirror leg charges arm to vdd once the loop carries current, and then carries none.
* when the supply drops, arm follows it down through the leg to within a threshold of 0 v, so every return finds the kick armed.
xca arm vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* held off; its leakage gives arm a dc path while the loop is off, without which the operating point can fail
xmah arm vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* lvt, so that a dropout leaves arm below xmke's threshold, and short, for a fast charge once the kick pulls vgp down
xmal arm vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* i_ramp, five units
xmr0 pr vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=18 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xmr1 pr vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=18 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xmr2 pr vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=18 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xmr3 pr vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=18 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xmr4 pr vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=18 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
* five unit cascodes in one
xmrc i_ramp vcp pr vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 as=2.9 ad=2.9 ps=20.58 pd=20.58

* i_thr, three units
xmt0 pt vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=18 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xmt1 pt vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=18 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xmt2 pt vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=18 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
* three unit cascodes in one
xmtc i_thr vcp pt vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=4 as=1.74 ad=1.74 ps=12.58 pd=12.58

* i_load, the same devices as i_thr
xml0 pl vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=18 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xml1 pl vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=18 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xml2 pl vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=18 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
* three unit cascodes in one
xmlc i_load vcp pl vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=4 as=1.74 ad=1.74 ps=12.58 pd=12.58

* i_cmp, three units
xmc0 pc vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=18 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xmc1 pc vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=18 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xmc2 pc vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=18 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
* three unit cascodes in one
xmcc i_cmp vcp pc vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=4 as=1.74 ad=1.74 ps=12.58 pd=12.58

* the follower's leg
* a mirror unit without a cascode feeds the follower's sink from vgp, so the sink pulls vcp down whenever the
* pmos mirrors conduct, even while vcp holds the cascodes off and the loop carries no current
xmpf nf vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=18 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
* m1 unit as the diode, so that the sink copies the leg 1 : 1
xmnf nf nf vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58

* wiring estimates
cw_vgp vgp vss 5f
cw_vcp vcp vss 5f
cw_vcn vcn vss 3f
cw_na na vss 3f
cw_n2 n2 vss 2f
cw_ns ns vss 2f
cw_r0 r0 vss 1f
cw_r1 r1 vss 1f
cw_r2 r2 vss 1f
cw_r3 r3 vss 1f
cw_r4 r4 vss 1f
cw_r5 r5 vss 1f
cw_r6 r6 vss 1f
cw_p1 p1 vss 1f
cw_p2 p2 vss 1f
cw_p3 p3 vss 1f
cw_nd0 nd0 vss 1f
cw_nf nf vss 1f
cw_kk kk vss 1f
cw_kd kd vss 1f
cw_arm arm vss 1f
cw_pr pr vss 2f
cw_pt pt vss 2f
cw_pl pl vss 2f
cw_pc pc vss 2f

.ends
