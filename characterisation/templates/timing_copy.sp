* copy ${k}: load ${load} pF; own supplies so the supply energy of each copy is separable
Vp${k} vp${k} 0 ${vdd}
Vb${k} vb${k} 0 ${vdd}
Va${k} a${k} 0 pwl(0 0 ${t0} 0 ${t0e} ${vdd} ${t1} ${vdd} ${t1e} 0)
${inst}
Cl${k} y${k} 0 ${load}p
* input rises at t0 -> output falls: cell_fall, fall_transition, fall energy over [t0, t1)
.meas tran cf${k} trig v(a${k}) val=${vmid} rise=1 targ v(y${k}) val=${vmid} fall=1
.meas tran ft${k} trig v(y${k}) val=${vhi} fall=1 targ v(y${k}) val=${vlo} fall=1
.meas tran qpf${k} integ i(vp${k}) from=${t0} to=${t1}
.meas tran qbf${k} integ i(vb${k}) from=${t0} to=${t1}
.meas tran yf${k} find v(y${k}) at=${t1}
* input falls at t1 -> output rises: cell_rise, rise_transition, rise energy over [t1, tend]
.meas tran cr${k} trig v(a${k}) val=${vmid} fall=1 targ v(y${k}) val=${vmid} rise=1
.meas tran rt${k} trig v(y${k}) val=${vlo} rise=1 targ v(y${k}) val=${vhi} rise=1
.meas tran qpr${k} integ i(vp${k}) from=${t1} to=${tend}
.meas tran qbr${k} integ i(vb${k}) from=${t1} to=${tend}
.meas tran yr${k} find v(y${k}) at=${tend}
