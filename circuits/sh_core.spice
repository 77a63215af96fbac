.subckt sh_core vdd vss inp inn outp outn xp xn vcmfb vcm vcmx vbp vcp vcn vbn vbcm pd p1 p1b p1e p2 p2b p1r p1rb p2r res resb

* xp, xn and vcmfb are ports only so that the loop and noise benches can reach them
xota vdd vss xp xn outp outn vbp vcp vcn vbn vcmfb pd sh_ota
xcmfb vdd vss outp outn vcm vbcm vcmfb p1 p1b p2 p2b res resb sh_cmfb
xarray vdd vss inp inn outp outn xp xn vcm vcmx p1 p1b p1e p2 p2b p1r p1rb p2r res resb sh_array

.ends sh_core
