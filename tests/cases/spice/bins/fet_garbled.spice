* a bin without lmax
.subckt sky130_fd_pr__nfet_01v8 d g s b
.param l=1 w=1
Mmain d g s b nmodel l={l} w={w}
.model nmodel.1 nmos
+ level = 54 lmin = 1.5e-07 lmx = 2.2e-07 wmin = 4e-07
+ wmax = 1e-06 version = 4.5
.ends sky130_fd_pr__nfet_01v8
