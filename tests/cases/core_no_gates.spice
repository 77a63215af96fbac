* sh_core whose summing nodes reach no gate, as with a pair left out
.subckt sh_core vdd vss xp xn vcmfb p2
X4 xp p2 top vss sky130_fd_pr__nfet_01v8 w=8 l=0.15
X5 xn vcmfb sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
.ends
