* conb_1 from the wrong state
.lib "@SPICE_LIB@" @CORNER@
.include "@NETLIST@"
.option gmin=1e-15
.temp @TEMP@
vpwr vpwr 0 @VDD@
vgnd vgnd 0 0
xtie hi lo vgnd vgnd vpwr vpwr calm_sc12t__conb_1

* start with HI low and LO high, step capped so the recovery is resolved
.ic v(hi)=0 v(lo)=@VDD@
.tran @STEP@ @STOP@ 0 @STEP@ uic
.meas tran hi_settled when v(hi)='0.9*@VDD@' rise=1
.meas tran lo_settled when v(lo)='0.1*@VDD@' fall=1
.control
run
.endc
.end
