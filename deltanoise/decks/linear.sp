* linear: fitted driver models into their loads
${elements}

.control
tran ${step} ${stop} 0 ${largest}
wrdata linear.dat ${outputs}
.endc
.end
