${header}
* Operating range of ${cell} along ${arc}, first method: DC sweeps. Copy u starts at ${rel} = 0 in the
* output level the function gives there and is swept up to ${hi} V; copy d starts at ${rel} = VDD in the
* level the function gives there and is swept down to ${lo} V. Beyond the rails the sweeps find the
* thresholds of a cell whose window is wider than the supply.
Vp vp 0 ${vdd}
Vb vb 0 ${vdd}
Vu inu 0 0
Vd ind 0 ${vdd}
${sides}
${inst_u}
${inst_d}
.nodeset v(outu)=${start_u} v(outd)=${start_d}
.control
set wr_singlescale
dc vu 0 ${hi} ${step}
wrdata dc_up.txt v(outu)
dc vd ${vdd} ${lo} -${step}
wrdata dc_down.txt v(outd)
.endc
.end
