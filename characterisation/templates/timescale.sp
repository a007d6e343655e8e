${header}
* Drive currents of ${cell} at ${vdd} V: the pull-down with A at VDD and Y held at VDD, the pull-up with A
* at 0 and Y held at 0 (each output held by a source, whose current is the drive current).
Vp vp 0 ${vdd}
Vin_hi ahi 0 ${vdd}
Vyn yn 0 ${vdd}
Vyp yp 0 0
${inst_n}
${inst_p}
.control
op
let i_down = -i(vyn)
let i_up = i(vyp)
print i_down i_up
.endc
.end
