.subckt sh_ota vdd vss xp xn outp outn vbp vcp vcn vbn vcmfb pd

* every device is written as the units and resistor segments that are drawn, so that the schematic
* and the bias replicas see what the extraction sees; each resistor segment adds its own head resistance

* tail, 120 uA
* the vbp devices share 3.33 um per uA at l = 2, for a vdsat near 0.15 V at ss_hot
xmt_1 td vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12.5 l=2 ad=1.8125 as=1.8125 pd=12.79 ps=12.79
xmt_2 td vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12.5 l=2 ad=1.8125 as=1.8125 pd=12.79 ps=12.79
xmt_3 td vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12.5 l=2 ad=1.8125 as=1.8125 pd=12.79 ps=12.79
xmt_4 td vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12.5 l=2 ad=1.8125 as=1.8125 pd=12.79 ps=12.79
xmt_5 td vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12.5 l=2 ad=1.8125 as=1.8125 pd=12.79 ps=12.79
xmt_6 td vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12.5 l=2 ad=1.8125 as=1.8125 pd=12.79 ps=12.79
xmt_7 td vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12.5 l=2 ad=1.8125 as=1.8125 pd=12.79 ps=12.79
xmt_8 td vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12.5 l=2 ad=1.8125 as=1.8125 pd=12.79 ps=12.79
xmt_9 td vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12.5 l=2 ad=1.8125 as=1.8125 pd=12.79 ps=12.79
xmt_10 td vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12.5 l=2 ad=1.8125 as=1.8125 pd=12.79 ps=12.79
xmt_11 td vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12.5 l=2 ad=1.8125 as=1.8125 pd=12.79 ps=12.79
xmt_12 td vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12.5 l=2 ad=1.8125 as=1.8125 pd=12.79 ps=12.79
xmt_13 td vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12.5 l=2 ad=1.8125 as=1.8125 pd=12.79 ps=12.79
xmt_14 td vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12.5 l=2 ad=1.8125 as=1.8125 pd=12.79 ps=12.79
xmt_15 td vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12.5 l=2 ad=1.8125 as=1.8125 pd=12.79 ps=12.79
xmt_16 td vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12.5 l=2 ad=1.8125 as=1.8125 pd=12.79 ps=12.79
xmt_17 td vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12.5 l=2 ad=1.8125 as=1.8125 pd=12.79 ps=12.79
xmt_18 td vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12.5 l=2 ad=1.8125 as=1.8125 pd=12.79 ps=12.79
xmt_19 td vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12.5 l=2 ad=1.8125 as=1.8125 pd=12.79 ps=12.79
xmt_20 td vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12.5 l=2 ad=1.8125 as=1.8125 pd=12.79 ps=12.79
xmt_21 td vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12.5 l=2 ad=1.8125 as=1.8125 pd=12.79 ps=12.79
xmt_22 td vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12.5 l=2 ad=1.8125 as=1.8125 pd=12.79 ps=12.79
xmt_23 td vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12.5 l=2 ad=1.8125 as=1.8125 pd=12.79 ps=12.79
xmt_24 td vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12.5 l=2 ad=1.8125 as=1.8125 pd=12.79 ps=12.79
xmt_25 td vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12.5 l=2 ad=1.8125 as=1.8125 pd=12.79 ps=12.79
xmt_26 td vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12.5 l=2 ad=1.8125 as=1.8125 pd=12.79 ps=12.79
xmt_27 td vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12.5 l=2 ad=1.8125 as=1.8125 pd=12.79 ps=12.79
xmt_28 td vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12.5 l=2 ad=1.8125 as=1.8125 pd=12.79 ps=12.79
xmt_29 td vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12.5 l=2 ad=1.8125 as=1.8125 pd=12.79 ps=12.79
xmt_30 td vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12.5 l=2 ad=1.8125 as=1.8125 pd=12.79 ps=12.79
xmt_31 td vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12.5 l=2 ad=1.8125 as=1.8125 pd=12.79 ps=12.79
xmt_32 td vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12.5 l=2 ad=1.8125 as=1.8125 pd=12.79 ps=12.79
* kill on the drain side, so that the tail source stays at vdd and vbp is not kicked
* lvt in its own well, since a standard device has no overdrive here at ss_cold; l = 2 for leakage
xkt_1 cs pd td td sky130_fd_pr__pfet_01v8_lvt w=7.5 l=2 ad=1.0875 as=1.0875 pd=7.79 ps=7.79
xkt_2 cs pd td td sky130_fd_pr__pfet_01v8_lvt w=7.5 l=2 ad=1.0875 as=1.0875 pd=7.79 ps=7.79
xkt_3 cs pd td td sky130_fd_pr__pfet_01v8_lvt w=7.5 l=2 ad=1.0875 as=1.0875 pd=7.79 ps=7.79
xkt_4 cs pd td td sky130_fd_pr__pfet_01v8_lvt w=7.5 l=2 ad=1.0875 as=1.0875 pd=7.79 ps=7.79

