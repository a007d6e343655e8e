${header}
* Input capacitance of ${pin} of the oscillator ${cell}: ${pin} rises from the static state (${static}), the cell
* oscillates while it is held, ${pin} falls back and is held. q, the charge the input source has delivered since
* t = 0, is written out; char.py fits a line to the second half of each hold (many whole periods while the cell
* oscillates, so the phase at which an edge ends does not count; the slope is a constant current, no charge).
* Input slew ${slew} ns, output load ${load} pF.
Vp vp 0 ${vdd}
Vb vb 0 ${vdd}
Va in 0 ${pwl}
${sides}
${inst}
Cl out 0 ${load}p
.nodeset v(out)=${start}
.control
set wr_singlescale
set wr_vecnames
tran ${tstep} ${tend} 0 ${tmax}
let q = integ(i(va))
wrdata q.txt q v(out)
.endc
.end
