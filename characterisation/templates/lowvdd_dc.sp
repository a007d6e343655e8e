${header}
* Low-VDD transfer curve at ${vdd} V, first method: DC sweep up and down. The ramp (lowvdd_ramp.sp) runs
* its copy of the cell in a circuit of its own. Each result is written before the next analysis
* replaces the vectors.
Vp vp 0 ${vdd}
Vb vb 0 ${vdd}
Vd ad 0 0
${inst_d}
.control
set wr_singlescale
set wr_vecnames
dc vd 0 ${vdd} ${vstep}
wrdata dc_up.txt v(yd)
dc vd ${vdd} 0 -${vstep}
wrdata dc_down.txt v(yd)
.endc
.end
