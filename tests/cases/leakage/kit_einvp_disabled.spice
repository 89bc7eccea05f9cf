* kit einvp_1 disabled, Z held at VDD: where the leakage comes from
* Run from the project root: ngspice -b tests/cases/leakage/kit_einvp_disabled.spice
* The devices follow sky130_fd_sc_hd__einvp_1 as the kit's netlist lists them.
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.option gmin=1e-15
.temp 25
.param vdd=1.8
Vpwr VPWR 0 {vdd}
Vgnd VGND 0 0
Va A 0 {vdd}
Vte TE 0 0
Vz Z 0 {vdd}
X0 p1 A Z VPWR sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
X1 VGND TE n1 VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X2 teb TE VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X3 n1 A Z VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X4 VPWR teb p1 VPWR sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
X5 teb TE VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.control
set num_threads=1
op
let supply_pw = -i(Vpwr)*1.8*1e12
let inputs_pw = (-i(Va)*1.8 - i(Vte)*0)*1e12
let z_source_pw = -i(Vz)*1.8*1e12
let ground_pw = i(Vgnd)*0
print supply_pw inputs_pw z_source_pw
.endc
.end
