* lone off nfet, gate and source at 0 V, drain at 1.8 V
.lib @SPICE_LIB@ tt
.option gmin=1e-15
.temp @TEMP@
Vdrain d 0 1.8
Xn d 0 0 0 sky130_fd_pr__nfet_01v8 w=@WIDTH@ l=@LENGTH@
.control
op
let lone = -i(Vdrain)*1.8
print lone
.endc
.end
