* receiver: cell inputs held at a rail, for their capacitance from an AC run and from a small step
${header}
${includes}

Vpwr vpwr 0 {vdd}
Vgnd vgnd 0 0

${instances}

.control
ac lin 1 ${frequency} ${frequency}
${prints}
tran ${step} ${stop} 0 ${max_step}
wrdata step.dat ${waves}
.endc
.end
