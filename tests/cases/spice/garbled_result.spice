* result line that is not a number
Vs a 0 1
R1 a 0 1k
.control
op
echo leak = 1.2.3e-12
.endc
.end
