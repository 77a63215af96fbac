overrange: 1.5 times full scale for one sample of each sign, then mid-scale, in the range set by gain, drawn core extracted, other blocks as schematics with estimated wire loads
.include circuits/sh_top.spice

.param gain = 1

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

* mid-scale, then scale times full scale sampled at 3.75 us and its negative at 6.75 us
.param scale = 1.5
.param overdrive={scale*0.6/gain}
vd vd 0 pwl(0 0
+ 3.625u 0 3.626u {overdrive} 4.125u {overdrive} 4.126u 0
+ 6.625u 0 6.626u {-overdrive} 7.125u {-overdrive} 7.126u 0)
bsigp sigp 0 v=0.9+v(vd)/2
bsign sign 0 v=0.9-v(vd)/2
rinp sigp inp 1k
rinn sign inn 1k

.option klu

.control
save v(clk) v(vd) v(outp) v(outn) v(range) v(ready)
tran 1n 9.6u 0 5n
let vclk = v(clk)
let vin = v(vd)
let vout = v(outp) - v(outn)
let vrange = v(range)
set wr_singlescale
set wr_vecnames
wrdata wave.dat vclk vin vout vrange
meas tran ready_at when v(ready)=0.9 rise=1
let ready_us = ready_at*1e6
echo "ready_us = $&ready_us"
.endc
.end
