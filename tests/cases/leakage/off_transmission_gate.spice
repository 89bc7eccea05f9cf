* off transmission gate between a 1.8 V and a 0 V input, and its two devices alone
.lib @SPICE_LIB@ tt
.option gmin=1e-15
.temp 25

* gate: input at 1.8 V, output at 0 V, nfet gate low, pfet gate high, well at VPWR
Vwell well 0 1.8
Vin in 0 1.8
Vout out 0 0
Vpgate pgate 0 1.8
Xgn in 0 out 0 sky130_fd_pr__nfet_01v8 w=@NWIDTH@ l=@NLENGTH@
Xgp in pgate out well sky130_fd_pr__pfet_01v8_hvt w=@PWIDTH@ l=@PLENGTH@

* off nfet alone, at the same terminal voltages
Vndrain nd 0 1.8
Xn nd 0 0 0 sky130_fd_pr__nfet_01v8 w=@NWIDTH@ l=@NLENGTH@

* off pfet alone, at the same terminal voltages
Vpsource ps 0 1.8
Vpg pg 0 1.8
Vpwell pw 0 1.8
Xp ps pg 0 pw sky130_fd_pr__pfet_01v8_hvt w=@PWIDTH@ l=@PLENGTH@

.control
op
let gate_well = i(Vwell)
let gate_in = i(Vin)
let gate_out = i(Vout)
let gate_pgate = i(Vpgate)
let nfet_drain = i(Vndrain)
let pfet_source = i(Vpsource)
let pfet_gate = i(Vpg)
let pfet_well = i(Vpwell)
print gate_well gate_in gate_out gate_pgate nfet_drain pfet_source pfet_gate pfet_well
.endc
.end
