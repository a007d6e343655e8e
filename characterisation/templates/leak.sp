${header}
* Leakage of every input state, one copy of the cell a (state, starting output level), each copy with its
* own supplies. The deck sits VDD lower: the ground rail gn is at -VDD, the supplies at 0 V (char.leak_job).
Vgn gn 0 -${vdd}
${copies}
.control
op
${lets}
print ${names}
.endc
.end
