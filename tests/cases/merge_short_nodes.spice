.subckt cell a b g vss
X0 a g b sky130_fd_pr__nfet_01v8 w=4 l=0.5
.ends
