reference start-up from a supply ramp and from seeded initial states

.include cells/ptat_ref.spice
.include cells/ramp.spice
.include cells/cmp.spice

* trapezoidal integration keeps a false capacitor current after an .ic start, which shows up in i(vmeas)
.option method=gear
* the kick acts within tens of ns, and the default truncation-error control steps across it at ff; with these
* settings both start-ups come within 0.2 us of a run with a 1 ns step limit at every corner
.option trtol=1 reltol=1e-4

* v0 = 0 gives the supply ramp, v0 = vdd a supply that is already up
.param v0=0
* dropout after the ramp: the supply falls to 0 v, stays off and comes back
.param t_fall=1u t_off=1u t_rise=1u
* a second dropout 60 us after the first return, whose supply comes back slowly onto the charged nodes
.param t_fall2=1u t_off2=1u t_rise2=100u
.param t_drop2={60u + t_fall + t_off + t_rise + 60u}
.csparam t_back={60u + t_fall + t_off}
.csparam t_drop2={t_drop2}
.csparam t_gone1={60u + t_fall}
.csparam t_gone2={t_drop2 + t_fall2}
.csparam t_back2={t_drop2 + t_fall2 + t_off2}
.csparam t_final2={t_drop2 + t_fall2 + t_off2 + t_rise2}
.csparam t_stop={t_drop2 + t_fall2 + t_off2 + t_rise2 + 60u}
.param ic_vgp=0 ic_vcp=0 ic_vcn=0 ic_na=0 ic_n2=0 ic_ns=0 ic_p1=0 ic_p2=0 ic_p3=0 ic_nd0=0 ic_kk=0 ic_arm=0

* supply
vsup src 0 pwl(0 {v0} 10u {vdd} 60u {vdd} {60u + t_fall} 0 {60u + t_fall + t_off} 0 {60u + t_fall + t_off + t_rise} {vdd}
+ {t_drop2} {vdd} {t_drop2 + t_fall2} 0 {t_drop2 + t_fall2 + t_off2} 0 {t_drop2 + t_fall2 + t_off2 + t_rise2} {vdd})
rsup src vdd 10

* reference, current sensed at its supply pin and at every output
vcore vdd vdd_ref 0
xdut vdd_ref 0 ramp_out thr_out load_out cmp_out ptat_ref

* ramp held in reset, reset from a kit inverter
vmeas ramp_out v_ramp 0
xramp v_ramp reset 0 ramp
vrun run 0 0
xinv run 0 0 vdd vdd reset sky130_fd_sc_hd__inv_1

* comparator, run held low through a kit buffer
vthr thr_out thr 0
vload load_out load 0
vcmp cmp_out cmpb 0
xbuf run 0 0 vdd vdd run_buf sky130_fd_sc_hd__buf_1
xcmp vdd 0 v_ramp thr load cmpb run_buf cmp_o cmp

* seeded states
.ic v(xdut.vgp)={ic_vgp} v(xdut.vcp)={ic_vcp} v(xdut.vcn)={ic_vcn} v(xdut.na)={ic_na}
.ic v(xdut.n2)={ic_n2} v(xdut.ns)={ic_ns} v(xdut.p1)={ic_p1} v(xdut.p2)={ic_p2}
.ic v(xdut.p3)={ic_p3} v(xdut.nd0)={ic_nd0} v(xdut.kk)={ic_kk} v(xdut.arm)={ic_arm}

.control
set num_threads=1
save i(vmeas) i(vcore) i(vthr) i(vload) i(vcmp) v(src)

* bookkeeping lives in the const plot, so that it survives each new transient
let iref = 0
let worst1 = 0
let worst2 = 0
let vnom = 0
* seeded node voltages in units of vdd, node order as in the .ic lines
* case 1 is the zero-current state (pmos gates and cascode sources at vdd, nmos gates at 0 v, kick capacitor
* discharged, kick arm spent). the rows of cases 2 to 6 were drawn once from [0, 1] by Python's random.Random(7)
* and typed in; the arm column, the last of each row, was drawn after the rest from the same generator.
compose draws values 1 1 0 0 0 0 1 1 1 0 0 1 0.324 0.151 0.651 0.072 0.536 0.366 0.058 0.507 0.037 0.434 0.070 0.489 0.091 0.425 0.827 0.124 0.223 0.627 0.948 0.577 0.397 0.976 0.047 0.039 0.858 0.290 0.144 0.118 0.308 0.816 0.181 0.582 0.639 0.372 0.548 0.668 0.063 0.060 0.206 0.680 0.428 0.314 0.586 0.453 0.300 0.794 0.699 0.765 0.244 0.574 0.525 0.875 0.729 0.288 0.980 0.118 0.418 0.757 0.152 0.573

