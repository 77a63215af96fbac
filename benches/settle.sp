settle: full-scale output steps of both signs in the range set by gain, drawn core extracted, other blocks as schematics with estimated wire loads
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
vrange ranges 0 {(gain-1)*vdd}
rrange ranges range 100

* 1.2 V differential output step up at 5 us, down at 7 us
.param fullscale={0.6/gain}
vd vd 0 pwl(0 {-fullscale} 4.875u {-fullscale} 4.876u {fullscale} 6.875u {fullscale} 6.876u {-fullscale})
bsigp sigp 0 v=0.9+v(vd)/2
bsign sign 0 v=0.9-v(vd)/2
rinp sigp inp 1k
rinn sign inn 1k

.option klu

.control
save v(clk) v(vd) v(outp) v(outn) v(range)
tran 1n 9.1u 0 5n
let vclk = v(clk)
let vin = v(vd)
let vout = v(outp) - v(outn)
let vrange = v(range)
set wr_singlescale
set wr_vecnames
wrdata wave.dat vclk vin vout vrange
.endc
.end
