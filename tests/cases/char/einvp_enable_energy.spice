* einvp_1 supply charge as TE turns Z on and then off, Z held at 0 V until TE rises
.lib @SPICE_LIB@ tt
.temp 25
.option gmin=1e-15
.include @NETLIST@
.model release sw vt=0.5 vh=0 ron=0.1 roff=1e16

vpwr pwr 0 1.8
vlow low 0 0
vte te 0 pwl(0 0 @EDGE_NS@n 0 @EDGE_END_NS@n 1.8 @SECOND_NS@n 1.8 @SECOND_END_NS@n 0)
vopen open 0 pwl(0 1 @EDGE_NS@n 1 @OPEN_NS@n 0)

* A low, so Z rises when TE turns it on
xdut low te 0 0 pwr pwr z calm_sc12t__einvp_1
shold z low open 0 release
cload z 0 @LOAD_PF@p

.control
tran 1p @STOP_NS@n 0 2p
meas tran on_charge integ i(vpwr) from=@EDGE_NS@n to=@SECOND_NS@n
meas tran off_charge integ i(vpwr) from=@SECOND_NS@n to=@STOP_NS@n
meas tran on_level find v(z) at=@SECOND_NS@n
.endc
.end
