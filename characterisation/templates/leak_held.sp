${header}
* Leakage of ${cell} at ${state} with the outputs at the level they had at ${rel} = ${rel_from}: the input
* swept from there, where the function gives the other level, to the state (a cell that holds that level,
* a Schmitt trigger whose window is wider than the supply, is read at the end of the sweep). The deck sits
* VDD lower: the ground rail gn at -VDD, the supplies at 0 V (char.leak_jobs).
Vgn gn 0 -${vdd}
Vp vp 0 0
Vb vb 0 0
${srcs}
${inst}
.nodeset ${nodeset}
.control
dc vrel ${v_from} ${v_to} ${step}
let n = length(v(vp)) - 1
let p = -${vdd} * (i(vp)[n] + i(vb)[n])
${lets}
print p ${names}
.endc
.end
