* sh_core as an extraction writes it: flat, with parasitics
.subckt sh_core vdd vss inp inn outp outn xp xn vcmfb vcm vcmx vbp vcp vcn vbn vbcm pd p1 p1b p1e p2 p2b p1r p1rb p2r res resb
X0 xota_fn xp xota_cs xota_cs sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.29 as=1.45
+ ps=10.29 w=10 l=0.5
X1 xota_cs xn xota_fp xota_cs sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5
X2 xota_fp vcmfb xota_sqp vss sky130_fd_pr__nfet_01v8 w=5.5 l=1
X3 xota_fn vcmfb xota_sqn vss sky130_fd_pr__nfet_01v8 w=5.5 l=1
X4 xp p2 xarray_top3p vss sky130_fd_pr__nfet_01v8 w=8 l=0.15
X5 xn outp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
C0 xp xn 40f
C1 xp vss 47f
.ends
