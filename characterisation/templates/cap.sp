${header}
* Input pin capacitance of ${pin}: charge drawn from the input source over a full rise and a full fall,
* input slew ${slew} ns, output load ${load} pF, the other inputs at ${sides_text}.
Vp vp 0 ${vdd}
Vb vb 0 ${vdd}
Va in 0 ${pwl}
${sides}
${inst}
Cl out 0 ${load}p
${nodeset}
.meas tran qar integ i(va) from=${t0} to=${t1}
.meas tran qaf integ i(va) from=${t1} to=${tend}
.tran ${tstep} ${tend} 0 ${tmax}
.end