* input pair in its own n-well
* wide for weak inversion and the most gm at 60 uA; l = 0.5 halves the drain conductance,
* which sets how much booster noise reaches the outputs
xm1_1 fn xp cs cs sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=1.45 as=1.45 pd=10.29 ps=10.29
xm1_2 fn xp cs cs sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=1.45 as=1.45 pd=10.29 ps=10.29
xm1_3 fn xp cs cs sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=1.45 as=1.45 pd=10.29 ps=10.29
xm1_4 fn xp cs cs sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=1.45 as=1.45 pd=10.29 ps=10.29
xm1_5 fn xp cs cs sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=1.45 as=1.45 pd=10.29 ps=10.29
xm1_6 fn xp cs cs sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=1.45 as=1.45 pd=10.29 ps=10.29
xm1_7 fn xp cs cs sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=1.45 as=1.45 pd=10.29 ps=10.29
xm1_8 fn xp cs cs sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=1.45 as=1.45 pd=10.29 ps=10.29
xm1_9 fn xp cs cs sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=1.45 as=1.45 pd=10.29 ps=10.29
xm1_10 fn xp cs cs sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=1.45 as=1.45 pd=10.29 ps=10.29
xm1_11 fn xp cs cs sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=1.45 as=1.45 pd=10.29 ps=10.29
xm1_12 fn xp cs cs sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=1.45 as=1.45 pd=10.29 ps=10.29
xm1_13 fn xp cs cs sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=1.45 as=1.45 pd=10.29 ps=10.29
xm1_14 fn xp cs cs sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=1.45 as=1.45 pd=10.29 ps=10.29
xm1_15 fn xp cs cs sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=1.45 as=1.45 pd=10.29 ps=10.29
xm1_16 fn xp cs cs sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=1.45 as=1.45 pd=10.29 ps=10.29
xm1_17 fn xp cs cs sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=1.45 as=1.45 pd=10.29 ps=10.29
xm1_18 fn xp cs cs sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=1.45 as=1.45 pd=10.29 ps=10.29
xm1_19 fn xp cs cs sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=1.45 as=1.45 pd=10.29 ps=10.29
xm1_20 fn xp cs cs sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=1.45 as=1.45 pd=10.29 ps=10.29
xm1_21 fn xp cs cs sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=1.45 as=1.45 pd=10.29 ps=10.29
xm1_22 fn xp cs cs sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=1.45 as=1.45 pd=10.29 ps=10.29
xm1_23 fn xp cs cs sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=1.45 as=1.45 pd=10.29 ps=10.29
xm1_24 fn xp cs cs sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=1.45 as=1.45 pd=10.29 ps=10.29
xm2_1 fp xn cs cs sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=1.45 as=1.45 pd=10.29 ps=10.29
xm2_2 fp xn cs cs sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=1.45 as=1.45 pd=10.29 ps=10.29
xm2_3 fp xn cs cs sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=1.45 as=1.45 pd=10.29 ps=10.29
xm2_4 fp xn cs cs sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=1.45 as=1.45 pd=10.29 ps=10.29
xm2_5 fp xn cs cs sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=1.45 as=1.45 pd=10.29 ps=10.29
xm2_6 fp xn cs cs sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=1.45 as=1.45 pd=10.29 ps=10.29
xm2_7 fp xn cs cs sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=1.45 as=1.45 pd=10.29 ps=10.29
xm2_8 fp xn cs cs sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=1.45 as=1.45 pd=10.29 ps=10.29
xm2_9 fp xn cs cs sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=1.45 as=1.45 pd=10.29 ps=10.29
xm2_10 fp xn cs cs sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=1.45 as=1.45 pd=10.29 ps=10.29
xm2_11 fp xn cs cs sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=1.45 as=1.45 pd=10.29 ps=10.29
xm2_12 fp xn cs cs sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=1.45 as=1.45 pd=10.29 ps=10.29
xm2_13 fp xn cs cs sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=1.45 as=1.45 pd=10.29 ps=10.29
xm2_14 fp xn cs cs sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=1.45 as=1.45 pd=10.29 ps=10.29
xm2_15 fp xn cs cs sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=1.45 as=1.45 pd=10.29 ps=10.29
xm2_16 fp xn cs cs sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=1.45 as=1.45 pd=10.29 ps=10.29
xm2_17 fp xn cs cs sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=1.45 as=1.45 pd=10.29 ps=10.29
xm2_18 fp xn cs cs sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=1.45 as=1.45 pd=10.29 ps=10.29
xm2_19 fp xn cs cs sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=1.45 as=1.45 pd=10.29 ps=10.29
xm2_20 fp xn cs cs sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=1.45 as=1.45 pd=10.29 ps=10.29
xm2_21 fp xn cs cs sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=1.45 as=1.45 pd=10.29 ps=10.29
xm2_22 fp xn cs cs sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=1.45 as=1.45 pd=10.29 ps=10.29
xm2_23 fp xn cs cs sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=1.45 as=1.45 pd=10.29 ps=10.29
xm2_24 fp xn cs cs sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=1.45 as=1.45 pd=10.29 ps=10.29

