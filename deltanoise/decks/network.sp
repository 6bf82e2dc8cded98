* ${title}
${options}
${elements}

.control
tran ${step} ${stop} 0 ${step}
wrdata ${data} ${outputs}
.endc
.end
