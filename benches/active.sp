active: supply current while sampling at 2 MS/s in range 2, drawn core extracted, other blocks as schematics with estimated wire loads
.include circuits/sh_top.spice

vdd vdd 0 {vdd}
xdut vdd 0 inp inn outp outn vcm iref clk en range ready sh_top
cloadp outp 0 1p
cloadn outn 0 1p

vref vref 0 {vdd}
iiref vref iref dc 10u
vvcm vcms 0 0.9
rvcm vcms vcm 10

vclk clks 0 pulse(0 {vdd} 250n 1n 1n 249n 500n)
rclk clks clk 50
ven ens 0 pwl(0 0 200n 0 201n {vdd})
ren ens en 100
vrange ranges 0 {vdd}
rrange ranges range 100

vd vd 0 sin(0 0.275 906.25k)
bsigp sigp 0 v=0.9+v(vd)/2
bsign sign 0 v=0.9-v(vd)/2
rinp sigp inp 1k
rinn sign inn 1k

.option klu

.control
save i(vdd) v(vdd) v(ready) v(outp) v(outn)
tran 1n 7.1u 0 2n
let vout = v(outp) - v(outn)

* eight whole clock periods once ready
meas tran iavg avg i(vdd) from=3.0055u to=7.0055u
let idd_ua = -iavg*1e6

* a stage whose bias never starts draws less, so the current counts only with ready
* high and the held output following the 1.1 V peak-to-peak tone through the window
meas tran vsupply find v(vdd) at=1u
meas tran ready_min min v(ready) from=3.0055u to=7.0055u
meas tran vout_pp pp vout from=3.0055u to=7.0055u
let ready_low = ready_min lt 0.9*vsupply
let output_still = vout_pp lt 0.55
if ready_low
  echo "active: ready fell or never rose in the averaging window"
else
  if output_still
    echo "active: output moved $&vout_pp V peak to peak in the averaging window, not a running stage"
  else
    echo "idd_ua = $&idd_ua"
  end
end
meas tran ready_at when v(ready)=0.9 rise=1
let ready_us = ready_at*1e6
echo "ready_us = $&ready_us"
echo "ready_min_v = $&ready_min"
echo "vout_pp_v = $&vout_pp"
.endc
.end
