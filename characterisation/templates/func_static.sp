${header}
* The stated DC test of the oscillator ${cell} at ${vdd} V (func.py): its static state ${static}, the Liberty's
* swalt_static. One operating point, with no nodeset (the cell finds its own level); ${out} must sit at ${level}.
Vp vp 0 ${vdd}
Vb vb 0 ${vdd}
${srcs}
${inst}
.control
op
let y_static = v(out)
print y_static
.endc
.end
