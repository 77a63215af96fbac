ota operating point with sh_bias, simulates the schematic
vdd vdd 0 {vdd}
vref vsref 0 {vdd}
iref vsref iref 10u
vpd pd 0 0
vcm vcm 0 0.9

xbias vdd 0 iref pd vbp vcp vcn vbn vbcm vcmx pok sh_bias
xota vdd 0 xp xn outp outn vbp vcp vcn vbn vcmfb pd sh_ota

* ideal stand-in for the settled switched-capacitor loop
ecm vcmfb 0 vol='v(vbcm) + (v(outp) + v(outn))/2 - v(vcm)'

* differential feedback, beta 0.3, opened above a few uHz for the ac run
vin vin 0 dc 0 ac 1
eod od 0 outp outn 1
rfb od fb 1
cfb fb 0 1e6
exp xp 0 vol='v(vcmx) + (v(vin) - 0.3*v(fb))/2'
exn xn 0 vol='v(vcmx) - (v(vin) - 0.3*v(fb))/2'
cl1 outp 0 1p
cl2 outn 0 1p

.control
set num_threads=1
option reltol=1e-5
let worst = 1e3

* operating point with the outputs at 0.9 V
op
let tail = v(vdd) - v(xota.td)
let gm = 0
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24
  let gm = gm + 1e3*@m.xota.xm1_{$k}.msky130_fd_pr__pfet_01v8_lvt[gm]
end
let cm = (v(outp) + v(outn))/2
let xcm = (v(xp) + v(xn))/2
let fold = v(xota.fp)
echo "tail_vds = $&tail"
echo "gm_ms = $&gm"
echo "vocm = $&cm"
echo "vicm = $&xcm"
echo "vfold = $&fold"
echo "vbp = $&v(vbp)"
echo "vcp = $&v(vcp)"
echo "vcn = $&v(vcn)"
echo "vbn = $&v(vbn)"
echo "vbcm = $&v(vbcm)"
echo "vcmx = $&v(vcmx)"

* gain at the middle and at both ends of the output range
foreach vi 0 0.18 -0.18
  alter vin dc = $vi
  ac lin 1 1 1
  let adb = db(v(outp) - v(outn)) - db(v(xp) - v(xn))
  if adb < worst
    let worst = adb
  end
  if $vi = 0
    echo "dc_gain_mid_db = $&adb"
  end
end
echo "dc_gain_db = $&worst"
.endc
.end
