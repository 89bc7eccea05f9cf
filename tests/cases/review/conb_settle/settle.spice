* conb_1 from the wrong state
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" CORNER
.include "NETLIST"
.option gmin=1e-15
.temp TEMP
vpwr vpwr 0 VDD
vgnd vgnd 0 0
xtie hi lo vgnd vgnd vpwr vpwr calm_sc12t__conb_1

* start with HI low and LO high
.ic v(hi)=0 v(lo)=VDD
.tran 1u 50m uic
.meas tran hi_settled when v(hi)='0.9*VDD' rise=1
.meas tran lo_settled when v(lo)='0.1*VDD' fall=1
.meas tran hi_at_1us find v(hi) at=1u
.meas tran hi_at_1ms find v(hi) at=1m
.end
