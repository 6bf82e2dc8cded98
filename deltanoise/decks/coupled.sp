* coupled: ${cell} and its fitted source, each driving a victim through a coupling capacitance
${header}
.include ${netlist}

${side_params}

Vpwr vpwr 0 {vdd}
Vgnd vgnd 0 0
Vin in 0 pwl(0 ${start} ${t1} ${start} ${t2} ${end})
${side_sources}

* cell and its coupled victim
Xdut ${pins} ${cell}
Caggressor out 0 ${load}
Ccouple out victim ${couple}
Cvictim victim 0 ${victim}
Rhold victim ${rail} ${hold}

* fitted source and its coupled victim
Bsource source 0 V = ${source}
Rdrive source model ${rth}
Caggressor2 model 0 ${load}
Ccouple2 model victim2 ${couple}
Cvictim2 victim2 0 ${victim}
Rhold2 victim2 ${rail} ${hold}

.control
tran 1p ${stop} 0 2p
wrdata coupled.dat v(victim) v(victim2)
.endc
.end
