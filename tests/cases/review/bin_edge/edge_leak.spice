* Off nfet leakage either side of the 0.18 um bin edge
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.option gmin=1e-15
.temp 125
vd d 0 1.8
* drawn at the library length, 1 nm over it and 2 nm over it
xa d 0 sa 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.18
xb d 0 sb 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.181
xc d 0 sc 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.182
va sa 0 0
vb sb 0 0
vc sc 0 0
.control
op
showmod m.xa.msky130_fd_pr__nfet_01v8 m.xb.msky130_fd_pr__nfet_01v8 m.xc.msky130_fd_pr__nfet_01v8 : lmin lmax
echo "off current at l=0.180 um (pA):" 
print i(va)*1e12
echo "off current at l=0.181 um (pA):"
print i(vb)*1e12
echo "off current at l=0.182 um (pA):"
print i(vc)*1e12
.endc
.end
