${header}
* The tap's DC check at ${vdd} V: VPWR at VDD, VGND at 0; the current each source drives into the cell.
Vp vpwr 0 ${vdd}
Vg vgnd 0 0
${inst}
.control
op
let i_vpwr = -i(vp)
let i_vgnd = i(vg)
print i_vpwr
print i_vgnd
.endc
.end
