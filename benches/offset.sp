pre-amplifier and latch offset referred to VRES, with mismatch

* The mismatch section marks the deck as statistical. Each corner's own model sections replace it.
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt_mismatch

* The quantizer's top plates have no DC path; 100 TOhm on every node keeps the operating point solvable.
.option rshunt=1e14

* SUPPLIES AND REFERENCES
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
VCM cm_source 0 0.6
RCM cm_source vcm 50
VREFP refp_source 0 1.1
RREFP refp_source vrefp 50
VREFN refn_source 0 0.1
RREFN refn_source vrefn 50
VT1 trim1_source 0 {vddd}
VT0 trim0_source 0 0
RT1 trim1_source trim1 50
RT0 trim0_source trim0 50

* PRE-AMPLIFIER
* Its trip point is found by a DC sweep of VRES.
VRES res_source 0 0.6
RRES res_source vres 50
XBIAS vbn vdda 0 bias
XPRE vres vcm vqp vqn trim1 trim0 vbn vdda 0 preamplifier
CQP vqp 0 290f $ quantizer input
CQN vqn 0 290f $ quantizer input

* LATCH
* A second quantizer, with its own mismatch draw, converts a differential input set by its
* sources; the first decision's trip point is found by bisection over short transients.
VCOMMON common 0 {vdd-0.25}
VLATCH_P latch_p_source common 0
VLATCH_N common latch_n_source 0
RLATCH_P latch_p_source latch_p 1k
RLATCH_N latch_n_source latch_n 1k
VSMP smp_source 0 pwl(0 {vddd} 2n {vddd} 2.2n 0)
RSMP smp_source smp 50
XQUANT latch_p latch_n smp vrefp vrefn q3 q2 q1 q0 rdy vdda vddd 0 quantizer
CQ3 q3 0 5f
CQ2 q2 0 5f
CQ1 q1 0 5f
CQ0 q0 0 5f
CRDY rdy 0 5f

.control
* PRE-AMPLIFIER TRIP
* The output is near linear over the window, so 1 mV steps, interpolated, read the trip point
* and the gain as finer steps do.
dc VRES 0.57 0.63 1m
let output = v(vqp) - v(vqn)
meas dc pre_trip when output=0 cross=1
meas dc output_low find output at=0.595
meas dc output_high find output at=0.605
let pre = pre_trip - 0.6
let gain = (output_high - output_low) / 0.01
set pre_value = "$&pre"
set gain_value = "$&gain"

* LATCH TRIP
* The first decision sets Q3 when the input lies above -0.5 LSB_q, the mid-tread threshold.
* Six halvings of the 40 mV window leave 0.6 mV at the latch, 0.16 mV at VRES.
* Values live in control variables, since each transient opens a new plot.
set low = -0.024
set high = 0.016
repeat 6
  let middle = ($low + $high) / 2
  set middle_value = "$&middle"
  let half_difference = middle / 2
  alter VLATCH_P = $&half_difference
  alter VLATCH_N = $&half_difference
  * Q3 is read 12 ns after sampling ends. A conversion that has not raised RDY 1 ns before
  * then is run again and read 24 ns after, as a slow one always was.
  tran 0.1n 15n
  let threshold = 0.5 * v(vddd)[0]
  set threshold_value = "$&threshold"
  let ready = 1
  meas tran ready when v(rdy)=$threshold_value rise=1 td=2.2n > /dev/null
  if ready < 13n
    meas tran decision find v(q3) at=14n
  else
    tran 0.1n 27n
    meas tran decision find v(q3) at=26n
  end
  if decision > $threshold_value
    set high = "$middle_value"
  else
    set low = "$middle_value"
  end
end
let latch_offset = ($low + $high) / 2 + 3.90625e-3

let offset_mv = ($pre_value + latch_offset / $gain_value) * 1e3
let preamp_offset_mv = $pre_value * 1e3
let latch_offset_mv = latch_offset * 1e3
print offset_mv preamp_offset_mv latch_offset_mv
.endc

.end
