memory, settling, offset and leakage of the hold node, both step directions

* SUPPLIES AND REFERENCES
* The bench starts from zero with the supplies ramping in 10 ns and skips the operating point,
* which the floating hold node leaves to chance. The bias settles within 1.3 us.
vdda vdda 0 pwl(0 0 10n {vdd})
vddd vddd 0 pwl(0 0 10n {vddd})
vcm vcm_source 0 pwl(0 0 10n 0.6)
rcm vcm_source vcm 50
vrefp vrefp_source 0 pwl(0 0 10n 1.1)
rrefp vrefp_source vrefp 50
vrefn vrefn_source 0 pwl(0 0 10n 0.1)
rrefn vrefn_source vrefn 50

* INPUT AND CLOCK
* VIN sits at 0.5 V. Six clocks from 2010 ns update the DAC to 72, 56, 56, 40, 56 and 56, so
* the second and third update of each triple see different old residues, one above the new
* residue and one below. The clock then stops with the hold node tracking, VRES drifts for
* 16 clocks, and a 4 mV step of VIN gives the hold node's gain.
vin vin_source 0 pwl(0 0.5 3115n 0.5 3116n 0.504)
rin vin_source vin 1k
vclk clk_source 0 pulse(0 {vddd} 2009.9n 0.2n 0.2n 24.8n 50n 6)
rclk clk_source clk 50
vevt evt_source 0 {vddd}
revt evt_source evt 50

* CODES
* Each code changes 0.3 ns after the edge that applies it, as the logic's register does.
vd6 d6_source 0 pwl(0 {vddd} 2060.3n {vddd} 2060.4n 0)
vd5 d5_source 0 pwl(0 0 2060.3n 0 2060.4n {vddd})
vd4 d4_source 0 pwl(0 0 2060.3n 0 2060.4n {vddd} 2160.3n {vddd} 2160.4n 0 2210.3n 0 2210.4n {vddd})
vd3 d3_source 0 {vddd}
rd6 d6_source d6 50
rd5 d5_source d5 50
rd4 d4_source d4 50
rd3 d3_source d3 50
vd2 d2 0 0
vd1 d1 0 0
vd0 d0 0 0
vtrim1 gm_trim1 0 {vddd}
vtrim0 gm_trim0 0 0

* BLOCKS
xdac vin vcm vrefp vrefn vres d6 d5 d4 d3 d2 d1 d0 phi1 phi1e phi2 phi2e flip vddd 0 feedback_dac
xpre vres vcm vqp vqn gm_trim1 gm_trim0 vbn vdda 0 preamplifier
xbias vbn vdda 0 bias
xquant vqp vqn smp vrefp vrefn q3 q2 q1 q0 rdy vdda vddd 0 quantizer
xclock clk evt smp clkl phi1 phi1e phi2 phi2e flip vddd 0 clock_generator
cq3 q3 0 5f
cq2 q2 0 5f
cq1 q1 0 5f
cq0 q0 0 5f
crdy rdy 0 5f
cclkl clkl 0 20f

* UNIT PROBE
* A ramp of 1 V/us across a separate 64-unit bank gives half of C_S at the corner, from which the
* hold node's total capacitance and its leakage follow.
vprobe probe 0 pwl(0 0 2000n 0 3000n 1)
xprobe probe 0 dac_unit64

.tran 0.1n 3145n 0 0.5n uic

.control
run

* RESIDUES
meas tran residue1 find v(vres) at=2055n
meas tran residue2 find v(vres) at=2105n
meas tran residue3 find v(vres) at=2155n
meas tran residue4 find v(vres) at=2205n
meas tran residue5 find v(vres) at=2255n
meas tran residue6 find v(vres) at=2305n
meas tran vcm_held find v(vcm) at=2305n
meas tran vin_held find v(vin) at=2305n
meas tran vrefp_held find v(vrefp) at=2305n
meas tran vrefn_held find v(vrefn) at=2305n

* GAIN
meas tran before_step find v(vres) at=3114n
meas tran after_step find v(vres) at=3144n
meas tran vin_before find v(vin) at=3114n
meas tran vin_after find v(vin) at=3144n
let hold_gain = (after_step - before_step) / (vin_after - vin_before)

* MEMORY
let memory_down_pct = 100 * (residue3 - residue2) / (residue2 - residue1)
let memory_up_pct = 100 * (residue6 - residue5) / (residue5 - residue4)
if abs(memory_down_pct) >= abs(memory_up_pct)
  let memory_pct = memory_down_pct
else
  let memory_pct = memory_up_pct
end

* STATIC OFFSET
* o_H is the residue of the repeated code less its ideal value and less the memory of the old residue.
let lsb = (vrefp_held - vrefn_held) / 128
let ideal = hold_gain * (vin_held - vrefn_held - 56 * lsb)
let offset_down_mv = 1000 * (residue3 - vcm_held - ideal - memory_down_pct / 100 * (residue2 - vcm_held))
let offset_up_mv = 1000 * (residue6 - vcm_held - ideal - memory_up_pct / 100 * (residue5 - vcm_held))

* SETTLING
* Error of VRES 1 and 3 ns after PHI2E rises, against its value 45 ns after the edge, for the two
* updates whose residue moves by 16 LSB. tau is taken from the two errors.
meas tran track_down when v(phi2e)=0.6 rise=1 from=2060n
meas tran track_up when v(phi2e)=0.6 rise=1 from=2210n
let early_time = track_down + 1n
let late_time = track_down + 3n
meas tran early_down find v(vres) at=$&early_time
meas tran late_down find v(vres) at=$&late_time
let early_time = track_up + 1n
let late_time = track_up + 3n
meas tran early_up find v(vres) at=$&early_time
meas tran late_up find v(vres) at=$&late_time
meas tran ten_down find v(vres) at=2070n
meas tran ten_up find v(vres) at=2220n
* The errors are floored at 1 uV and their ratio at 1.01, because at ff VRES can settle into
* the drift by 3 ns and the logarithm would fail.
let ratio_down = (abs(early_down - residue2) + 1u) / (abs(late_down - residue2) + 1u)
let ratio_up = (abs(early_up - residue5) + 1u) / (abs(late_up - residue5) + 1u)
let ratio_down = ratio_down + (ratio_down lt 1.01) * (1.01 - ratio_down)
let ratio_up = ratio_up + (ratio_up lt 1.01) * (1.01 - ratio_up)
let tau_down_ns = 2 / ln(ratio_down)
let tau_up_ns = 2 / ln(ratio_up)
let settle_down_lsb = abs(ten_down - residue2) / hold_gain / lsb
let settle_up_lsb = abs(ten_up - residue5) / hold_gain / lsb

* LEAKAGE
* The clock stopped after the sixth edge. VRES drifts from 2310 to 3110 ns with the hold node
* tracking, 16 clocks. VBN still creeps here and moves VRES by about 5 uV, so below 10 pA this
* figure is only a sign. The leakage bench gives the drift against its row.
meas tran drift_start find v(vres) at=2310n
meas tran drift_end find v(vres) at=3110n
meas tran unit_current avg i(vprobe) from=2500n to=2900n
let c_hold = 2 * abs(unit_current) / 1e6 / hold_gain
let leakage_pa = 1e12 * c_hold * (drift_end - drift_start) / 800n
let drift_16_lsb = (drift_end - drift_start) / hold_gain / lsb

print memory_pct memory_down_pct memory_up_pct hold_gain offset_down_mv offset_up_mv
print tau_down_ns tau_up_ns settle_down_lsb settle_up_lsb leakage_pa drift_16_lsb
.endc
.end
