.subckt sh_bias vdd vss iref pd vbp vcp vcn vbn vbcm vcmx pok

* reference input
* diode at the density of the ota sinks (1 um per uA at l = 2), drain held at vcn by the cascode
xci iref vcg ni vss sky130_fd_pr__nfet_01v8 w=7 l=0.8 ad=2 as=2 pd=14.6 ps=14.6
xmi ni iref vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.6 ps=20.6
xdi iref kill vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6

* primary pmos diode, 5 uA
* uncascoded, so that the mirrors start before vcg exists
xn0 bp0 iref vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.5 as=1.5 pd=10.6 ps=10.6
xk0 k0 kill vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.5 as=1.5 pd=10.6 ps=10.6
xp0 bp0 bp0 k0 vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.5 as=1.5 pd=10.6 ps=10.6

* cascode gate vcg and sink drain vcn, 5 uA
* xnb is a triode device that puts vcn near 0.3 V; xna has the density of xci, so that
* the reference diode sees the drain voltage that the boosters hold on the ota sinks
xk1 k1 kill vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.5 as=1.5 pd=10.6 ps=10.6
xp1 vcg bp0 k1 vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.5 as=1.5 pd=10.6 ps=10.6
xna vcg vcg vcn vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.8 ad=1 as=1 pd=7.6 ps=7.6
xnb vcn vcg vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=3 ad=0.23 as=0.23 pd=2.2 ps=2.2
xdg vcg kill vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
xdn vcn kill vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6

* pmos cascode gate vcp, 10 uA
* xpa is the ota cascode at its density, xpb a triode device that drops about 0.25 V
xk2 k2 kill vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xpb sp vcp k2 vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
xpa vcp vcp sp vdd sky130_fd_pr__pfet_01v8 w=20.8 l=1 nf=2 ad=5.2 as=5.2 pd=22 ps=22
xn2 vcp iref vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.6 ps=20.6
xup vcp killb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.6 ps=2.6

* wake-up help for vcp
* 4 uA more from the end of power-down until pok, since 10 uA alone takes
* about 0.4 us to pull the ota cascode gates down from vdd
xw1 w1 iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.2 as=1.2 pd=8.6 ps=8.6
xw2 vcp boost w1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
xw3 boost pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.6 ps=2.6
xw4 boost pok vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.6 ps=2.6
xw5 boost pd w5 vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.6 ps=2.6
xw6 w5 pok vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.6 ps=2.6

* current-source gate vbp, 12 uA
* wide-swing diode at the density of the ota sources (3.33 um per uA at l = 2) and cascodes
* no kill device on top, which would upset the ratio; xc3 and xn3 cut the branch
xp3 d3 bpi vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=4 ad=10 as=10 pd=24 ps=24
xc3 bpi vcp d3 vdd sky130_fd_pr__pfet_01v8 w=25 l=1 nf=2 ad=6.3 as=6.3 pd=26 ps=26
xm3 bpi vcg n3 vss sky130_fd_pr__nfet_01v8 w=8.4 l=0.8 ad=2.4 as=2.4 pd=17.4 ps=17.4
xn3 n3 iref vss vss sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.5 as=3.5 pd=24.6 ps=24.6

* common-mode control gate vbcm, 5 uA
* replica of the ota control devices, w trimmed for an output common mode of 0.9 V at tt
xk4 k4 kill vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.5 as=1.5 pd=10.6 ps=10.6
xp4 vbcm bp0 k4 vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.5 as=1.5 pd=10.6 ps=10.6
xm4 vbcm vcg n4 vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.8 ad=1 as=1 pd=7.6 ps=7.6
xq4 n4 vbcm vss vss sky130_fd_pr__nfet_01v8 w=2.7 l=1 ad=0.78 as=0.78 pd=6 ps=6
xdb vbcm kill vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6

* summing-node reference vcmx, 15 uA
* wide lvt diode, 0.43 V to 0.53 V over the corners
xk5 k5 kill vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=1 ad=4.4 as=4.4 pd=30.6 ps=30.6
xp5 vcmx bp0 k5 vdd sky130_fd_pr__pfet_01v8 w=15 l=1 ad=4.4 as=4.4 pd=30.6 ps=30.6
xx vcmx vcmx vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=4 ad=10 as=10 pd=24 ps=24
xdx vcmx kill vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
* 3.3 pF takes the charge of 12 pF of top plates at the start of p1
xcx1 vcmx vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcx2 vcmx vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcx3 vcmx vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcx4 vcmx vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* isolation and hold
* long nmos switches, leakage far below 200 pA at ff_hot; xip is wider to bring vbp down from vdd at start-up
xin vbn ison iref vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.6 ps=2.6
xip vbp ison bpi vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.6 ps=4.6
* 1.6 pF on each line besides the ota gates, against the steps of power-down entry
xhn1 vbn vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xhn2 vbn vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xhp1 vbp vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xhp2 vbp vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* power good
* 1 uA ramps 0.17 pF to the inverter threshold in about 0.2 us; xg4 outpulls the 16 um pull-up
* while the reference flows, else xg6 clears the ramp
xg1 pg iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.6 ps=2.6
xg2 pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.6 ps=2.6
xg3 ramp pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.6 ps=2.6
xg4 det iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.2 as=1.2 pd=8.6 ps=8.6
xg5 det vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.4 ps=1.4
xg6 ramp det vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
xcr ramp vss sky130_fd_pr__cap_mim_m3_1 w=9 l=9
* long devices in the first inverter, since the ramp is slow
xg7 pokb ramp vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.6 ps=2.6
xg8 pokb ramp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.6 ps=2.6
xg9 pok pokb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
xg10 pok pokb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.4 ps=1.4

* delay chain, 3 ns to 5 ns
xd1n d1 pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
xd1p d1 pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
xd2n d2 d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
xd2p d2 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
xd3n d3n d2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
xd3p d3n d2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
xd4n pdd d3n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
xd4p pdd d3n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.4 ps=1.4

* kill after the delay, release at once
* logic devices are 1 um long, so that every gate leaks through a long device in power-down
xa1 killb pd na vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.6 ps=2.6
xa2 na pdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.6 ps=2.6
xa3 killb pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.6 ps=2.6
xa4 killb pdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.6 ps=2.6
xa5 kill killb vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.6 ps=2.6
xa6 kill killb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.6 ps=2.6

* isolation opens at once, closes after the delay and only with power good
xo1 ison pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.6 ps=2.6
xo2 ison pdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.6 ps=2.6
xo3 ison pokb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
xo4 ison pd o1 vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.6 ps=2.6
xo5 o1 pdd o2 vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.6 ps=2.6
xo6 o2 pokb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.4 ps=1.4

.ends sh_bias
