largest carry of the feedback DAC and memory of the hold node, for mismatch samples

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
* VIN rests on level 64. Five clocks from 1510 ns, after the bias has settled, update the DAC to
* 40, 64, 64, 63 and 63. The step from 40 gives the memory, and the repeated codes on either side
* of the carry give its step without memory. A 4 mV step of VIN then gives the hold node's gain.
* The step is 24 LSB because the switches of the two C_H2 orientations are separate mismatch
* draws, and their offsets alternate from one update to the next.
vin vin_source 0 pwl(0 0.6 1765n 0.6 1766n 0.604)
rin vin_source vin 1k
vclk clk_source 0 pulse(0 {vddd} 1509.9n 0.2n 0.2n 24.8n 50n 5)
rclk clk_source clk 50
vevt evt_source 0 {vddd}
revt evt_source evt 50

* CODES
* Each code changes 0.3 ns after the edge that applies it.
vd6 d6_source 0 pwl(0 0 1560.3n 0 1560.4n {vddd} 1660.3n {vddd} 1660.4n 0)
vd5 d5_source 0 pwl(0 {vddd} 1560.3n {vddd} 1560.4n 0 1660.3n 0 1660.4n {vddd})
vd4 d4_source 0 pwl(0 0 1660.3n 0 1660.4n {vddd})
rd6 d6_source d6 50
rd5 d5_source d5 50
rd4 d4_source d4 50
rd3 d5_source d3 50
rd2 d4_source d2 50
rd1 d4_source d1 50
rd0 d4_source d0 50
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

.tran 0.1n 1800n 0 0.5n uic

.control
run
meas tran residue1 find v(vres) at=1555n
meas tran residue2 find v(vres) at=1605n
meas tran residue3 find v(vres) at=1655n
meas tran residue5 find v(vres) at=1755n
meas tran after_step find v(vres) at=1795n
meas tran vin_before find v(vin) at=1755n
meas tran vin_after find v(vin) at=1795n
meas tran vrefp_held find v(vrefp) at=1755n
meas tran vrefn_held find v(vrefn) at=1755n

let lsb = (vrefp_held - vrefn_held) / 128
let hold_gain = (after_step - residue5) / (vin_after - vin_before)
let memory_pct = 100 * (residue3 - residue2) / (residue2 - residue1)
let carry_dnl_lsb = (residue5 - residue3) / (hold_gain * lsb) - 1
print carry_dnl_lsb memory_pct hold_gain
.endc
.end
