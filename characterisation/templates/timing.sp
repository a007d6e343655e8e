${header}
* Timing and internal energy at input slew ${slew} ns (20-80 %), one copy per load index.
* The input is a linear ramp whose 20-80 % time is the slew, so its full swing lasts slew/0.6.
${ground}
${copies}
.tran ${tstep} ${tend} 0 ${tmax}
.end
