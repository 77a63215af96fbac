stb: loop gains of the frozen hold-phase and sample-phase networks, the core opened at the ota's gates by benches/stb.py
.param network=2

vdd vdd 0 {vdd}
vref vref 0 {vdd}
iiref vref iref dc 10u
vvcm vcm 0 0.9
vpd pd 0 0
xbias vdd 0 iref pd vbp vcp vcn vbn vbcm vcmx pok sh_bias

* phase lines frozen in the network under test
.param on1={network==1 ? vdd : 0}
.param on2={network==2 ? vdd : 0}
.param onrange={gain==2 ? vdd : 0}
vp1 p1 0 {on1}
vp1b p1b 0 {vdd-on1}
vp1e p1e 0 {on1}
vp2 p2 0 {on2}
vp2b p2b 0 {vdd-on2}
vp1r p1r 0 {network==1 ? onrange : 0}
vp1rb p1rb 0 {network==1 ? vdd-onrange : vdd}
vp2r p2r 0 {network==2 ? onrange : 0}
vres res 0 0
vresb resb 0 {vdd}

vsigp sigp 0 0.9
vsign sign 0 0.9
rinp sigp inp 1k
rinn sign inn 1k
xcore vdd 0 inp inn outp outn sxp sxn cmnet vcm vcmx vbp vcp vcn vbn vbcm pd p1 p1b p1e p2 p2b p1r p1rb p2r res resb xgp xgn cmg sh_core_open
cloadp outp 0 1p
cloadn outn 0 1p

* estimated wire loads to the adc
cwop outp 0 25f
cwon outn 0 25f

* loop breaks: closed at DC through 10 kH, open above 100 kHz, driven through 1 mF
* larger values leave the AC matrix badly conditioned and the loop gain ragged
lbreakp sxp xgp 10k
lbreakn sxn xgn 10k
lsumdcp sxp vcmx 10k
lsumdcn sxn vcmx 10k
cinjp xgp injp 1m
cinjn xgn injn 1m
vinjp injp 0 dc 0 ac 0.5
einjn injn 0 injp 0 -1

* common-mode operating point set by a DC-only loop, so the AC loop through Cc can be opened at cmg
* linear sources at unity common-mode gain, as the switched-capacitor loop has; a gain of 20
* left the operating point without a solution
ecmdc cmdc cmx outp vcm 0.5
ecmx cmx vbcm outn vcm 0.5
lcmdc cmdc cmg 10k
lcmbreak cmnet cmg 10k
cinjc cmg injc 1m
vinjc injc 0 dc 0 ac 1

.control
set num_threads=1

* sample-phase network first, then hold phase
alterparam network = 1
reset
ac dec 40 10k 10g
let tdiff = -(v(sxn)-v(sxp))/(v(xgn)-v(xgp))
let tdb = db(tdiff)
let tph = 180/pi*cph(tdiff)
meas ac fu when tdb=0 fall=1
meas ac phu find tph at=fu
let pm = 180 + phu
let tcm = -v(cmnet)/v(cmg)
let tcmdb = db(tcm)
let tcmph = 180/pi*cph(tcm)
meas ac fucm when tcmdb=0 fall=1
meas ac phucm find tcmph at=fucm
let pmcm = 180 + phucm
let lf = tph[0]
let lfcm = tcmph[0]
echo "p1 network: pm $&pm deg at $&fu Hz, cm pm $&pmcm deg at $&fucm Hz, phase at 10 kHz $&lf and $&lfcm deg"
set pm_sample = "$&pm"
set pmcm_sample = "$&pmcm"
set lf_sample = "$&lf"
set lfcm_sample = "$&lfcm"

alterparam network = 2
reset
ac dec 40 10k 10g
let tdiff = -(v(sxn)-v(sxp))/(v(xgn)-v(xgp))
let tdb = db(tdiff)
let tph = 180/pi*cph(tdiff)
meas ac fu when tdb=0 fall=1
meas ac phu find tph at=fu
let pm = 180 + phu
let tcm = -v(cmnet)/v(cmg)
let tcmdb = db(tcm)
let tcmph = 180/pi*cph(tcm)
meas ac fucm when tcmdb=0 fall=1
meas ac phucm find tcmph at=fucm
let pmcm = 180 + phucm
let lf = tph[0]
let lfcm = tcmph[0]
echo "p2 network: pm $&pm deg at $&fu Hz, cm pm $&pmcm deg at $&fucm Hz, phase at 10 kHz $&lf and $&lfcm deg"
set pm_hold = "$&pm"
set pmcm_hold = "$&pmcm"
set lf_hold = "$&lf"
set lfcm_hold = "$&lfcm"

* open-loop gain of the ota at 0.1 Hz, where the load capacitance no longer matters
ac lin 1 0.1 0.1
let aol = db((v(outp)-v(outn))/(v(xgp)-v(xgn)))
let dc_gain_db = aol
let pm = $pm_hold
let pmcm = $pmcm_hold

let pm_deg = pm
if $pm_sample < pm
  let pm_deg = $pm_sample
end
let pm_cm_deg = pmcm
if $pmcm_sample < pmcm
  let pm_cm_deg = $pmcm_sample
end
echo "pm_deg = $&pm_deg"
echo "pm_cm_deg = $&pm_cm_deg"
echo "dc_gain_db = $&dc_gain_db"

* pm = 180 + phase holds only for a loop whose phase starts near 0 degrees
echo "lf_phase_sample_deg = $lf_sample"
echo "lf_phase_hold_deg = $lf_hold"
echo "lf_phase_cm_sample_deg = $lfcm_sample"
echo "lf_phase_cm_hold_deg = $lfcm_hold"
.endc
.end
