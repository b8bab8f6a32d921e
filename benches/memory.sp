memory of the hold node: three updates, the last two with one code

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

* INPUT, CLOCK AND EVENTS
* VIN sits at 0.5 V. Updates at the edges of 2010, 2060 and 2110 ns take D = 72, then 56 twice,
* so the residue before the second update differs from the one before the third. A 4 mV step
* of VIN after the last update gives the hold node's gain without its offset.
vin vin_source 0 pwl(0 0.5 2135n 0.5 2136n 0.504)
rin vin_source vin 1k
vclk clk_source 0 pulse(0 {vddd} 2009.9n 0.2n 0.2n 24.8n 50n)
rclk clk_source clk 50
vevt evt_source 0 pwl(0 {vddd} 2130n {vddd} 2130.2n 0)
revt evt_source evt 50
vd6 d6_source 0 pwl(0 {vddd} 2060.3n {vddd} 2060.4n 0)
vd5 d5_source 0 pwl(0 0 2060.3n 0 2060.4n {vddd})
vd4 d4_source 0 pwl(0 0 2060.3n 0 2060.4n {vddd})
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

.tran 0.1n 2160n 0 0.5n uic

.control
run
meas tran residue1 find v(vres) at=2055n
meas tran residue2 find v(vres) at=2105n
meas tran residue3 find v(vres) at=2134n
meas tran stepped find v(vres) at=2159n
meas tran vin_before find v(vin) at=2134n
meas tran vin_after find v(vin) at=2159n
let m = (residue3 - residue2) / (residue2 - residue1)
let hold_gain = (stepped - residue3) / (vin_after - vin_before)
let memory_pct = 100 * m
print memory_pct hold_gain
.endc
.end
