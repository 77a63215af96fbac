func: whole sample-and-hold from reset through both ranges, drawn core extracted, other blocks as schematics with estimated wire loads
.include circuits/sh_top.spice

vdd vdd 0 {vdd}
xdut vdd 0 inp inn outp outn vcm iref clk en range ready sh_top
cloadp outp 0 1p
cloadn outn 0 1p

* reference current from its own supply
vref vref 0 {vdd}
iiref vref iref dc 10u

* common mode from the ADC
vvcm vcms 0 0.9
rvcm vcms vcm 10

* clock, enable and range through real source impedances
vclk clks 0 pulse(0 {vdd} 250n 1n 1n 249n 500n)
rclk clks clk 50
ven ens 0 pwl(0 0 200n 0 201n {vdd})
ren ens en 100
vrange ranges 0 pwl(0 0 7.875u 0 7.876u {vdd})
rrange ranges range 100

* differential input, one level a sample, changed in mid hold phase
vd vd 0 pwl(0 0
+ 3.375u 0 3.376u 0.6
+ 3.875u 0.6 3.876u -0.45
+ 4.375u -0.45 4.376u 0.3
+ 4.875u 0.3 4.876u -0.6
+ 5.375u -0.6 5.376u 0.15
+ 5.875u 0.15 5.876u 0.45
+ 6.375u 0.45 6.376u -0.15
+ 6.875u -0.15 6.876u -0.3
+ 7.375u -0.3 7.376u 0
+ 7.875u 0 7.876u 0.3
+ 8.375u 0.3 8.376u -0.225
+ 8.875u -0.225 8.876u 0.15
+ 9.375u 0.15 9.376u -0.3
+ 9.875u -0.3 9.876u 0.075
+ 10.375u 0.075 10.376u 0.225
+ 10.875u 0.225 10.876u -0.075
+ 11.375u -0.075 11.376u -0.15
+ 11.875u -0.15 11.876u 0)
bsigp sigp 0 v=0.9+v(vd)/2
bsign sign 0 v=0.9-v(vd)/2
rinp sigp inp 1k
rinn sign inn 1k

.option klu

.control
save v(clk) v(vd) v(outp) v(outn) v(range) v(ready) v(vcm)
tran 1n 12.6u 0 5n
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

* output common mode of every held sample that ready marks, read 5 ns after each falling clock edge
* a record in which ready marks nothing fails the row
let vcmout = (v(outp) + v(outn))/2 - v(vcm)
let worst = 0
let marked = 0
let tread = 0.505e-6
repeat 25
  meas tran flag find v(ready) at=$&tread
  if flag > 0.9
    meas tran cm find vcmout at=$&tread
    if abs(cm) > worst
      let worst = abs(cm)
    end
    let marked = marked + 1
  end
  let tread = tread + 0.5e-6
end
let cm_mv = worst*1000
if marked = 0
  let cm_mv = 1000
end
echo "cm_mv = $&cm_mv"
echo "cm_marked = $&marked"
.endc
.end