* top current sources, 72 uA
* drain held near vdd - 0.25 V by vcp
xsp_1 dp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 ad=1.74 as=1.74 pd=12.29 ps=12.29
xsp_2 dp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 ad=1.74 as=1.74 pd=12.29 ps=12.29
xsp_3 dp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 ad=1.74 as=1.74 pd=12.29 ps=12.29
xsp_4 dp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 ad=1.74 as=1.74 pd=12.29 ps=12.29
xsp_5 dp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 ad=1.74 as=1.74 pd=12.29 ps=12.29
xsp_6 dp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 ad=1.74 as=1.74 pd=12.29 ps=12.29
xsp_7 dp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 ad=1.74 as=1.74 pd=12.29 ps=12.29
xsp_8 dp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 ad=1.74 as=1.74 pd=12.29 ps=12.29
xsp_9 dp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 ad=1.74 as=1.74 pd=12.29 ps=12.29
xsp_10 dp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 ad=1.74 as=1.74 pd=12.29 ps=12.29
xsp_11 dp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 ad=1.74 as=1.74 pd=12.29 ps=12.29
xsp_12 dp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 ad=1.74 as=1.74 pd=12.29 ps=12.29
xsp_13 dp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 ad=1.74 as=1.74 pd=12.29 ps=12.29
xsp_14 dp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 ad=1.74 as=1.74 pd=12.29 ps=12.29
xsp_15 dp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 ad=1.74 as=1.74 pd=12.29 ps=12.29
xsp_16 dp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 ad=1.74 as=1.74 pd=12.29 ps=12.29
xsp_17 dp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 ad=1.74 as=1.74 pd=12.29 ps=12.29
xsp_18 dp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 ad=1.74 as=1.74 pd=12.29 ps=12.29
xsp_19 dp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 ad=1.74 as=1.74 pd=12.29 ps=12.29
xsp_20 dp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 ad=1.74 as=1.74 pd=12.29 ps=12.29
xsn_1 dn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 ad=1.74 as=1.74 pd=12.29 ps=12.29
xsn_2 dn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 ad=1.74 as=1.74 pd=12.29 ps=12.29
xsn_3 dn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 ad=1.74 as=1.74 pd=12.29 ps=12.29
xsn_4 dn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 ad=1.74 as=1.74 pd=12.29 ps=12.29
xsn_5 dn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 ad=1.74 as=1.74 pd=12.29 ps=12.29
xsn_6 dn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 ad=1.74 as=1.74 pd=12.29 ps=12.29
xsn_7 dn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 ad=1.74 as=1.74 pd=12.29 ps=12.29
xsn_8 dn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 ad=1.74 as=1.74 pd=12.29 ps=12.29
xsn_9 dn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 ad=1.74 as=1.74 pd=12.29 ps=12.29
xsn_10 dn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 ad=1.74 as=1.74 pd=12.29 ps=12.29
xsn_11 dn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 ad=1.74 as=1.74 pd=12.29 ps=12.29
xsn_12 dn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 ad=1.74 as=1.74 pd=12.29 ps=12.29
xsn_13 dn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 ad=1.74 as=1.74 pd=12.29 ps=12.29
xsn_14 dn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 ad=1.74 as=1.74 pd=12.29 ps=12.29
xsn_15 dn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 ad=1.74 as=1.74 pd=12.29 ps=12.29
xsn_16 dn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 ad=1.74 as=1.74 pd=12.29 ps=12.29
xsn_17 dn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 ad=1.74 as=1.74 pd=12.29 ps=12.29
xsn_18 dn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 ad=1.74 as=1.74 pd=12.29 ps=12.29
xsn_19 dn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 ad=1.74 as=1.74 pd=12.29 ps=12.29
xsn_20 dn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 ad=1.74 as=1.74 pd=12.29 ps=12.29

