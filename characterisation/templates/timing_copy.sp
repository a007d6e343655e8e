* copy ${k}: load ${load} pF; own supplies so the supply energy of each copy is separable
Vp${k} vp${k} 0 ${vdd}
Vb${k} vb${k} 0 ${vdd}
Vi${k} in${k} 0 ${pwl}
${sides}
${inst}
Cl${k} out${k} ${gnd} ${load}p
* edge 1: the input rises at t0, the output ${dir1}s; delay, transition, supply charge over [t0, t1)
.meas tran d1_${k} trig v(in${k}) val=${vmid} rise=1 targ v(out${k}) val=${vmid} ${dir1}=1
.meas tran s1_${k} trig v(out${k}) val=${from1} ${dir1}=1 targ v(out${k}) val=${to1} ${dir1}=1
.meas tran qp1_${k} integ i(vp${k}) from=${t0} to=${t1}
.meas tran qb1_${k} integ i(vb${k}) from=${t0} to=${t1}
.meas tran y1_${k} find v(out${k}) at=${t1}
* edge 2: the input falls at t1, the output ${dir2}s; the same over [t1, tend]
.meas tran d2_${k} trig v(in${k}) val=${vmid} fall=1 targ v(out${k}) val=${vmid} ${dir2}=1
.meas tran s2_${k} trig v(out${k}) val=${from2} ${dir2}=1 targ v(out${k}) val=${to2} ${dir2}=1
.meas tran qp2_${k} integ i(vp${k}) from=${t1} to=${tend}
.meas tran qb2_${k} integ i(vb${k}) from=${t1} to=${tend}
.meas tran y2_${k} find v(out${k}) at=${tend}
