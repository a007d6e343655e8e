${header}
* Logic check at ${vdd} V: DC with A=0 and A=VDD, then a transient 0 -> 1 -> 0 with 100 ps edges.
Vp vp 0 ${vdd}
Vb vb 0 ${vdd}
Vl0 al0 0 0
${inst_l0}
Vl1 al1 0 ${vdd}
${inst_l1}
Va a 0 pwl(0 0 1n 0 1.1n ${vdd} 6n ${vdd} 6.1n 0)
${inst_t}
Cl y 0 ${load}p
.control
op
let dc_y_a0 = v(yl0)
let dc_y_a1 = v(yl1)
print dc_y_a0 dc_y_a1
tran 1p 12n 0 2p
meas tran tr_y_a0_start find v(y) at=0.9n
meas tran tr_y_a1 find v(y) at=5.9n
meas tran tr_y_a0_end find v(y) at=11.9n
.endc
.end
