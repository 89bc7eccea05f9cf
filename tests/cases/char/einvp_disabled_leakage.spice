* einvp_1 disabled (TE low) at 125 C, Z floating, held at 0 V and held at 1.8 V
.lib @SPICE_LIB@ tt
.temp 125
.option gmin=1e-15
.include @NETLIST@

* A low
vpwr_low_floating pwr_low_floating 0 1.8
va_low_floating a_low_floating 0 0
vte_low_floating te_low_floating 0 0
xlow_floating a_low_floating te_low_floating 0 0 pwr_low_floating pwr_low_floating z_low_floating calm_sc12t__einvp_1

vpwr_low_at0 pwr_low_at0 0 1.8
va_low_at0 a_low_at0 0 0
vte_low_at0 te_low_at0 0 0
vz_low_at0 z_low_at0 0 0
xlow_at0 a_low_at0 te_low_at0 0 0 pwr_low_at0 pwr_low_at0 z_low_at0 calm_sc12t__einvp_1

vpwr_low_at1 pwr_low_at1 0 1.8
va_low_at1 a_low_at1 0 0
vte_low_at1 te_low_at1 0 0
vz_low_at1 z_low_at1 0 1.8
xlow_at1 a_low_at1 te_low_at1 0 0 pwr_low_at1 pwr_low_at1 z_low_at1 calm_sc12t__einvp_1

* A high
vpwr_high_floating pwr_high_floating 0 1.8
va_high_floating a_high_floating 0 1.8
vte_high_floating te_high_floating 0 0
xhigh_floating a_high_floating te_high_floating 0 0 pwr_high_floating pwr_high_floating z_high_floating calm_sc12t__einvp_1

vpwr_high_at0 pwr_high_at0 0 1.8
va_high_at0 a_high_at0 0 1.8
vte_high_at0 te_high_at0 0 0
vz_high_at0 z_high_at0 0 0
xhigh_at0 a_high_at0 te_high_at0 0 0 pwr_high_at0 pwr_high_at0 z_high_at0 calm_sc12t__einvp_1

vpwr_high_at1 pwr_high_at1 0 1.8
va_high_at1 a_high_at1 0 1.8
vte_high_at1 te_high_at1 0 0
vz_high_at1 z_high_at1 0 1.8
xhigh_at1 a_high_at1 te_high_at1 0 0 pwr_high_at1 pwr_high_at1 z_high_at1 calm_sc12t__einvp_1

.control
op
print i(vpwr_low_floating) i(va_low_floating) i(vte_low_floating) v(z_low_floating)
print i(vpwr_low_at0) i(va_low_at0) i(vte_low_at0) i(vz_low_at0)
print i(vpwr_low_at1) i(va_low_at1) i(vte_low_at1) i(vz_low_at1)
print i(vpwr_high_floating) i(va_high_floating) i(vte_high_floating) v(z_high_floating)
print i(vpwr_high_at0) i(va_high_at0) i(vte_high_at0) i(vz_high_at0)
print i(vpwr_high_at1) i(va_high_at1) i(vte_high_at1) i(vz_high_at1)
.endc
.end
