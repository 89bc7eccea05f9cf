* printed results
Vs a 0 1.8
R1 a 0 1meg
.control
op
let current = -i(Vs)
print current
echo power = 3.24e-6
.endc
.end
