wake: enable after 100 us of power-down with the reference off, once after a supply ramp with enable low and once after a run with the input changed, drawn core extracted, other blocks as schematics with estimated wire loads
.include circuits/sh_top.spice

* supply ramp with enable low and the reference off
vsupply vdd 0 pwl(0 0 50n {vdd})
xdut vdd 0 inp inn outp outn vcm iref clk en range ready sh_top
cloadp outp 0 1p
cloadn outn 0 1p

* enable returns 10 ns after a falling clock edge, the latest phase for the synchroniser, first 100 us
* after the ramp and then 100 us after the run ends; the reference follows enable with a 100 ns ramp
iiref vdd iref pwl(0 0 100.5105u 0 100.6105u 10u 114.2u 10u 114.201u 0 214.5105u 0 214.6105u 10u)
vvcm vcms 0 0.9
rvcm vcms vcm 10

vclk clks 0 pulse(0 {vdd} 750n 1n 1n 249n 500n)
rclk clks clk 50
ven ens 0 pwl(0 0 100.5105u 0 100.5115u {vdd} 114.2u {vdd} 114.201u 0 214.5105u 0 214.5115u {vdd})
ren ens en 100
vrange ranges 0 0
rrange ranges range 100

vd vd 0 pwl(0 0.3 160u 0.3 160.001u -0.4)
bsigp sigp 0 v=0.9+v(vd)/2
bsign sign 0 v=0.9-v(vd)/2
rinp sigp inp 1k
rinn sign inn 1k

.option klu

.control
save v(clk) v(outp) v(outn) v(ready) v(en) v(xdut.vbp)
tran 2n 228.1u 0 50n
let vout = v(outp) - v(outn)

* each record: ready after enable, held samples from 3 us after enable against the settled sample
* 27 periods after enable; the record fails if its last six held samples spread by more than 0.1 mV
* or if fewer than 20 periods separate ready from the settled sample, since a slow tail would otherwise pass unseen
* ready_at starts far off, since a failed measure would keep the other record's time
let ton = vector(2)
let ton[0] = 100.5105e-6
let ton[1] = 214.5105e-6
let ready_time = vector(2)
let worst = vector(2)
let drift = vector(2)
let periods = vector(2)

let record = 0
repeat 2
  let tenable = ton[record]
  let ready_at = 1
  meas tran ready_at when v(ready)=0.9 rise=1 td=$&tenable
  let ready_time[record] = ready_at - tenable

  let tsettled = tenable + 13.495e-6
  meas tran settled find vout at=$&tsettled
  let worst[record] = 0
  let tread = tenable + 3.495e-6
  repeat 20
    meas tran held find vout at=$&tread
    let error = abs(held - settled)
    if error > worst[record]
      let worst[record] = error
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
  let drift[record] = high - low
  let periods[record] = (tsettled - ready_at)/0.5e-6
  let record = record + 1
end

let ready_ramp_us = ready_time[0]*1e6
let ready_run_us = ready_time[1]*1e6
let err_ramp_mv = worst[0]*1000
let err_run_mv = worst[1]*1000
let drift_ramp_mv = drift[0]*1000
let drift_run_mv = drift[1]*1000
let ready_us = ready_ramp_us
if ready_run_us > ready_us
  let ready_us = ready_run_us
end
let err_mv = err_ramp_mv
if err_run_mv > err_mv
  let err_mv = err_run_mv
end
let drift_mv = drift_ramp_mv
if drift_run_mv > drift_mv
  let drift_mv = drift_run_mv
end
let settled_periods = periods[0]
if periods[1] < settled_periods
  let settled_periods = periods[1]
end
if drift_mv > 0.1
  let err_mv = 1000
end
if settled_periods < 19.99
  let err_mv = 1000
end
echo "ready_us = $&ready_us"
echo "ready_ramp_us = $&ready_ramp_us"
echo "ready_run_us = $&ready_run_us"
echo "err_mv = $&err_mv"
echo "err_ramp_mv = $&err_ramp_mv"
echo "err_run_mv = $&err_run_mv"
echo "drift_mv = $&drift_mv"
echo "drift_ramp_mv = $&drift_ramp_mv"
echo "drift_run_mv = $&drift_run_mv"
echo "settled_periods = $&settled_periods"

let vbp = v(xdut.vbp)
let vclk = v(clk)
let ven = v(en)
let vready = v(ready)
set wr_singlescale
set wr_vecnames
wrdata wake.dat vclk ven vout vready vbp
.endc
.end
