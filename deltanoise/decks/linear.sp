* linear: fitted driver models into their loads
${elements}

.control
tran 0.1p ${stop} 0 0.5p
wrdata linear.dat ${outputs}
.endc
.end
