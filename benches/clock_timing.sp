clock_generator timing: updates at edges 1, 2 and 4, none at edges 0, 3 and 5

* SUPPLY
vddd vddd 0 {vddd}

* CLOCK AND EVENT
vclk clk_source 0 pulse(0 {vddd} 10n 0.2n 0.2n 24.8n 50n)
rclk clk_source clk 50
vevt evt_source 0 pwl(0 0 12n 0 12.2n {vddd} 112n {vddd} 112.2n 0 162n 0 162.2n {vddd} 212n {vddd} 212.2n 0)
revt evt_source evt 50

* CLOCK GENERATOR WITH ITS LOADS
xdut clk evt smp clkl phi1 phi1e phi2 phi2e flip vddd 0 clock_generator
csmp smp 0 40f
cclkl clkl 0 20f
cphi1 phi1 0 20f
cphi1e phi1e 0 20f
cphi2 phi2 0 20f
cphi2e phi2e 0 20f
cflip flip 0 10f
cwire_phi1 phi1 0 5f $ wire estimate
cwire_phi1e phi1e 0 5f $ wire estimate
cwire_phi2 phi2 0 5f $ wire estimate
cwire_phi2e phi2e 0 5f $ wire estimate
cwire_smp smp 0 5f $ wire estimate

.tran 50p 270n

.control
set num_threads=1
save clk smp clkl phi1 phi1e phi2 phi2e flip vddd xdut.clock_n
run
let half = v(vddd)[0]/2

* EDGES OF THE THREE UPDATES
let edge = vector(3)
let phi1_rise = vector(3)
let phi1_fall = vector(3)
let phi1e_fall = vector(3)
let phi2_fall = vector(3)
let phi2_rise = vector(3)
let phi2e_fall = vector(3)
let phi2e_rise = vector(3)
let clock_edge = vector(3)
let clock_edge[0] = 2
let clock_edge[1] = 3
let clock_edge[2] = 5
let k = 0
while k < 3
  let n = clock_edge[k]
  let m = k + 1
  meas tran t_edge when v(clk)=$&half rise=$&n > /dev/null
  meas tran t_phi1_rise when v(phi1)=$&half rise=$&m > /dev/null
  meas tran t_phi1_fall when v(phi1)=$&half fall=$&m > /dev/null
  meas tran t_phi1e_fall when v(phi1e)=$&half fall=$&m > /dev/null
  meas tran t_phi2_fall when v(phi2)=$&half fall=$&m > /dev/null
  meas tran t_phi2_rise when v(phi2)=$&half rise=$&m > /dev/null
  meas tran t_phi2e_fall when v(phi2e)=$&half fall=$&m > /dev/null
  meas tran t_phi2e_rise when v(phi2e)=$&half rise=$&m > /dev/null
  let edge[k] = t_edge
  let phi1_rise[k] = t_phi1_rise - t_edge
  let phi1_fall[k] = t_phi1_fall - t_edge
  let phi1e_fall[k] = t_phi1e_fall - t_edge
  let phi2_fall[k] = t_phi2_fall - t_edge
  let phi2_rise[k] = t_phi2_rise - t_edge
  let phi2e_fall[k] = t_phi2e_fall - t_edge
  let phi2e_rise[k] = t_phi2e_rise - t_edge
  let k = k + 1
end

* PULSE COUNTS OVER ALL SIX EDGES
let points = length(v(phi1))
let phi1_high = v(phi1) gt half
let flip_high = v(flip) gt half
let phi1_step = phi1_high[1,points-1] - phi1_high[0,points-2]
let flip_step = flip_high[1,points-1] - flip_high[0,points-2]
let phi1_pulses = mean(phi1_step gt 0.5)*(points-1)
let flip_toggles = mean(abs(flip_step) gt 0.5)*(points-1)
let phi1e_high = v(phi1e) gt half
let phi2_high = v(phi2) gt half
let phi2e_high = v(phi2e) gt half
let phi1e_step = phi1e_high[1,points-1] - phi1e_high[0,points-2]
let phi2_step = phi2_high[1,points-1] - phi2_high[0,points-2]
let phi2e_step = phi2e_high[1,points-1] - phi2e_high[0,points-2]
let phi1e_pulses = mean(phi1e_step gt 0.5)*(points-1)
let phi2_pulses = mean(phi2_step lt -0.5)*(points-1)
let phi2e_pulses = mean(phi2e_step lt -0.5)*(points-1)

* FIGURES
* The event latch closes when clock_n falls.
meas tran t_smp trig v(clk) val=$&half rise=2 targ v(smp) val=$&half rise=2 > /dev/null
meas tran t_clkl trig v(clk) val=$&half rise=2 targ v(clkl) val=$&half rise=2 > /dev/null
meas tran t_capture trig v(xdut.clock_n) val=$&half fall=2 targ v(clkl) val=$&half rise=2 > /dev/null
let phi1_rise_ns = 1e9*vecmin(phi1_rise)
let phi1_end_ns = 1e9*vecmin(phi1_fall)
let phi1_width_ns = 1e9*vecmin(phi1_fall - phi1_rise)
let phi2_rise_ns = 1e9*vecmax(phi2_rise)
let phi2e_rise_ns = 1e9*vecmax(phi2e_rise)
let nonoverlap_ns = 1e9*min(vecmin(phi1_rise - phi2_fall), vecmin(phi2_rise - phi1_fall))
let phi2e_nonoverlap_ns = 1e9*vecmin(phi2e_rise - phi1_fall)
let phi2e_lead_ns = 1e9*vecmin(phi2_fall - phi2e_fall)
let phi1e_lead_ns = 1e9*vecmin(phi1_fall - phi1e_fall)
let smp_delay_ns = 1e9*t_smp
let clkl_delay_ns = 1e9*t_clkl
let clkl_after_capture_ns = 1e9*t_capture
echo phi1_rise_ns = $&phi1_rise_ns
echo phi1_end_ns = $&phi1_end_ns
echo phi1_width_ns = $&phi1_width_ns
echo phi2_rise_ns = $&phi2_rise_ns
echo phi2e_rise_ns = $&phi2e_rise_ns
echo nonoverlap_ns = $&nonoverlap_ns
echo phi2e_nonoverlap_ns = $&phi2e_nonoverlap_ns
echo phi2e_lead_ns = $&phi2e_lead_ns
echo phi1e_lead_ns = $&phi1e_lead_ns
echo smp_delay_ns = $&smp_delay_ns
echo clkl_delay_ns = $&clkl_delay_ns
echo clkl_after_capture_ns = $&clkl_after_capture_ns
echo phi1_pulses = $&phi1_pulses
echo phi1e_pulses = $&phi1e_pulses
echo phi2_pulses = $&phi2_pulses
echo phi2e_pulses = $&phi2e_pulses
echo flip_toggles = $&flip_toggles
.endc
.end
