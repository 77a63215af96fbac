.subckt sh_ota vdd vss xp xn outp outn vbp vcp vcn vbn vcmfb pd

* tail, 120 uA
* the vbp devices share 3.33 um per uA at l = 2, for a vdsat near 0.15 V at ss_hot
xmt td vbp vdd vdd sky130_fd_pr__pfet_01v8 w=400 l=2 nf=32 ad=100 as=100 pd=200 ps=200
* kill on the drain side, so that the tail source stays at vdd and vbp is not kicked
* lvt in its own well, since a standard device has no overdrive here at ss_cold; l = 2 for leakage
xkt cs pd td td sky130_fd_pr__pfet_01v8_lvt w=30 l=2 nf=2 ad=7.5 as=7.5 pd=16 ps=16

* input pair in its own n-well
* gm 0.75 mS at ss_hot and 60 uA, 0.35 pF of gate on each summing node
xm1 fn xp cs cs sky130_fd_pr__pfet_01v8_lvt w=160 l=0.35 nf=16 ad=40 as=40 pd=80 ps=80
xm2 fp xn cs cs sky130_fd_pr__pfet_01v8_lvt w=160 l=0.35 nf=16 ad=40 as=40 pd=80 ps=80

* top current sources, 72 uA
* drain held near vdd - 0.25 V by vcp
xsp dp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=240 l=2 nf=20 ad=60 as=60 pd=120 ps=120
xsn dn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=240 l=2 nf=20 ad=60 as=60 pd=120 ps=120

* pmos cascodes
* wide for 0.25 V of headroom with an output at 1.2 V and vdd at 1.71 V
xcp outp vcp dp vdd sky130_fd_pr__pfet_01v8 w=150 l=1 nf=12 ad=37.5 as=37.5 pd=75 ps=75
xcn outn vcp dn vdd sky130_fd_pr__pfet_01v8 w=150 l=1 nf=12 ad=37.5 as=37.5 pd=75 ps=75

* nmos cascodes, gates driven by the boosters
* short for a folding pole far above the loop crossover
xnp outp gp fp vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=10 as=10 pd=20 ps=20
xnn outn gn fn vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=10 as=10 pd=20 ps=20

* sinks, 110 uA fixed and 22 uA common-mode control
* 1 um per uA at l = 2; the control devices are short to keep the load on vcmfb near 0.1 pF
xbp fp vbn vss vss sky130_fd_pr__nfet_01v8 w=110 l=2 nf=10 ad=27.5 as=27.5 pd=55 ps=55
xbn fn vbn vss vss sky130_fd_pr__nfet_01v8 w=110 l=2 nf=10 ad=27.5 as=27.5 pd=55 ps=55
xqp fp vcmfb vss vss sky130_fd_pr__nfet_01v8 w=11 l=1 nf=2 ad=2.8 as=2.8 pd=6 ps=6
xqn fn vcmfb vss vss sky130_fd_pr__nfet_01v8 w=11 l=1 nf=2 ad=2.8 as=2.8 pd=6 ps=6

* booster level shifters, 3 uA each
* the pair's drain conductance leaves only about 10 kOhm at the folding nodes, so the nmos cascodes
* are boosted to reach 75 dB; the folding nodes sit near 0.3 V, too low for an nmos pair,
* so they and vcn are shifted up by lvt followers first
xlr kr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.6 ps=20.6
xlp kp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.6 ps=20.6
xln kn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.6 ps=20.6
xkr lr pd kr kr sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.6 as=0.6 pd=4.6 ps=4.6
xkp lp pd kp kp sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.6 as=0.6 pd=4.6 ps=4.6
xkn ln pd kn kn sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.6 as=0.6 pd=4.6 ps=4.6
xfr vss vcn lr lr sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.2 as=1.2 pd=8.6 ps=8.6
xfp vss fp lp lp sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.2 as=1.2 pd=8.6 ps=8.6
xfn vss fn ln ln sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.2 as=1.2 pd=8.6 ps=8.6

* boosters, 4 uA each
* folding node on the output side, so that the cascode gate falls as the node rises
xka ka pd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.3 as=2.3 pd=16.6 ps=16.6
xlap ap ap ka vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.6 as=0.6 pd=4.6 ps=4.6
xlbp gp ap ka vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.6 as=0.6 pd=4.6 ps=4.6
xrap ap lr tp vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.6 as=0.6 pd=4.6 ps=4.6
xrbp gp lp tp vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.6 as=0.6 pd=4.6 ps=4.6
xtp tp vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.2 as=1.2 pd=8.6 ps=8.6
xlan an an ka vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.6 as=0.6 pd=4.6 ps=4.6
xlbn gn an ka vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.6 as=0.6 pd=4.6 ps=4.6
xran an lr tn vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.6 as=0.6 pd=4.6 ps=4.6
xrbn gn ln tn vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.6 as=0.6 pd=4.6 ps=4.6
xtn tn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.2 as=1.2 pd=8.6 ps=8.6

* cascode gates to vss in power-down
* the array ties the outputs to vcm there, which would otherwise feed the sinks
xzp gp pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xzn gn pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4

.ends sh_ota
