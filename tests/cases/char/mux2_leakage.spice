* mux2_1 at 125 C with A0 high, A1 low and S high
.lib @SPICE_LIB@ tt
.temp 125
.option gmin=1e-15
.include @NETLIST@

vpwr pwr 0 1.8
va0 a0 0 1.8
va1 a1 0 0
vs s 0 1.8
xmux a0 a1 s 0 0 pwr pwr x calm_sc12t__mux2_1

.control
op
print i(vpwr) i(va0) i(va1) i(vs) v(x)
.endc
.end
