* include that is not there
.include missing_models.spice
vsupply a 0 1.8
rload a 0 1meg
.control
op
print i(vsupply)
.endc
.end
