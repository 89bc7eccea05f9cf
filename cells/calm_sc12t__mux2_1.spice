* calm_sc12t__mux2_1 schematic
* Select inverter, transmission gates onto M, and a two-stage buffer to X.
* Widths and pull-up lengths come from the whole-cell leakage study
* (python -m calm.study.leakage).
.subckt calm_sc12t__mux2_1 A0 A1 S VGND VNB VPB VPWR X
XSN S_B S VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XSP S_B S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.25
XT0N A0 S_B M VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XT0P A0 S M VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.25
XT1N A1 S M VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XT1P A1 S_B M VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.25
XBN M_B M VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XBP M_B M VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.25
XON X M_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XOP X M_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.25
.ends
