${header}
* Low-VDD transfer curve at ${vdd} V, second method: a slow triangle ramp transient (${tramp} s each
* direction), in a circuit of its own (the DC sweeps: lowvdd_dc.sp).
Vp vp 0 ${vdd}
Vb vb 0 ${vdd}
Vr ar 0 pwl(0 0 ${tramp} ${vdd} ${tramp2} 0)
${inst_r}
.control
set wr_singlescale
set wr_vecnames
tran ${tstep} ${tramp2} 0 ${tstep}
wrdata tr.txt v(ar) v(yr)
.endc
.end
