* measure of a level the node never reaches
vsupply a 0 pwl(0 0 1n 1.8)
rload a 0 1k
.control
tran 10p 1n
meas tran late when v(a)=5 rise=1
.endc
.end
