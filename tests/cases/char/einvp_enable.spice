* einvp_1 turn-on delay from TE, Z held at the far rail until the edge and Z floating
.lib @SPICE_LIB@ tt
.temp 25
.option gmin=1e-15
.include @NETLIST@
.model release sw vt=0.5 vh=0 ron=0.1 roff=1e16

vpwr pwr 0 1.8
vlow low 0 0
vhigh high 0 1.8
vte te 0 pwl(0 0 @EDGE_NS@n 0 @EDGE_END_NS@n 1.8)
vopen open 0 pwl(0 1 @EDGE_NS@n 1 @OPEN_NS@n 0)

* Z rises (A low), held at 0 V until TE starts to rise
xrise_held low te 0 0 pwr pwr z_rise_held calm_sc12t__einvp_1
srise z_rise_held low open 0 release
cload_rise_held z_rise_held 0 @LOAD_PF@p

* Z falls (A high), held at 1.8 V until TE starts to rise
xfall_held high te 0 0 pwr pwr z_fall_held calm_sc12t__einvp_1
sfall z_fall_held high open 0 release
cload_fall_held z_fall_held 0 @LOAD_PF@p

* The same two with Z left at its operating point
xrise_floating low te 0 0 pwr pwr z_rise_floating calm_sc12t__einvp_1
cload_rise_floating z_rise_floating 0 @LOAD_PF@p
xfall_floating high te 0 0 pwr pwr z_fall_floating calm_sc12t__einvp_1
cload_fall_floating z_fall_floating 0 @LOAD_PF@p

.control
tran 1p @STOP_NS@n 0 1p

* Write one time column and a header for the test to read
set wr_singlescale
set wr_vecnames
wrdata enable.txt v(te) v(z_rise_held) v(z_fall_held) v(z_rise_floating) v(z_fall_floating)
let start_rise_floating = v(z_rise_floating)[0]
let start_fall_floating = v(z_fall_floating)[0]
print start_rise_floating start_fall_floating
.endc
.end