* pmos cascodes
* wide for 0.25 V of headroom with an output at 1.2 V and vdd at 1.71 V
xcp_1 outp vcp dp vdd sky130_fd_pr__pfet_01v8 w=12.5 l=1 ad=1.8125 as=1.8125 pd=12.79 ps=12.79
xcp_2 outp vcp dp vdd sky130_fd_pr__pfet_01v8 w=12.5 l=1 ad=1.8125 as=1.8125 pd=12.79 ps=12.79
xcp_3 outp vcp dp vdd sky130_fd_pr__pfet_01v8 w=12.5 l=1 ad=1.8125 as=1.8125 pd=12.79 ps=12.79
xcp_4 outp vcp dp vdd sky130_fd_pr__pfet_01v8 w=12.5 l=1 ad=1.8125 as=1.8125 pd=12.79 ps=12.79
xcp_5 outp vcp dp vdd sky130_fd_pr__pfet_01v8 w=12.5 l=1 ad=1.8125 as=1.8125 pd=12.79 ps=12.79
xcp_6 outp vcp dp vdd sky130_fd_pr__pfet_01v8 w=12.5 l=1 ad=1.8125 as=1.8125 pd=12.79 ps=12.79
xcp_7 outp vcp dp vdd sky130_fd_pr__pfet_01v8 w=12.5 l=1 ad=1.8125 as=1.8125 pd=12.79 ps=12.79
xcp_8 outp vcp dp vdd sky130_fd_pr__pfet_01v8 w=12.5 l=1 ad=1.8125 as=1.8125 pd=12.79 ps=12.79
xcp_9 outp vcp dp vdd sky130_fd_pr__pfet_01v8 w=12.5 l=1 ad=1.8125 as=1.8125 pd=12.79 ps=12.79
xcp_10 outp vcp dp vdd sky130_fd_pr__pfet_01v8 w=12.5 l=1 ad=1.8125 as=1.8125 pd=12.79 ps=12.79
xcp_11 outp vcp dp vdd sky130_fd_pr__pfet_01v8 w=12.5 l=1 ad=1.8125 as=1.8125 pd=12.79 ps=12.79
xcp_12 outp vcp dp vdd sky130_fd_pr__pfet_01v8 w=12.5 l=1 ad=1.8125 as=1.8125 pd=12.79 ps=12.79
xcn_1 outn vcp dn vdd sky130_fd_pr__pfet_01v8 w=12.5 l=1 ad=1.8125 as=1.8125 pd=12.79 ps=12.79
xcn_2 outn vcp dn vdd sky130_fd_pr__pfet_01v8 w=12.5 l=1 ad=1.8125 as=1.8125 pd=12.79 ps=12.79
xcn_3 outn vcp dn vdd sky130_fd_pr__pfet_01v8 w=12.5 l=1 ad=1.8125 as=1.8125 pd=12.79 ps=12.79
xcn_4 outn vcp dn vdd sky130_fd_pr__pfet_01v8 w=12.5 l=1 ad=1.8125 as=1.8125 pd=12.79 ps=12.79
xcn_5 outn vcp dn vdd sky130_fd_pr__pfet_01v8 w=12.5 l=1 ad=1.8125 as=1.8125 pd=12.79 ps=12.79
xcn_6 outn vcp dn vdd sky130_fd_pr__pfet_01v8 w=12.5 l=1 ad=1.8125 as=1.8125 pd=12.79 ps=12.79
xcn_7 outn vcp dn vdd sky130_fd_pr__pfet_01v8 w=12.5 l=1 ad=1.8125 as=1.8125 pd=12.79 ps=12.79
xcn_8 outn vcp dn vdd sky130_fd_pr__pfet_01v8 w=12.5 l=1 ad=1.8125 as=1.8125 pd=12.79 ps=12.79
xcn_9 outn vcp dn vdd sky130_fd_pr__pfet_01v8 w=12.5 l=1 ad=1.8125 as=1.8125 pd=12.79 ps=12.79
xcn_10 outn vcp dn vdd sky130_fd_pr__pfet_01v8 w=12.5 l=1 ad=1.8125 as=1.8125 pd=12.79 ps=12.79
xcn_11 outn vcp dn vdd sky130_fd_pr__pfet_01v8 w=12.5 l=1 ad=1.8125 as=1.8125 pd=12.79 ps=12.79
xcn_12 outn vcp dn vdd sky130_fd_pr__pfet_01v8 w=12.5 l=1 ad=1.8125 as=1.8125 pd=12.79 ps=12.79

