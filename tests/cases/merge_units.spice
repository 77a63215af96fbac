* sh_core, extracted by Magic
.subckt cell a b g vdd vss
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=6 w=4 l=0.5
X1 b g a vss sky130_fd_pr__nfet_01v8 ad=2 pd=6 as=1 ps=4 w=4 l=0.5
X2 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=0.5 ps=3
+ w=4 l=0.5
X3 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=6 w=8 l=0.5
X4 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=4 l=0.5
X5 a vss sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66
X6 a vss sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66
X7 vss a sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66
X8 vss vss sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66
X9 a b vss sky130_fd_pr__res_high_po_0p69 l=9.68
X10 a g vdd vdd sky130_fd_pr__pfet_01v8 ad=1 pd=4 as=1 ps=4 w=2 l=1 m=2 mult=2
X11 a g vdd vdd sky130_fd_pr__pfet_01v8 ad=1 pd=4 as=1 ps=4 w=2 l=1
C0 a b 1.5f
C1 g vss 0.2f
.ends
