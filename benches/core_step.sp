core_step: sh_core alone, full-scale output steps of both signs in range 2, phases and bias from the bench
.include circuits/sh_bias.spice

vdd vdd 0 {vdd}
xcore vdd 0 inp inn outp outn xp xn vcmfb vcm vcmx vbp vcp vcn vbn vbcm pd p1 p1b p1e p2 p2b p1r p1rb p2r res resb sh_core
cloadp outp 0 1p
cloadn outn 0 1p

* bias from its own block, fed by the reference current
vref vref 0 {vdd}
iiref vref iref dc 10u
vpd pds 0 0
rpd pds pd 1k
xbias vdd 0 iref pd vbp vcp vcn vbn vbcm vcmx pok sh_bias

vvcm vcms 0 0.9
rvcm vcms vcm 10

* phases at the generator's typical timing, 1 ns edges through 100 ohm
* clk rises at 250 ns: p1e falls 0.2 ns later, p1 1.2 ns after that, p2 rises 2.6 ns after p1
* clk falls at 500 ns: p2 falls 0.7 ns later, p1 and p1e rise 6.5 ns after that
vclk clk 0 pulse(0 {vdd} 250n 1n 1n 249n 500n)
rclk clk 0 1meg
vp1e p1es 0 pulse({vdd} 0 249.7n 1n 1n 256.1n 500n)
vp1 p1s 0 pulse({vdd} 0 250.9n 1n 1n 254.9n 500n)
vp1b p1bs 0 pulse(0 {vdd} 250.9n 1n 1n 254.9n 500n)
vp2 p2s 0 pulse(0 {vdd} 253.5n 1n 1n 246.2n 500n)
vp2b p2bs 0 pulse({vdd} 0 253.5n 1n 1n 246.2n 500n)
rp1e p1es p1e 100
rp1 p1s p1 100
rp1b p1bs p1b 100
rp2 p2s p2 100
rp2b p2bs p2b 100

* range 2: c1b follows p1 and p2
rp1r p1s p1r 100
rp1rb p1bs p1rb 100
rp2r p2s p2r 100

* reset for the first four periods, released at the start of p1
vres ress 0 pwl(0 {vdd} 2.0005u {vdd} 2.0015u 0)
vresb resbs 0 pwl(0 0 2.0005u 0 2.0015u {vdd})
rres ress res 100
rresb resbs resb 100

* 1.2 V differential output step up at 5 us, down at 7 us
vd vd 0 pwl(0 -0.3 4.875u -0.3 4.876u 0.3 6.875u 0.3 6.876u -0.3)
bsigp sigp 0 v=0.9+v(vd)/2
bsign sign 0 v=0.9-v(vd)/2
rinp sigp inp 1k
rinn sign inn 1k
vrange vrange 0 {vdd}
rrange vrange 0 1meg

.option klu

.control
save v(clk) v(vd) v(outp) v(outn) v(vrange)
tran 1n 9.1u 0 5n
let vclk = v(clk)
let vin = v(vd)
let vout = v(outp) - v(outn)
let vrange = v(vrange)
set wr_singlescale
set wr_vecnames
wrdata wave.dat vclk vin vout vrange
.endc
.end
