.subckt sh_cmfb vdd vss outp outn vcm vbcm vcmfb p1 p1b p2 p2b res resb

* sense caps, 0.3 pF each
* top plates on vcmfb, the node without a driver
xccp vcmfb outp sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xccn vcmfb outn sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1

* refresh caps, 75 fF each, a quarter of the sense caps
xcsp tp bp sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcsn tn bn sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* p1: refresh caps across vcm and vbcm
* lvt gates, because vbcm and vcmfb sit between 0.8 and 0.9 V, below the threshold of a standard NMOS at the cold corners
* NMOS at minimum size, on below 0.85 V
* PMOS as in xs4, on above 0.85 V, so the gate stays under 78 kOhm from 0.65 to 1.1 V at ss_cold (6 ns on 75 fF)
* equal widths, so the charges of the two halves cancel in part and at most 0.37 fC is left at opening, as with the NMOS alone
xs1 tp p1 vbcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xs15 tp p1b vbcm vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4
xs2 tn p1 vbcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xs16 tn p1b vbcm vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4
* lvt gates, because at 0.9 V the standard devices are both near cut-off at ss_cold
xs3 bp p1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xs4 bp p1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4
xs5 bn p1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xs6 bn p1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4

* p2: refresh caps across the outputs and vcmfb
* the same gates as xs1 and xs15
xs7 tp p2 vcmfb vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xs17 tp p2b vcmfb vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4
xs8 tn p2 vcmfb vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xs18 tn p2b vcmfb vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4
xs9 bp p2 outp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xs10 bp p2b outp vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4
xs11 bn p2 outn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xs12 bn p2b outn vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4

* reset: vcmfb to vbcm
xs13 vcmfb res vbcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xs14 vcmfb resb vbcm vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4

.ends sh_cmfb
