* holding: cells holding a rail, with the output forced or reached through a coupling capacitance by a ramp
${header}
${includes}

Vpwr vpwr 0 {vdd}
Vgnd vgnd 0 0

${instances}

.control
${runs}
.endc
.end
