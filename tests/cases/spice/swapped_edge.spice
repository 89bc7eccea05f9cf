* falling node measured as a rising one
Vs a 0 pwl(0 1.8 100p 1.8 200p 0)
R1 a y 10k
C1 y 0 4f
.control
tran 1p 1n
meas tran fall_ok trig v(a) val=0.9 fall=1 targ v(y) val=0.9 fall=1
meas tran fall_swapped trig v(a) val=0.9 fall=1 targ v(y) val=0.9 rise=1
.endc
.end
