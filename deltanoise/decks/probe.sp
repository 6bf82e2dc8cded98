* probe: each cell in each side state that lets its arc switch, from one input ramp up and down
${header}
${includes}

.param slew=${slew} ramp={slew/0.6} t1=${t1} t2=${t2}

Vpwr vpwr 0 {vdd}
Vgnd vgnd 0 0
Vin in 0 pwl(0 0 {t1} 0 {t1+ramp} {vdd} {t2} {vdd} {t2+ramp} 0)

${instances}

.control
tran 1p ${stop} 0 ${step}
wrdata probe.dat ${outputs}
.endc
.end
