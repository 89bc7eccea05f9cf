* conb_1 power-up ramp
.lib "@SPICE_LIB@" @CORNER@
.include "@NETLIST@"
.option gmin=1e-15
.temp @TEMP@
vpwr vpwr 0 pwl(0 0 1n @VDD@)
vgnd vgnd 0 0
xtie hi lo vgnd vgnd vpwr vpwr calm_sc12t__conb_1

* ramp the supply in 1 ns from every node at 0 V
.tran @STEP@ @STOP@ 0 @STEP@ uic
.meas tran lo_peak max v(lo) from=0 to=@STOP@
.meas tran hi_settled when v(hi)='0.9*@VDD@' rise=1
.control
run
.endc
.end
