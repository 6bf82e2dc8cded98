* drive: ${cell} from a ramp into a capacitive load
${header}
.include ${netlist}

.param slew=50p ramp={slew/0.6} cload=10f t1=${t1} t2=${t2}
${side_params}

Vpwr vpwr 0 {vdd}
Vgnd vgnd 0 0
Vin in 0 pwl(0 ${start} {t1} ${start} {t1+ramp} ${end} {t2} ${end} {t2+ramp} ${start})
${side_sources}
Xdut ${pins} ${cell}
Cload out 0 {cload}

.control
${runs}
.endc
.end
