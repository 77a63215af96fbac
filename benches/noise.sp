noise: input-referred noise of range 1, .noise of the frozen hold-phase and sample-phase networks plus kT/C of each sampling phase, an estimate on the core as listed in the configuration
.param network=2

vdd vdd 0 {vdd}
vref vref 0 {vdd}
iiref vref iref dc 10u
vvcm vcm 0 0.9
vpd pd 0 0
xbias vdd 0 iref pd vbp vcp vcn vbn vbcm vcmx pok sh_bias

.param on1={network==1 ? vdd : 0}
.param on2={network==2 ? vdd : 0}
vp1 p1 0 {on1}
vp1b p1b 0 {vdd-on1}
vp1e p1e 0 {on1}
vp2 p2 0 {on2}
vp2b p2b 0 {vdd-on2}
vp1r p1r 0 0
vp1rb p1rb 0 {vdd}
vp2r p2r 0 0
vres res 0 0
vresb resb 0 {vdd}

vsigp sigp 0 dc 0.9 ac 1
vsign sign 0 0.9
rinp sigp inp 1k
rinn sign inn 1k
xcore vdd 0 inp inn outp outn sxp sxn cmnet vcm vcmx vbp vcp vcn vbn vbcm pd p1 p1b p1e p2 p2b p1r p1rb p2r res resb sh_core
cloadp outp 0 1p
cloadn outn 0 1p

* estimated wire loads to the adc
cwop outp 0 25f
cwon outn 0 25f

* operating point of the capacitive nodes through 10 GH, which are open and noiseless in the band
lsumdcp sxp vcmx 10g
lsumdcn sxn vcmx 10g
* linear sources at unity common-mode gain, as the switched-capacitor loop has; a gain of 20
* left the operating point without a solution
ecmdc cmdc cmx outp vcm 0.5
ecmx cmx vbcm outn vcm 0.5
lcmdc cmdc cmnet 10g

btemp tempk 0 v=temper+273.15

* one capacitor unit of the array alone, read by an ac point for the corner's capacitance
vcap cunit 0 dc 0 ac 1
xcunit cunit 0 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

.control
* a failed solve must leave no figure
let kelvin = 0
op
let kelvin = v(tempk)
if kelvin < 200
  echo "noise: no operating point"
  quit 1
end
set kelvin = "$&kelvin"
noise v(outp,outn) vsigp dec 20 1k 10g
setplot noise2
let vn_hold = 0
let vn_hold = onoise_total
if vn_hold <= 0
  echo "noise: the hold-phase noise analysis failed"
  quit 1
end
set vn_hold = "$&vn_hold"

alterparam network = 1
reset
noise v(outp,outn) vsigp dec 20 1k 10g
setplot noise4
let vn_sample = 0
let vn_sample = onoise_total
if vn_sample <= 0
  echo "noise: the sample-phase noise analysis failed"
  quit 1
end

set vn_sample = "$&vn_sample"

* kT/C of C1 and C3 on both sides, four units each at the corner's capacitance; gain 1 in range 1
ac lin 1 1meg 1meg
let csample = 4*mag(vcap#branch)/(2*pi*1e6)
if csample < 1e-12
  echo "noise: no capacitance read from the unit"
  quit 1
end
let ktc = 2*1.380649e-23*$kelvin/csample
let vn_hold = $vn_hold
let vn_sample = $vn_sample
let vn = sqrt(vn_hold^2 + vn_sample^2 + 2*ktc)
let vn_uv = vn*1e6
let hold_uv = vn_hold*1e6
let sample_uv = vn_sample*1e6
let ktc_uv = sqrt(2*ktc)*1e6
let csample_pf = csample*1e12
echo "hold-phase network $&hold_uv uV, sample-phase network $&sample_uv uV, kT/C $&ktc_uv uV at $&csample_pf pF"
echo "vn_uv = $&vn_uv"
.endc
.end