* nmos cascodes, gates driven by the boosters
* short for a folding pole far above the loop crossover
xnp_1 outp gp fp vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=1.45 as=1.45 pd=10.29 ps=10.29
xnp_2 outp gp fp vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=1.45 as=1.45 pd=10.29 ps=10.29
xnp_3 outp gp fp vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=1.45 as=1.45 pd=10.29 ps=10.29
xnp_4 outp gp fp vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=1.45 as=1.45 pd=10.29 ps=10.29
xnn_1 outn gn fn vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=1.45 as=1.45 pd=10.29 ps=10.29
xnn_2 outn gn fn vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=1.45 as=1.45 pd=10.29 ps=10.29
xnn_3 outn gn fn vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=1.45 as=1.45 pd=10.29 ps=10.29
xnn_4 outn gn fn vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=1.45 as=1.45 pd=10.29 ps=10.29

* sinks, 116 uA fixed and 17 uA common-mode control at tt
* the fixed sinks are degenerated by one 1.89 kOhm resistor each, since their channel noise would otherwise
* exceed that of the input pair; the bias replica carries ten of them on one sink unit, so the ratio holds
* the drop is kept to 0.2 V and the devices are wide, for the pair's headroom at ff_hot
* 5.73 um wide, the widest that Magic draws, since the units' mismatch moves the offset directly
xbp_1 fp vbn sbp vss sky130_fd_pr__nfet_01v8 w=11 l=1 ad=1.595 as=1.595 pd=11.29 ps=11.29
xbp_2 fp vbn sbp vss sky130_fd_pr__nfet_01v8 w=11 l=1 ad=1.595 as=1.595 pd=11.29 ps=11.29
xbp_3 fp vbn sbp vss sky130_fd_pr__nfet_01v8 w=11 l=1 ad=1.595 as=1.595 pd=11.29 ps=11.29
xbp_4 fp vbn sbp vss sky130_fd_pr__nfet_01v8 w=11 l=1 ad=1.595 as=1.595 pd=11.29 ps=11.29
xbp_5 fp vbn sbp vss sky130_fd_pr__nfet_01v8 w=11 l=1 ad=1.595 as=1.595 pd=11.29 ps=11.29
xbp_6 fp vbn sbp vss sky130_fd_pr__nfet_01v8 w=11 l=1 ad=1.595 as=1.595 pd=11.29 ps=11.29
xbp_7 fp vbn sbp vss sky130_fd_pr__nfet_01v8 w=11 l=1 ad=1.595 as=1.595 pd=11.29 ps=11.29
xbp_8 fp vbn sbp vss sky130_fd_pr__nfet_01v8 w=11 l=1 ad=1.595 as=1.595 pd=11.29 ps=11.29
xbp_9 fp vbn sbp vss sky130_fd_pr__nfet_01v8 w=11 l=1 ad=1.595 as=1.595 pd=11.29 ps=11.29
xbp_10 fp vbn sbp vss sky130_fd_pr__nfet_01v8 w=11 l=1 ad=1.595 as=1.595 pd=11.29 ps=11.29
xbn_1 fn vbn sbn vss sky130_fd_pr__nfet_01v8 w=11 l=1 ad=1.595 as=1.595 pd=11.29 ps=11.29
xbn_2 fn vbn sbn vss sky130_fd_pr__nfet_01v8 w=11 l=1 ad=1.595 as=1.595 pd=11.29 ps=11.29
xbn_3 fn vbn sbn vss sky130_fd_pr__nfet_01v8 w=11 l=1 ad=1.595 as=1.595 pd=11.29 ps=11.29
xbn_4 fn vbn sbn vss sky130_fd_pr__nfet_01v8 w=11 l=1 ad=1.595 as=1.595 pd=11.29 ps=11.29
xbn_5 fn vbn sbn vss sky130_fd_pr__nfet_01v8 w=11 l=1 ad=1.595 as=1.595 pd=11.29 ps=11.29
xbn_6 fn vbn sbn vss sky130_fd_pr__nfet_01v8 w=11 l=1 ad=1.595 as=1.595 pd=11.29 ps=11.29
xbn_7 fn vbn sbn vss sky130_fd_pr__nfet_01v8 w=11 l=1 ad=1.595 as=1.595 pd=11.29 ps=11.29
xbn_8 fn vbn sbn vss sky130_fd_pr__nfet_01v8 w=11 l=1 ad=1.595 as=1.595 pd=11.29 ps=11.29
xbn_9 fn vbn sbn vss sky130_fd_pr__nfet_01v8 w=11 l=1 ad=1.595 as=1.595 pd=11.29 ps=11.29
xbn_10 fn vbn sbn vss sky130_fd_pr__nfet_01v8 w=11 l=1 ad=1.595 as=1.595 pd=11.29 ps=11.29
xdgp_1 sbp dgp vss sky130_fd_pr__res_high_po_5p73 l=15.4
xdgp_2 dgp vss vss sky130_fd_pr__res_high_po_5p73 l=15.4
xdgn_1 sbn dgn vss sky130_fd_pr__res_high_po_5p73 l=15.4
xdgn_2 dgn vss vss sky130_fd_pr__res_high_po_5p73 l=15.4
* the control devices get 2.8 kOhm, which leaves about 0.17 mS for the common-mode loop;
* 5 kOhm let the common mode wander enough at ss_cold to cost 0.3 mV of function error
xqp_1 fp vcmfb sqp vss sky130_fd_pr__nfet_01v8 w=5.5 l=1 ad=0.7975 as=0.7975 pd=5.79 ps=5.79
xqp_2 fp vcmfb sqp vss sky130_fd_pr__nfet_01v8 w=5.5 l=1 ad=0.7975 as=0.7975 pd=5.79 ps=5.79
xqn_1 fn vcmfb sqn vss sky130_fd_pr__nfet_01v8 w=5.5 l=1 ad=0.7975 as=0.7975 pd=5.79 ps=5.79
xqn_2 fn vcmfb sqn vss sky130_fd_pr__nfet_01v8 w=5.5 l=1 ad=0.7975 as=0.7975 pd=5.79 ps=5.79
xdqp_1 sqp dqp vss sky130_fd_pr__res_high_po_1p41 l=4.82
xdqp_2 dqp vss vss sky130_fd_pr__res_high_po_1p41 l=4.82
xdqn_1 sqn dqn vss sky130_fd_pr__res_high_po_1p41 l=4.82
xdqn_2 dqn vss vss sky130_fd_pr__res_high_po_1p41 l=4.82

