held bias lines and power-down current of sh_bias, sh_ota and sh_cmfb, simulates the schematic
vdd vdd 0 {vdd}
vref vsref 0 {vdd}
vcm vcm 0 0.9

* power-down with iref off from 6 us to 106 us; reset for the first microsecond and from power-down on
iref vsref iref pwl(0 10u 6u 10u 6.002u 0 106u 0 106.002u 10u)
vpd pd 0 pwl(0 0 6u 0 6.001u {vdd} 106u {vdd} 106.001u 0)
vres res 0 pwl(0 {vdd} 1u {vdd} 1.001u 0 6u 0 6.001u {vdd})
bresb resb 0 v = {vdd} - v(res)

* two-phase clock at 2 MHz, stopped in power-down
vck1 ck1 0 pulse(0 {vdd} 255n 1n 1n 238n 500n)
vck2 ck2 0 pulse(0 {vdd} 5n 1n 1n 238n 500n)
bp1 p1 0 v = time < 6u ? v(ck1) : 0
bp2 p2 0 v = time < 6u ? v(ck2) : 0
bp1b p1b 0 v = {vdd} - v(p1)
bp2b p2b 0 v = {vdd} - v(p2)

xbias vdd 0 iref pd vbp vcp vcn vbn vbcm vcmx pok sh_bias
xota vdd 0 xp xn outp outn vbp vcp vcn vbn vcmfb pd sh_ota
xcmfb vdd 0 outp outn vcm vbcm vcmfb p1 p1b p2 p2b res resb sh_cmfb

* array stand-in: differential feedback at beta 0.3, outputs tied to vcm in reset
eod od 0 outp outn 1
exp xp 0 vol='v(vcmx) - 0.15*v(od)'
exn xn 0 vol='v(vcmx) + 0.15*v(od)'
sop outp vcm res 0 swres
son outn vcm res 0 swres
.model swres sw vt=0.9 vh=0.1 ron=100 roff=1e13
cl1 outp 0 1p
cl2 outn 0 1p

.option klu

.control
set num_threads=1
save vbp vbn vcp vcmfb outp outn pok vdd#branch
tran 2n 107u 0 20n

* drift is taken from 1 us after entry, once the kill transients are over
* the entry step itself reverses on wake-up, and is printed apart with the state 0.3 us after wake-up

* before entry
meas tran vbp0 find v(vbp) at=5.99u
meas tran vbn0 find v(vbn) at=5.99u
meas tran vbpmax max v(vbp) from=7u to=106u
meas tran vbpmin min v(vbp) from=7u to=106u
meas tran vbnmax max v(vbn) from=7u to=106u
meas tran vbnmin min v(vbn) from=7u to=106u
meas tran vbp1 find v(vbp) at=7u
meas tran vbn1 find v(vbn) at=7u
meas tran vbp3 find v(vbp) at=106.3u
meas tran vbn3 find v(vbn) at=106.3u
meas tran vcp0 find v(vcp) at=5.99u
meas tran vcp3 find v(vcp) at=106.3u
meas tran iwake avg i(vdd) from=106.25u to=106.3u
meas tran tpok when v(pok)=0.9 rise=1 td=106u
meas tran ipd avg i(vdd) from=56u to=106u
meas tran iact avg i(vdd) from=4u to=5u
meas tran vocm avg v(outp) from=5.5u to=5.75u
let sp = 1e3*max(abs(vbpmax - vbp1), abs(vbpmin - vbp1))
let sn = 1e3*max(abs(vbnmax - vbn1), abs(vbnmin - vbn1))
let wp = 1e3*(vbp3 - vbp0)
let wn = 1e3*(vbn3 - vbn0)
let wc = 1e3*(vcp3 - vcp0)
let stp = 1e3*(vbp1 - vbp0)
let stn = 1e3*(vbn1 - vbn0)
let iwu = -1e6*iwake
let tpu = 1e6*(tpok - 106u)
let ipdu = -1e6*ipd
let iactu = -1e6*iact
echo "droop_vbp_mv = $&sp"
echo "droop_vbn_mv = $&sn"
echo "step_vbp_mv = $&stp"
echo "step_vbn_mv = $&stn"
echo "wake_vbp_mv = $&wp"
echo "wake_vbn_mv = $&wn"
echo "wake_vcp_mv = $&wc"
echo "idd_wake_ua = $&iwu"
echo "pok_us = $&tpu"
echo "idd_pd_ua = $&ipdu"
echo "idd_active_ua = $&iactu"
echo "vbp = $&vbp0"
echo "vbn = $&vbn0"
.endc
.end
