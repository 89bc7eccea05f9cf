* conb_1 power-up ramp
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" CORNER
.include "NETLIST"
.option gmin=1e-15
.temp TEMP
vpwr vpwr 0 pwl(0 0 RAMP VDD)
vgnd vgnd 0 0
xtie hi lo vgnd vgnd vpwr vpwr calm_sc12t__conb_1

* all nodes start at 0 V
.tran 0.1n 5m 0 20u uic
.meas tran lo_peak max v(lo) from=0 to=RAMP
.meas tran hi_settled when v(hi)='0.9*VDD' rise=1
.meas tran lo_at_end_of_ramp find v(lo) at=RAMP
.end