* booster level shifters, 12 uA each
* the pair's drain conductance leaves about 16 kOhm at the folding nodes, so the nmos cascodes
* are boosted to reach 75 dB; the folding nodes sit near 0.4 V, too low for an nmos pair,
* so they and vcn are shifted up by lvt followers first
xlr_1 kr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=1.45 as=1.45 pd=10.29 ps=10.29
xlr_2 kr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=1.45 as=1.45 pd=10.29 ps=10.29
xlr_3 kr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=1.45 as=1.45 pd=10.29 ps=10.29
xlr_4 kr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=1.45 as=1.45 pd=10.29 ps=10.29
xlp_1 kp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=1.45 as=1.45 pd=10.29 ps=10.29
xlp_2 kp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=1.45 as=1.45 pd=10.29 ps=10.29
xlp_3 kp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=1.45 as=1.45 pd=10.29 ps=10.29
xlp_4 kp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=1.45 as=1.45 pd=10.29 ps=10.29
xln_1 kn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=1.45 as=1.45 pd=10.29 ps=10.29
xln_2 kn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=1.45 as=1.45 pd=10.29 ps=10.29
xln_3 kn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=1.45 as=1.45 pd=10.29 ps=10.29
xln_4 kn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=1.45 as=1.45 pd=10.29 ps=10.29
xkr lr pd kr kr sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.3 as=2.3 pd=16.6 ps=16.6
xkp lp pd kp kp sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.3 as=2.3 pd=16.6 ps=16.6
xkn ln pd kn kn sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.3 as=2.3 pd=16.6 ps=16.6
xfr_1 vss vcn lr lr sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=1.16 as=1.16 pd=8.29 ps=8.29
xfr_2 vss vcn lr lr sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=1.16 as=1.16 pd=8.29 ps=8.29
xfp_1 vss fp lp lp sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=1.16 as=1.16 pd=8.29 ps=8.29
xfp_2 vss fp lp lp sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=1.16 as=1.16 pd=8.29 ps=8.29
xfn_1 vss fn ln ln sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=1.16 as=1.16 pd=8.29 ps=8.29
xfn_2 vss fn ln ln sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=1.16 as=1.16 pd=8.29 ps=8.29

