* printed results without kit models
vsupply a 0 1.8
rload a 0 1meg
.control
op
let current = -i(vsupply)
print current
.endc
.end
