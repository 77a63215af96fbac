first: full-scale input into the first held samples after a cold enable and after 100 us of power-down, in the range set by gain, drawn core extracted, other blocks as schematics with estimated wire loads
.include circuits/sh_top.spice

vdd vdd 0 {vdd}
xdut vdd 0 inp inn outp outn vcm iref clk en range ready sh_top
cloadp outp 0 1p
cloadn outn 0 1p

* cold enable from an operating point with enable low and the reference on, then power-down with the
* reference off; enable returns 10 ns after a falling clock edge, the latest phase for the synchroniser
vref vref 0 {vdd}
iiref vref iref pwl(0 10u 14.7u 10u 14.701u 0 115.0105u 0 115.0115u 10u)
vvcm vcms 0 0.9
rvcm vcms vcm 10

vclk clks 0 pulse(0 {vdd} 250n 1n 1n 249n 500n)
rclk clks clk 50
ven ens 0 pwl(0 0 200n 0 201n {vdd} 14.7u {vdd} 14.701u 0 115.0105u 0 115.0115u {vdd})
ren ens en 100
vrange ranges 0 {(gain-1)*vdd}
rrange ranges range 100

* full scale of one sign before power-down and of the other after it, so that each run holds both signs
.param sign = 1
.param fullscale={0.6/gain}
vd vd 0 pwl(0 {fullscale*sign} 50u {fullscale*sign} 50.001u {-fullscale*sign})
bsigp sigp 0 v=0.9+v(vd)/2
bsign sign 0 v=0.9-v(vd)/2
rinp sigp inp 1k
rinn sign inn 1k

.option klu

.control
save v(outp) v(outn) v(ready)
tran 2n 127.6u 0 50n
let vout = v(outp) - v(outn)

* the records end 23 and 21 periods after ready rises at tt, and the last sample of each is its settled value;
* the record fails if its last six held samples spread by more than 0.1 mV or if fewer than 20 periods
* separate the first marked sample from the settled one, since a slow tail would otherwise pass unseen
let tend = vector(2)
let tend[0] = 14.505e-6
let tend[1] = 127.505e-6
let tstart = vector(2)
let tstart[0] = 0.75e-6
let tstart[1] = 115.25e-6
let ton = vector(2)
let ton[0] = 0.201e-6
let ton[1] = 115.011e-6
let worst = vector(2)
let first = vector(2)
let marked = vector(2)
let tfirst = vector(2)
let drift = vector(2)
let periods = vector(2)

let record = 0
repeat 2
  let tsettled = tend[record]
  meas tran settled find vout at=$&tsettled

  * a sample counts where ready is high when it is read, 5 ns after the falling edge
  let worst[record] = 0
  let marked[record] = 0
  let first[record] = 0
  let tfirst[record] = 0
  let trise = tstart[record]
  while trise < tsettled
    let tread = trise + 255e-9
    meas tran flag find v(ready) at=$&tread
    if flag > 0.9
      let tsettle = trise + 200e-9
      meas tran held find vout at=$&tsettle
      let error = abs(held - settled)
      if error > worst[record]
        let worst[record] = error
      end
      if marked[record] = 0
        let first[record] = error
        let tfirst[record] = tread
      end
      let marked[record] = marked[record] + 1
    end
    let trise = trise + 0.5e-6
  end

  * spread of the last six held samples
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
  let periods[record] = (tsettled - tfirst[record])/0.5e-6
  let record = record + 1
end

let err_cold_mv = worst[0]*1000
let err_wake_mv = worst[1]*1000
let first_cold_mv = first[0]*1000
let first_wake_mv = first[1]*1000
let drift_cold_mv = drift[0]*1000
let drift_wake_mv = drift[1]*1000
let marked_cold = marked[0]
let marked_wake = marked[1]
let first_cold_us = (tfirst[0] - ton[0])*1e6
let first_wake_us = (tfirst[1] - ton[1])*1e6
let settled_periods = periods[0]
if periods[1] < settled_periods
  let settled_periods = periods[1]
end
let drift_mv = drift_cold_mv
if drift_wake_mv > drift_mv
  let drift_mv = drift_wake_mv
end
let err_mv = err_cold_mv
if err_wake_mv > err_mv
  let err_mv = err_wake_mv
end

* a record in which ready marks nothing, or that has not settled, fails the row
if marked_cold = 0
  let err_mv = 1000
end
if marked_wake = 0
  let err_mv = 1000
end
if drift_mv > 0.1
  let err_mv = 1000
end
if settled_periods < 19.99
  let err_mv = 1000
end
echo "err_mv = $&err_mv"
echo "err_cold_mv = $&err_cold_mv"
echo "err_wake_mv = $&err_wake_mv"
echo "first_cold_mv = $&first_cold_mv"
echo "first_wake_mv = $&first_wake_mv"
echo "drift_mv = $&drift_mv"
echo "drift_cold_mv = $&drift_cold_mv"
echo "drift_wake_mv = $&drift_wake_mv"
echo "settled_periods = $&settled_periods"
echo "marked_cold = $&marked_cold"
echo "marked_wake = $&marked_wake"
echo "first_cold_us = $&first_cold_us"
echo "first_wake_us = $&first_wake_us"
.endc
.end
