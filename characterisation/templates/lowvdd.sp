${header}
* Low-VDD transfer curve at ${vdd} V: DC sweep up and down, then a slow triangle ramp transient
* (${tramp} s each direction) as the second method. Each result is written before the next analysis
* replaces the vectors.
Vp vp 0 ${vdd}
Vb vb 0 ${vdd}
* copy d for the DC sweeps, copy r for the ramp (a source with a pwl kept its pwl value in .dc)
Vd ad 0 0
${inst_d}
Vr ar 0 pwl(0 0 ${tramp} ${vdd} ${tramp2} 0)
${inst_r}
.control
set wr_singlescale
set wr_vecnames
dc vd 0 ${vdd} ${vstep}
wrdata dc_up.txt v(yd)
dc vd ${vdd} 0 -${vstep}
wrdata dc_down.txt v(yd)
tran ${tstep} ${tramp2} 0 ${tstep}
wrdata tr.txt v(ar) v(yr)
.endc
.end
