${header}
* Operating range of ${cell} along ${arc}, second method: a transient, input edges of the largest slew
* index (${ramp} ns full swing), each held ${hold} ns; the output sampled at the end of each hold.
Vp vp 0 ${vdd}
Vb vb 0 ${vdd}
Vi in 0 ${pwl}
${sides}
${inst}
Cl out 0 ${load}p
.nodeset v(out)=${start}
.meas tran y0 find v(out) at=${t0}
.meas tran y1 find v(out) at=${t1}
.meas tran y2 find v(out) at=${tend}
.tran ${tstep} ${tstop} 0 ${tmax}
.end
