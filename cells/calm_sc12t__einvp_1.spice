* calm_sc12t__einvp_1 schematic
* Clocked-CMOS stack with A next to Z and the enable devices next to the rails.
* Widths and pull-up lengths come from the whole-cell leakage study
* (python -m calm.study.leakage).
.subckt calm_sc12t__einvp_1 A TE VGND VNB VPB VPWR Z
XEN TE_B TE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XEP TE_B TE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.25
XAN Z A ZN VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.18
XGN ZN TE VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.18
XAP Z A ZP VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.25
XGP ZP TE_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.18
.ends
