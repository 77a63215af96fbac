wake: 100 us of power-down with the reference off and the input changed, then enable, drawn core extracted, other blocks as schematics with estimated wire loads
.include circuits/sh_top.spice

vdd vdd 0 {vdd}
xdut vdd 0 inp inn outp outn vcm iref clk en range ready sh_top
cloadp outp 0 1p
cloadn outn 0 1p

* reference off with enable; enable returns 10 ns after a falling clock edge, the latest phase for the synchroniser
vref vref 0 {vdd}
iiref vref iref pwl(0 10u 5.2u 10u 5.201u 0 105.5105u 0 105.5115u 10u)
vvcm vcms 0 0.9
rvcm vcms vcm 10

vclk clks 0 pulse(0 {vdd} 250n 1n 1n 249n 500n)
rclk clks clk 50
ven ens 0 pwl(0 0 200n 0 201n {vdd} 5.2u {vdd} 5.201u 0 105.5105u 0 105.5115u {vdd})
ren ens en 100
vrange ranges 0 0
rrange ranges range 100

vd vd 0 pwl(0 0.3 50u 0.3 50.001u -0.4)
bsigp sigp 0 v=0.9+v(vd)/2
bsign sign 0 v=0.9-v(vd)/2
rinp sigp inp 1k
rinn sign inn 1k

.option klu

.control
save v(clk) v(outp) v(outn) v(ready) v(en)
tran 2n 118.1u 0 50n
let vout = v(outp) - v(outn)

meas tran ready_at when v(ready)=0.9 rise=2
let ready_us = (ready_at - 105.511e-6)*1e6
echo "ready_us = $&ready_us"

* held samples from 3 us after enable against the settled sample 21 periods after ready at tt;
* the run fails if the last six held samples spread by more than 0.1 mV or if fewer than 20 periods
* separate ready from the settled sample, since a slow tail would otherwise pass unseen
let tsettled = 118.0055e-6
meas tran settled find vout at=$&tsettled
let worst = 0
let tread = 109.0055e-6
repeat 18
  meas tran held find vout at=$&tread
  let error = abs(held - settled)
  if error > worst
    let worst = error
  end
  let tread = tread + 0.5e-6
end

let low = settled
let high = settled
let tread = tsettled - 2.5e-6
repeat 5
  meas tran held find vout at=$&tread
  if held < low
    let low = held
  end
  if held > high
    let high = held
  end
  let tread = tread + 0.5e-6
end
let drift_mv = (high - low)*1000
let settled_periods = (tsettled - ready_at)/0.5e-6

let err_mv = worst*1000
if drift_mv > 0.1
  let err_mv = 1000
end
if settled_periods < 19.99
  let err_mv = 1000
end
echo "err_mv = $&err_mv"
echo "drift_mv = $&drift_mv"
echo "settled_periods = $&settled_periods"

* waveforms for the datasheet
let vclk = v(clk)
let ven = v(en)
let vready = v(ready)
set wr_singlescale
set wr_vecnames
wrdata wake.dat vclk ven vout vready
.endc
.end
