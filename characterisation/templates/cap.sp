${header}
* Input pin capacitance: charge drawn from the input source over a full rise and a full fall,
* input slew ${slew} ns, output load ${load} pF (stated in the Liberty header comment).
Vp vp 0 ${vdd}
Vb vb 0 ${vdd}
Va a 0 pwl(0 0 ${t0} 0 ${t0e} ${vdd} ${t1} ${vdd} ${t1e} 0)
${inst}
Cl y 0 ${load}p
.meas tran qar integ i(va) from=${t0} to=${t1}
.meas tran qaf integ i(va) from=${t1} to=${tend}
.tran ${tstep} ${tend} 0 ${tmax}
.end
