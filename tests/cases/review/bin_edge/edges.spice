* Model bins either side of the library's bin edges
.lib @SPICE_LIB@ tt
.option gmin=1e-15
.temp 25
vd d 0 1.8
@DEVICES@
.control
op
@SHOWMOD@
.endc
.end
