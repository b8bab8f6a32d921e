preamplifier gain, bandwidth, group delay and settling with the quantizer load

.param bit1=0 bit0=0 step=9.8m

* SUPPLIES AND REFERENCES
VDDA vdda 0 {vdd}
VCM cm_source 0 0.6
RCM cm_source vcm 50
VT1 trim1_source 0 {vddd*bit1}
VT0 trim0_source 0 {vddd*bit0}
RT1 trim1_source trim1 50
RT0 trim0_source trim0 50

* RESIDUE SOURCE
VRES res_source 0 dc 0.6 ac 1 pulse({0.6-step/2} {0.6+step/2} 10n 0.2n 0.2n 100n 200n)
RRES res_source vres 50

* DEVICE UNDER TEST
XBIAS vbn vdda 0 bias
XDUT vres vcm vqp vqn trim1 trim0 vbn vdda 0 preamplifier

* QUANTIZER STAND-IN
XCP vqp 0 cap_cmim w=13.55u l=13.55u $ 278 fF, the 128 units of 1.15 um in one plate
XCN vqn 0 cap_cmim w=13.55u l=13.55u
CSP vqp 0 10f $ switch and latch parasitics
CSN vqn 0 10f

* HOLD NODE COPY FOR SUPPLY COUPLING
VDDR vddr 0 dc {vdd} ac 1
XBIASR vbnr vddr 0 bias
XDUTR hold vcm vqpr vqnr trim1 trim0 vbnr vddr 0 preamplifier
CHOLD hold 0 1.11p $ hold node
RHOLD vcm hold 1g $ sets the DC level of the floating node only
XCPR vqpr 0 cap_cmim w=13.55u l=13.55u
XCNR vqnr 0 cap_cmim w=13.55u l=13.55u

.control
set wr_singlescale
let code = 0
while code < 4
  let b1 = floor(code/2)
  let b0 = code - 2*b1
  alterparam bit1 = $&b1
  alterparam bit0 = $&b0
  reset
  ac dec 40 1k 10g
  let h = v(vqp) - v(vqn)
  let hm = mag(h)
  meas ac gain_code$&code find hm at=1k
  let half = gain_code$&code/sqrt(2)
  meas ac bandwidth_code$&code when hm=half fall=1
  let bw_mhz_code$&code = bandwidth_code$&code/1e6
  print bw_mhz_code$&code
  if code = 2
    let phase = cph(h)
    let delay = -deriv(phase)/(2*pi)
    meas ac delay_1m find delay at=1e6
    let group_delay_ns = delay_1m*1e9
    let stage1 = mag(v(xdut.o1p) - v(xdut.o1n))
    let stage2 = hm/stage1
    meas ac stage1_lf find stage1 at=1k
    meas ac stage2_lf find stage2 at=1k
    let stage1_half = stage1_lf/sqrt(2)
    let stage2_half = stage2_lf/sqrt(2)
    meas ac pole_a1 when stage1=stage1_half fall=1
    meas ac pole_a2 when stage2=stage2_half fall=1
    let pole_a1_mhz = pole_a1/1e6
    let pole_a2_mhz = pole_a2/1e6
    let cap = imag(-i(VRES)/v(vres))/(2*pi*frequency)
    meas ac cin find cap at=1e6
    let cin_ff = cin*1e15
    let coupling = mag(v(hold))*1.11e-12
    meas ac ripple find coupling at=1e6
    let ripple_coupling_ff = ripple*1e15
    print group_delay_ns pole_a1_mhz pole_a2_mhz cin_ff ripple_coupling_ff
  end
  let code = code + 1
end

alterparam bit1 = 1
alterparam bit0 = 0
reset
tran 20p 60n
let out = v(vqp) - v(vqn)
meas tran out_start avg out from=8n to=9.9n
meas tran out_final avg out from=55n to=60n
let error = abs(out - out_final)/abs(out_final - out_start)
meas tran settled when error=0.01 fall=last
let settle_ns = (settled - 10n)*1e9
let supply_power = -i(VDDA)*v(vdda)
meas tran supply_current avg i(VDDA) from=40n to=60n
meas tran supply_power_avg avg supply_power from=40n to=60n
let supply_ua = -supply_current*1e6
let power_uw = supply_power_avg*1e6
print settle_ns supply_ua power_uw
.endc

.end
