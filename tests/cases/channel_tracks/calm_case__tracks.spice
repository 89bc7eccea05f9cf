* calm_case__tracks schematic
* Three inverters with full-band devices, each input contacted on its own
* channel track, the last with a 0.50 um pull-up.
.subckt calm_case__tracks A0 A1 A2 VGND VNB VPB VPWR Y0 Y1 Y2
XN0 Y0 A0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.9 l=0.18
XP0 Y0 A0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.355 l=0.15
XN1 Y1 A1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.9 l=0.18
XP1 Y1 A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.355 l=0.15
XN2 Y2 A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.9 l=0.18
XP2 Y2 A2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.355 l=0.5
.ends
