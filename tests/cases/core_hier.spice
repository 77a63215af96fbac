* sh_core as the schematic writes it: blocks below it
.subckt sh_ota vdd vss xp xn outp outn vcmfb
xm1 fn xp cs cs sky130_fd_pr__pfet_01v8_lvt w=240 l=0.5
xm2 fp xn cs cs sky130_fd_pr__pfet_01v8_lvt w=240 l=0.5
xqp fp vcmfb sqp vss sky130_fd_pr__nfet_01v8 w=11 l=1
xqn fn vcmfb sqn vss sky130_fd_pr__nfet_01v8 w=11 l=1
.ends sh_ota
.subckt sh_array xp xn outp outn p2 vss
xsm xp p2 top vss sky130_fd_pr__nfet_01v8 w=8 l=0.15
xc2 xn outp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
.ends sh_array
.subckt sh_core vdd vss outp outn xp xn vcmfb p2
xota vdd vss xp xn outp outn vcmfb sh_ota
xarray xp xn outp outn p2 vss sh_array
.ends sh_core
