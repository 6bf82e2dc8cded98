* aggressor: ${cell} driving its load, alone and coupled to linear victims held by resistors
${header}
${options}
${includes}

.param slew=50p ramp={slew/0.6} cload=10f t1=${t1} t2=${t2}
${side_params}

Vpwr vpwr 0 {vdd}
Vgnd vgnd 0 0
Vin in 0 pwl(0 0 {t1} 0 {t1+ramp} {vdd} {t2} {vdd} {t2+ramp} 0)
${side_sources}

* the cell alone, on its load and the coupling capacitance to ground
Xdut0 ${pins0} ${cell}
Cload0 out0 0 {cload+${couple}}

* the cell coupled to one victim each
${victims}

.control
${runs}
.endc
.end
