offset: input-referred offset of sh_ota and the share of each matched group at tt, simulates the schematic
vdd vdd 0 {vdd}
vpd pd 0 0
vcm vcm 0 0.9

* bias lines at the values that sh_bias gives at tt; its power-good comparators leave the operating
* point without a solution in a third of the mismatch samples, and its own mismatch moves both halves alike
vbp vbp 0 0.6528
vcp vcp 0 0.36223
vcn vcn 0 0.37586
vbn vbn 0 0.93035
vbcm vbcm 0 0.74512
vcmx vcmx 0 0.4842

xota vdd 0 xp xn outp outn vbp vcp vcn vbn vcmfb pd sh_ota

* ideal stand-in for the settled switched-capacitor loops, unity common-mode gain
* as in the noise deck, since a gain of 20 leaves Newton without a solution under mismatch
ecm vcmfb 0 vol='v(vbcm) + (v(outp) + v(outn))/2 - v(vcm)'
eod od 0 outp outn 1
exp xp 0 vol='v(vcmx) - 0.5*v(od)'
exn xn 0 vol='v(vcmx) + 0.5*v(od)'

.control
set num_threads=1
option reltol=1e-5
op
let vos_mv = 1000*(v(xp) - v(xn))

* each device is written as its drawn units: sum the currents and gm, average the thresholds
let gm_in = 0
let vth_a = 0
let vth_b = 0
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24
  let gm_in = gm_in + @m.xota.xm1_{$k}.msky130_fd_pr__pfet_01v8_lvt[gm]
  let vth_a = vth_a + @m.xota.xm1_{$k}.msky130_fd_pr__pfet_01v8_lvt[vth]/24
  let vth_b = vth_b + @m.xota.xm2_{$k}.msky130_fd_pr__pfet_01v8_lvt[vth]/24
end
let pair_mv = 1000*(vth_a - vth_b)

let gsrc = 0
let dsrc = 0
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20
  let gsrc = gsrc + @m.xota.xsn_{$k}.msky130_fd_pr__pfet_01v8[gm]
  let dsrc = dsrc + 1000*(@m.xota.xsp_{$k}.msky130_fd_pr__pfet_01v8[vth] - @m.xota.xsn_{$k}.msky130_fd_pr__pfet_01v8[vth])/20
end

let gsink = 0
let isinkp = 0
let isink = 0
let dsink = 0
foreach k 1 2 3 4 5 6 7 8 9 10
  let gsink = gsink + @m.xota.xbn_{$k}.msky130_fd_pr__nfet_01v8[gm]
  let isinkp = isinkp + @m.xota.xbp_{$k}.msky130_fd_pr__nfet_01v8[id]
  let isink = isink + @m.xota.xbn_{$k}.msky130_fd_pr__nfet_01v8[id]
  let dsink = dsink + 1000*(@m.xota.xbp_{$k}.msky130_fd_pr__nfet_01v8[vth] - @m.xota.xbn_{$k}.msky130_fd_pr__nfet_01v8[vth])/10
end

let gctl = 0
let ictlp = 0
let ictl = 0
let dctl = 0
foreach k 1 2
  let gctl = gctl + @m.xota.xqn_{$k}.msky130_fd_pr__nfet_01v8[gm]
  let ictlp = ictlp + @m.xota.xqp_{$k}.msky130_fd_pr__nfet_01v8[id]
  let ictl = ictl + @m.xota.xqn_{$k}.msky130_fd_pr__nfet_01v8[id]
  let dctl = dctl + 1000*(@m.xota.xqp_{$k}.msky130_fd_pr__nfet_01v8[vth] - @m.xota.xqn_{$k}.msky130_fd_pr__nfet_01v8[vth])/2
end

* degeneration resistors from their drops
let rsinkp = v(xota.sbp)/isinkp
let rsinkn = v(xota.sbn)/isink
let rctlp = v(xota.sqp)/ictlp
let rctln = v(xota.sqn)/ictl

* each share referred to the input pair's gate through the current it moves
let source_mv = dsrc*gsrc/gm_in
let sink_mv = dsink*gsink/(1 + gsink*rsinkn)/gm_in
let sink_resistor_mv = 1000*(rsinkp - rsinkn)/rsinkn*isink*gsink*rsinkn/(1 + gsink*rsinkn)/gm_in
let control_mv = dctl*gctl/(1 + gctl*rctln)/gm_in
let control_resistor_mv = 1000*(rctlp - rctln)/rctln*ictl*gctl*rctln/(1 + gctl*rctln)/gm_in

echo "vos_mv = $&vos_mv"
echo "pair_mv = $&pair_mv"
echo "source_mv = $&source_mv"
echo "sink_mv = $&sink_mv"
echo "sink_resistor_mv = $&sink_resistor_mv"
echo "control_mv = $&control_mv"
echo "control_resistor_mv = $&control_resistor_mv"
.endc
.end
