.subckt sh_top vdd vss inp inn outp outn vcm iref clk en range ready

xseq vdd vss clk en pok range ready pd rst run rngq sh_seq
xphases vdd vss clk run rngq rst p1 p1b p1e p2 p2b p1r p1rb p2r res resb sh_phases
xbias vdd vss iref pd vbp vcp vcn vbn vbcm vcmx pok sh_bias
xcore vdd vss inp inn outp outn xp xn vcmfb vcm vcmx vbp vcp vcn vbn vbcm pd p1 p1b p1e p2 p2b p1r p1rb p2r res resb sh_core

* estimated wire loads between blocks
cw_outp outp vss 25f
cw_outn outn vss 25f
cw_vcmx vcmx vss 30f
cw_vcm vcm vss 40f
cw_p1 p1 vss 40f
cw_p1b p1b vss 40f
cw_p1e p1e vss 40f
cw_p2 p2 vss 40f
cw_p2b p2b vss 40f
cw_p1r p1r vss 20f
cw_p1rb p1rb vss 20f
cw_p2r p2r vss 20f
cw_res res vss 30f
cw_resb resb vss 30f
cw_vbp vbp vss 10f
cw_vcp vcp vss 10f
cw_vcn vcn vss 10f
cw_vbn vbn vss 10f
cw_vbcm vbcm vss 10f
cw_pd pd vss 10f
cw_rst rst vss 5f
cw_run run vss 5f
cw_rngq rngq vss 5f
cw_pok pok vss 5f
.ends sh_top
