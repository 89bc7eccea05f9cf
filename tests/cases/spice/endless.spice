* control loop that never ends
Vs a 0 1
R1 a 0 1k
.control
let count = 0
while count >= 0
  let count = count + 1
end
.endc
.end
