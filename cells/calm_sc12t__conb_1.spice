* calm_sc12t__conb_1 schematic
* HI holds the pull-down on, which holds LO low and the pull-up on: the
* only stable state of the pair, because both drain junctions leak toward it.
* A pair disturbed into the other state leaks back slowly.
.subckt calm_sc12t__conb_1 HI LO VGND VNB VPB VPWR
XMN LO HI VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XMP HI LO VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends
