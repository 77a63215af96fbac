.subckt cell a b g vss
X0 a g b vss sky130_fd_pr__nfet_01v8 ad= w=4 l=0.5
.ends