* case 0: supply ramp from 0 v, every node at 0 v, then the dropout
* the settled current is the mean of the 2 us before the dropout, and it is the reference for every case.
tran 10n $&t_stop 0 50n
meas tran ifin avg i(vmeas) from=58u to=60u
meas tran itot avg i(vcore) from=58u to=60u
meas tran ithr avg i(vthr) from=58u to=60u
meas tran iload avg i(vload) from=58u to=60u
meas tran icmp avg i(vcmp) from=58u to=60u
meas tran vend find v(src) at=60u
let const.iref = ifin
let const.vnom = vend
let err = abs(i(vmeas) / ifin - 1)
let ramp = time lt 60u
let const.worst1 = vecmax(time * (err gt 0.01) * ramp)
let const.worst2 = vecmax(time * (err gt 0.0005) * ramp)
let iref_ua = ifin * 1e6
let icore_ua = (itot - ifin - ithr - iload - icmp) * 1e6
print iref_ua icore_ua
echo "case 0 supply ramp: $&const.worst1 $&const.worst2"

* dropout, timed from the start of the supply's return as the ramp is timed from its start, up to the second dropout
* a current still off at the second dropout reads as the whole 60 us window and fails the row.
let back = (time gt t_back) * (time lt t_drop2)
let dropout_us = (vecmax(time * (err gt 0.01) * back) - t_back) * 1e6
let dropout_settle_us = (vecmax(time * (err gt 0.0005) * back) - t_back) * 1e6
* slow return, timed from the moment the supply reaches its final value; a current back within 1 % before that
* reads negative
let back2 = time gt t_back2
let slow_return_us = (vecmax(time * (err gt 0.01) * back2) - t_final2) * 1e6
* a run that stopped early, or whose current did not fall while the supply was off, did not drop out
let off1 = (time gt t_gone1) * (time lt t_back)
let off2 = (time gt t_gone2) * (time lt t_back2)
if time[length(time) - 1] < t_stop - 0.1u
  let dropout_us = 1e6
  let dropout_settle_us = 1e6
  let slow_return_us = 1e6
end
if vecmax(err * off1) < 0.9
  let dropout_us = 1e6
  let dropout_settle_us = 1e6
end
if vecmax(err * off2) < 0.9
  let slow_return_us = 1e6
end
print dropout_us dropout_settle_us slow_return_us

* cases 1 to 6: supply already up, nodes seeded from the list above
setplot const
let draws = draws * vnom
foreach k 1 2 3 4 5 6
  setplot const
  alterparam v0 = $&vnom
  let base = ($k - 1) * 12
  let x = draws[base]
  alterparam ic_vgp = $&x
  let x = draws[base + 1]
  alterparam ic_vcp = $&x
  let x = draws[base + 2]
  alterparam ic_vcn = $&x
  let x = draws[base + 3]
  alterparam ic_na = $&x
  let x = draws[base + 4]
  alterparam ic_n2 = $&x
  let x = draws[base + 5]
  alterparam ic_ns = $&x
  let x = draws[base + 6]
  alterparam ic_p1 = $&x
  let x = draws[base + 7]
  alterparam ic_p2 = $&x
  let x = draws[base + 8]
  alterparam ic_p3 = $&x
  let x = draws[base + 9]
  alterparam ic_nd0 = $&x
  let x = draws[base + 10]
  alterparam ic_kk = $&x
  let x = draws[base + 11]
  alterparam ic_arm = $&x
  reset
  tran 10n 60u 0 50n
  * a transient that did not start leaves the const plot current, so the next line fails and voids the run.
  let tend = time[length(time) - 1]
  let err = abs(i(vmeas) / const.iref - 1)
  let t1 = vecmax(time * (err gt 0.01))
  let t2 = vecmax(time * (err gt 0.0005))
  if tend < 59.9u
    let t1 = 1
    let t2 = 1
  end
  echo "case $k seeded: $&t1 $&t2"
  if t1 > const.worst1
    let const.worst1 = t1
  end
  if t2 > const.worst2
    let const.worst2 = t2
  end
end

setplot const
let time_us = worst1 * 1e6
let settle_us = worst2 * 1e6
print time_us settle_us
.endc

.end
