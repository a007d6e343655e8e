${header}
* Logic check of ${cell} at ${vdd} V: a DC operating point with every input combination (a copy of the
* cell each), then a transient through every combination in a Gray-code cycle (${period} ns each, ${edge} ns
* edges, ${load} pF on every output), each output sampled before the next input change.
Vp vp 0 ${vdd}
Vb vb 0 ${vdd}
${circuit}
.control
op
${dc}
tran ${tstep} ${tstop} 0 ${tmax}
${tran}
.endc
.end
