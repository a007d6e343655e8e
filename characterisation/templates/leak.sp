${header}
* Leakage per input state: one copy with A=0 (k=0), one with A=VDD (k=1), each with its own supplies.
* The deck sits VDD lower: the ground rail gn is at -VDD, the supplies at 0 V (see char.leak_job).
Vgn gn 0 -${vdd}
Vp0 vp0 0 0
Vb0 vb0 0 0
Va0 a0 0 -${vdd}
${inst0}
Vp1 vp1 0 0
Vb1 vb1 0 0
Va1 a1 0 0
${inst1}
.control
op
* supply power = -V * I (ngspice source current flows + to - inside the source), V = VDD above gn
let p0 = -${vdd} * (i(vp0) + i(vb0))
let p1 = -${vdd} * (i(vp1) + i(vb1))
let y0 = v(y0) + ${vdd}
let y1 = v(y1) + ${vdd}
print p0 p1 y0 y1
.endc
.end
