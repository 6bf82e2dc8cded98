* holding: ${cell} holding its output at a rail
${header}
.include ${netlist}

.param vforce=0
${side_params}

Vpwr vpwr 0 {vdd}
Vgnd vgnd 0 0
Vin in 0 ${input}
${side_sources}
Xdut ${pins} ${cell}
Vforce out 0 {vforce}

.control
${runs}
.endc
.end
