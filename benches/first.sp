first: full-scale input into the first held samples after a cold enable and after 100 us of power-down, drawn core extracted, other blocks as schematics with estimated wire loads
.include circuits/sh_top.spice

.param sign = 1

vdd vdd 0 {vdd}
xdut vdd 0 inp inn outp outn vcm iref clk en range ready sh_top
cloadp outp 0 1p
cloadn outn 0 1p

* cold enable from an operating point with enable low and the reference on, then power-down with the
* reference off; enable returns 10 ns after a falling clock edge, the latest phase for the synchroniser
vref vref 0 {vdd}
iiref vref iref pwl(0 10u 7.2u 10u 7.201u 0 107.5105u 0 107.5115u 10u)
vvcm vcms 0 0.9
rvcm vcms vcm 10

vclk clks 0 pulse(0 {vdd} 250n 1n 1n 249n 500n)
rclk clks clk 50
ven ens 0 pwl(0 0 200n 0 201n {vdd} 7.2u {vdd} 7.201u 0 107.5105u 0 107.5115u {vdd})
ren ens en 100
vrange ranges 0 0
rrange ranges range 100

* full scale of one sign before power-down and of the other after it
vd vd 0 pwl(0 {0.6*sign} 50u {0.6*sign} 50.001u {-0.6*sign})
bsigp sigp 0 v=0.9+v(vd)/2
bsign sign 0 v=0.9-v(vd)/2
rinp sigp inp 1k
rinn sign inn 1k

.option klu

.control
save v(outp) v(outn) v(ready)
tran 2n 112.6u 0 50n
let vout = v(outp) - v(outn)

* every hold phase of each record, from the first rising clock edge after enable
* a sample counts where ready is high when it is read, 5 ns after the falling edge
* the last sample before power-down and the last of the record are the settled values
let worst = 0
let marked_cold = 0
let marked_wake = 0
let first_cold = 0
let first_wake = 0

meas tran settled find vout at=7.005u
let trise = 0.75e-6
repeat 13
  let tread = trise + 255e-9
  meas tran flag find v(ready) at=$&tread
  if flag > 0.9
    let tsettle = trise + 200e-9
    meas tran held find vout at=$&tsettle
    let error = abs(held - settled)
    if error > worst
      let worst = error
    end
    if marked_cold = 0
      let first_cold = tread
    end
    let marked_cold = marked_cold + 1
  end
  let trise = trise + 0.5e-6
end

let worst_cold = worst
let worst = 0

meas tran settled find vout at=112.505u
let trise = 107.75e-6
repeat 10
  let tread = trise + 255e-9
  meas tran flag find v(ready) at=$&tread
  if flag > 0.9
    let tsettle = trise + 200e-9
    meas tran held find vout at=$&tsettle
    let error = abs(held - settled)
    if error > worst
      let worst = error
    end
    if marked_wake = 0
      let first_wake = tread
    end
    let marked_wake = marked_wake + 1
  end
  let trise = trise + 0.5e-6
end

* a record in which ready marks nothing has no settled value, and fails the row
let err_cold_mv = worst_cold*1000
let err_wake_mv = worst*1000
let err_mv = err_cold_mv
if err_wake_mv > err_mv
  let err_mv = err_wake_mv
end
if marked_cold = 0
  let err_mv = 1000
end
if marked_wake = 0
  let err_mv = 1000
end
let first_cold_us = (first_cold - 0.201e-6)*1e6
let first_wake_us = (first_wake - 107.511e-6)*1e6
echo "err_mv = $&err_mv"
echo "err_cold_mv = $&err_cold_mv"
echo "err_wake_mv = $&err_wake_mv"
echo "marked_cold = $&marked_cold"
echo "marked_wake = $&marked_wake"
echo "first_cold_us = $&first_cold_us"
echo "first_wake_us = $&first_wake_us"
.endc
.end
