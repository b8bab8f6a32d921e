drift of the held residue between refreshes, clock stopped while tracking
.param refresh_clocks=16

* SUPPLIES AND REFERENCES
vdda vdda 0 pwl(0 0 10n {vdd})
vddd vddd 0 pwl(0 0 10n {vddd})
vcm vcm_source 0 pwl(0 0 10n 0.6)
rcm vcm_source vcm 50
vrefp vrefp_source 0 pwl(0 0 10n 1.1)
rrefp vrefp_source vrefp 50
vrefn vrefn_source 0 pwl(0 0 10n 0.1)
rrefn vrefn_source vrefn 50

* INPUT AND CLOCK
* VIN rests on level 64, so the residue is near zero. Two updates at 2710 and 2760 ns clear the
* charge left by the supply ramp. The clock then stays low with the hold node tracking. The window
* opens at 2.9 us because VBN still creeps by 0.6 mV until 2.5 us, which moves A1's gate charge
* and VRES by 20 uV, as much as 30 pA of leakage would over 16 clocks at tt. After the window a
* 4 mV step of VIN gives the hold node's gain.
.param window={refresh_clocks * 50n}
.param drift_start=2900n
.param drift_end={drift_start + window}
vin vin_source 0 pwl(0 0.6 {drift_end + 5n} 0.6 {drift_end + 6n} 0.604)
rin vin_source vin 1k
vclk clk_source 0 pulse(0 {vddd} 2709.9n 0.2n 0.2n 24.8n 50n 2)
rclk clk_source clk 50
vevt evt_source 0 {vddd}
revt evt_source evt 50
vd6 d6 0 {vddd}
vd5 d5 0 0
vd4 d4 0 0
vd3 d3 0 0
vd2 d2 0 0
vd1 d1 0 0
vd0 d0 0 0
vtrim1 gm_trim1 0 {vddd}
vtrim0 gm_trim0 0 0

* BLOCKS
xdac vin vcm vrefp vrefn vres d6 d5 d4 d3 d2 d1 d0 phi1 phi1e phi2 phi2e flip vddd 0 feedback_dac
xpre vres vcm vqp vqn gm_trim1 gm_trim0 vbn vdda 0 preamplifier
xbias vbn vdda 0 bias
xclock clk evt smp clkl phi1 phi1e phi2 phi2e flip vddd 0 clock_generator
cqp vqp 0 300f
cqn vqn 0 300f
csmp smp 0 50f
cclkl clkl 0 20f

* UNIT PROBE
* A ramp of 1 V/us across a separate 64-unit bank gives half of C_S at the corner.
vprobe probe 0 pwl(0 0 1000n 0 1400n 0.4)
xprobe probe 0 dac_unit64

.tran 0.2n {drift_end + 40n} 0 1n uic
.csparam drift_start={drift_start}
.csparam drift_end={drift_end}

.control
run
let step_time = drift_end + 35n
meas tran vres_start find v(vres) at=$&drift_start
meas tran vres_end find v(vres) at=$&drift_end
meas tran after_step find v(vres) at=$&step_time
meas tran vin_before find v(vin) at=$&drift_end
meas tran vin_after find v(vin) at=$&step_time
meas tran vrefp_held find v(vrefp) at=$&drift_start
meas tran vrefn_held find v(vrefn) at=$&drift_start
meas tran unit_current avg i(vprobe) from=1100n to=1300n

let lsb = (vrefp_held - vrefn_held) / 128
let hold_gain = (after_step - vres_end) / (vin_after - vin_before)
let c_hold = 2 * abs(unit_current) / 1e6 / hold_gain
let leakage_pa = 1e12 * c_hold * (vres_end - vres_start) / (drift_end - drift_start)
let hold_drift_lsb = abs(vres_end - vres_start) / hold_gain / lsb
print hold_drift_lsb leakage_pa hold_gain
.endc
.end