* boosters, 8 uA a side
* lvt inputs wide enough for weak inversion, so that the booster noise stays below the sinks';
* lvt loads, since a standard pmos diode would leave the inputs no headroom at ss_cold;
* the tails are plain 20.3 kOhm resistors, since the shifted input level leaves a current source
* no headroom at ff_hot, and their noise is common to both inputs
xka_1 ka pd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=1.16 as=1.16 pd=8.29 ps=8.29
xka_2 ka pd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=1.16 as=1.16 pd=8.29 ps=8.29
xlap ap ap ka vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.2 as=1.2 pd=8.6 ps=8.6
xlbp gp ap ka vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.2 as=1.2 pd=8.6 ps=8.6
xrap_1 ap lr tp vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=1.16 as=1.16 pd=8.29 ps=8.29
xrap_2 ap lr tp vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=1.16 as=1.16 pd=8.29 ps=8.29
xrbp_1 gp lp tp vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=1.16 as=1.16 pd=8.29 ps=8.29
xrbp_2 gp lp tp vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=1.16 as=1.16 pd=8.29 ps=8.29
xtp_1 tp tp1 vss sky130_fd_pr__res_high_po_0p69 l=9.68
xtp_2 tp1 tp2 vss sky130_fd_pr__res_high_po_0p69 l=9.68
xtp_3 tp2 tp3 vss sky130_fd_pr__res_high_po_0p69 l=9.68
xtp_4 tp3 vss vss sky130_fd_pr__res_high_po_0p69 l=9.68
xlan an an ka vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.2 as=1.2 pd=8.6 ps=8.6
xlbn gn an ka vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.2 as=1.2 pd=8.6 ps=8.6
xran_1 an lr tn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=1.16 as=1.16 pd=8.29 ps=8.29
xran_2 an lr tn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=1.16 as=1.16 pd=8.29 ps=8.29
xrbn_1 gn ln tn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=1.16 as=1.16 pd=8.29 ps=8.29
xrbn_2 gn ln tn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=1.16 as=1.16 pd=8.29 ps=8.29
xtn_1 tn tn1 vss sky130_fd_pr__res_high_po_0p69 l=9.68
xtn_2 tn1 tn2 vss sky130_fd_pr__res_high_po_0p69 l=9.68
xtn_3 tn2 tn3 vss sky130_fd_pr__res_high_po_0p69 l=9.68
xtn_4 tn3 vss vss sky130_fd_pr__res_high_po_0p69 l=9.68

* output load
* 0.5 pF a side narrows the hold-phase noise band, paid for in settling time that the wide pair returns
xclp outp vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcln outn vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

* booster bandwidth
* 0.2 pF puts the booster crossover near 100 MHz, above the main loop and below the folding pole;
* a faster booster only passes its own noise to the outputs through the folding-node capacitance
xcbp gp vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcbn gn vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* cascode gates to vss in power-down
* the array ties the outputs to vcm there, which would otherwise feed the sinks
xzp gp pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xzn gn pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4

.ends sh_ota
