ratio: gain of each range and range-1 offset from held samples, drawn core extracted, other blocks as schematics with estimated wire loads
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
vrange ranges 0 pwl(0 0 6.375u 0 6.376u {vdd})
rrange ranges range 100

* two samples a level: +-0.25 V and 0 in range 1, +-0.125 V in range 2
vd vd 0 pwl(0 0.25
+ 4.375u 0.25 4.376u -0.25
+ 5.375u -0.25 5.376u 0
+ 6.375u 0 6.376u 0.125
+ 7.375u 0.125 7.376u -0.125)
bsigp sigp 0 v=0.9+v(vd)/2
bsign sign 0 v=0.9-v(vd)/2
rinp sigp inp 1k
rinn sign inn 1k

.option klu

.control
save v(clk) v(outp) v(outn)
tran 1n 8.6u 0 5n
let vout = v(outp) - v(outn)

* held samples 5 ns after the clock falls
meas tran hi1 find vout at=4.5055u
meas tran lo1 find vout at=5.5055u
meas tran zero1 find vout at=6.5055u
meas tran hi2 find vout at=7.5055u
meas tran lo2 find vout at=8.5055u
let gain1 = (hi1 - lo1)/0.5
let gain2 = (hi2 - lo2)/0.25
let gain_ratio = gain2/gain1
let offset_mv = zero1*1000
echo "gain1 = $&gain1"
echo "gain2 = $&gain2"
echo "gain_ratio = $&gain_ratio"
echo "offset_mv = $&offset_mv"
.endc
.end
