* einvp_1 A to Z delay and slew with TE high, both edges, at one grid point
.lib @SPICE_LIB@ tt
.temp 25
.option gmin=1e-15
.include @NETLIST@

vpwr pwr 0 1.8
vte te 0 1.8

* Z falls as A rises
va_rise a_rise 0 pwl(0 0 @EDGE_NS@n 0 @EDGE_END_NS@n 1.8)
xfall a_rise te 0 0 pwr pwr z_fall calm_sc12t__einvp_1
cload_fall z_fall 0 @LOAD_PF@p

* Z rises as A falls
va_fall a_fall 0 pwl(0 1.8 @EDGE_NS@n 1.8 @EDGE_END_NS@n 0)
xrise a_fall te 0 0 pwr pwr z_rise calm_sc12t__einvp_1
cload_rise z_rise 0 @LOAD_PF@p

.control
tran 1p @STOP_NS@n 0 1p

* Time each edge at 50 %, and each output slew from 20 % to 80 %
meas tran delay_fall trig v(a_rise) val=0.9 rise=1 targ v(z_fall) val=0.9 fall=1
meas tran delay_rise trig v(a_fall) val=0.9 fall=1 targ v(z_rise) val=0.9 rise=1
meas tran slew_fall trig v(z_fall) val=1.44 fall=1 targ v(z_fall) val=0.36 fall=1
meas tran slew_rise trig v(z_rise) val=0.36 rise=1 targ v(z_rise) val=1.44 rise=1
print delay_fall delay_rise slew_fall slew_rise
.endc
.end
