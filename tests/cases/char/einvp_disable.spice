* einvp_1 turn-off delay from TE, both edges, at one grid point
.lib @SPICE_LIB@ tt
.temp 25
.option gmin=1e-15
.include @NETLIST@

* Drive Z low (A high) and pull it up through 100 kOhm
vpwr_up pwr_up 0 1.8
va_up a_up 0 1.8
vte_up te_up 0 pwl(0 1.8 @EDGE_NS@n 1.8 @EDGE_END_NS@n 0)
vpull_up pull_up 0 1.8
xup a_up te_up 0 0 pwr_up pwr_up z_up calm_sc12t__einvp_1
rpull_up z_up pull_up 100k
cload_up z_up 0 @LOAD_PF@p

* Drive Z high (A low) and pull it down through 100 kOhm
vpwr_down pwr_down 0 1.8
va_down a_down 0 0
vte_down te_down 0 pwl(0 1.8 @EDGE_NS@n 1.8 @EDGE_END_NS@n 0)
xdown a_down te_down 0 0 pwr_down pwr_down z_down calm_sc12t__einvp_1
rpull_down z_down 0 100k
cload_down z_down 0 @LOAD_PF@p

.control
tran 1p @STOP_NS@n 0 1p

* Find the settled level just before TE moves
meas tran before_up find v(z_up) at=@EDGE_NS@n
meas tran before_down find v(z_down) at=@EDGE_NS@n
let goal_up = before_up + 0.18
let goal_down = before_down - 0.18

* Time TE at mid-swing and Z a tenth of VDD on
meas tran te_mid_up when v(te_up)=0.9 fall=1
meas tran te_mid_down when v(te_down)=0.9 fall=1
meas tran moved_up when v(z_up)=$&goal_up rise=1
meas tran moved_down when v(z_down)=$&goal_down fall=1
let off_from_low = moved_up - te_mid_up
let off_from_high = moved_down - te_mid_down
print off_from_low off_from_high
.endc
.end
