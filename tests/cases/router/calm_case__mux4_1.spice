* calm_case__mux4_1 transistor list for the router tests
* Two select inverters, a two-level pass-gate tree and a two-stage buffer.
.subckt calm_case__mux4_1 A0 A1 A2 A3 S0 S1 VGND VNB VPB VPWR X
XS0N S0_B S0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XS0P S0_B S0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XS1N S1_B S1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XS1P S1_B S1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XT0N A0 S0_B M0 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XT0P A0 S0 M0 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XT1N A1 S0 M0 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XT1P A1 S0_B M0 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XT2N A2 S0_B M1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XT2P A2 S0 M1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XT3N A3 S0 M1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XT3P A3 S0_B M1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XU0N M0 S1_B M VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XU0P M0 S1 M VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XU1N M1 S1 M VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XU1P M1 S1_B M VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XBN M_B M VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XBP M_B M VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XON X M_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.18
XOP X M_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends
