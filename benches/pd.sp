pd: supply current in power-down with the clock running and the reference off, drawn core extracted, other blocks as schematics with estimated wire loads
.include circuits/sh_top.spice

vdd vdd 0 {vdd}
xdut vdd 0 inp inn outp outn vcm iref clk en range ready sh_top
cloadp outp 0 1p
cloadn outn 0 1p

vref vref 0 {vdd}
iiref vref iref pwl(0 10u 3.2u 10u 3.201u 0)
vvcm vcms 0 0.9
rvcm vcms vcm 10

vclk clks 0 pulse(0 {vdd} 250n 1n 1n 249n 500n)
rclk clks clk 50
ven ens 0 pwl(0 0 200n 0 201n {vdd} 3.2u {vdd} 3.201u 0)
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
save i(vdd)
tran 2n 23u 0 20n
* twenty whole clock periods, 10 us after entry
meas tran iavg avg i(vdd) from=13u to=23u
let idd_ua = -iavg*1e6
echo "idd_ua = $&idd_ua"
.endc
.end
