start: supply ramp from 0 V with every node discharged, enable high and the reference on, drawn core extracted, other blocks as schematics with estimated wire loads
.include circuits/sh_top.spice

vsupply vdd 0 pwl(0 0 1u {vdd})
xdut vdd 0 inp inn outp outn vcm iref clk en range ready sh_top
cloadp outp 0 1p
cloadn outn 0 1p

vref vref 0 {vdd}
iiref vref iref dc 10u
vvcm vcms 0 0.9
rvcm vcms vcm 10

* clock and enable follow the ramping supply
vclkraw clkraw 0 pulse(0 1 250n 1n 1n 249n 500n)
bclk clks 0 v=v(vdd)*v(clkraw)
rclk clks clk 50
ben ens 0 v=v(vdd)
ren ens en 100
vrange ranges 0 0
rrange ranges range 100

vd vd 0 0.3
bsigp sigp 0 v=0.9+v(vd)/2
bsign sign 0 v=0.9-v(vd)/2
rinp sigp inp 1k
rinn sign inn 1k

.option klu

.control
save v(clk) v(ready) v(outp) v(outn) v(xdut.vbp) v(xdut.vcp) v(xdut.vcn) v(xdut.vbn) v(xdut.vbcm) v(xdut.vcmx)
tran 2n 16u 0 2n uic
let vclk = v(clk)
let vready = v(ready)
let vocm = (v(outp) + v(outn))/2
let vout = v(outp) - v(outn)
let vbp = v(xdut.vbp)
let vcp = v(xdut.vcp)
let vcn = v(xdut.vcn)
let vbn = v(xdut.vbn)
let vbcm = v(xdut.vbcm)
let vcmx = v(xdut.vcmx)
set wr_singlescale
set wr_vecnames
wrdata start.dat vclk vready vout vocm vbp vcp vcn vbn vbcm vcmx
.endc
.end
