bias start-up after a VDDA ramp

.param ramp=10n
.param delay=1u

* SUPPLY RAMP
VSUPPLY supply 0 pwl(0 0 {delay} 0 {delay+ramp} {vdd})
RSUPPLY supply vdda 1

* BIAS WITH ITS LOAD
XBIAS vbn vdda 0 bias
XPRE vcm vcm vqp vqn 0 0 vbn vdda 0 preamplifier
VCM cm_source 0 0.6
RCM cm_source vcm 50
CQP vqp 0 290f $ quantizer input
CQN vqn 0 290f $ quantizer input

* MIRRORED TAIL MONITOR
VMONITOR vdda monitor 0
XMONITOR monitor vbn 0 0 sg13_lv_nmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ one tail unit

.tran 5n {delay+ramp+20u} 0 20n

.control
run
let tail = abs(i(VMONITOR))
let points = length(time)
let supply_final = v(vdda)[points-1]
let supply_top = 0.999*supply_final
meas tran ramp_end when v(vdda)=$&supply_top rise=1
let stop = time[points-1]
let start = stop - 2u
meas tran tail_settled avg tail from=$&start to=$&stop

* A generator that never started rests near zero current, which would look settled at once.
* Below 1 uA, against 2.8 to 4.5 uA per tail unit over the corners, it counts as never settled.
let window_us = (stop - ramp_end)*1e6

* LAST EXCURSION OUTSIDE 5 PERCENT
let outside = (abs(tail - tail_settled) gt 0.05*tail_settled) * (time gt ramp_end)
let last_outside = vecmax(outside*time)
let settle_us = 0
if last_outside > ramp_end
  let settle_us = (last_outside - ramp_end)*1e6
end
let bias_ua = tail_settled*1e6
if bias_ua < 1
  let settle_us = window_us
end
print settle_us bias_ua
.endc

.end
