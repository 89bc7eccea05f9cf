* inverter with a pull-down length that no model bin holds
.lib @SPICE_LIB@ tt
.option gmin=1e-15
.temp 25
Vpwr vpwr 0 1.8
Xp y 0 vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
Xn y 0 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.01
.control
op
let leak = -i(Vpwr)*1.8
print leak
.endc
.end
