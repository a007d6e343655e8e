${header}
* The stated DC test of ${cell} along ${arc} at ${vdd} V (func.py), of the Liberty's reason "${claim}".
* ${rel} runs ${path} in one DC sweep (of Vt, 0 to 2; ${rel} a triangle of it), ${out} set to ${level} at the
* first point by .nodeset, the level the function gives there. Run without ngbehavior=hs (func.run_dc), so
* every point starts from the solution of the one before: a level the cell holds stays held.
Vp vp 0 ${vdd}
Vb vb 0 ${vdd}
Vt t 0 0
Bin in 0 V = ${shape}
${inst}
.nodeset v(out)=${start}
.control
set wr_singlescale
set wr_vecnames
dc vt 0 2 ${step}
wrdata sweep.txt v(in) v(out)
.endc
.end
