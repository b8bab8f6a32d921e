conversion_control through d_cosim: search onto 93, then steps of +3, -4, 0 and +5

.model cc d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/conversion_control.vvp"] delay=100p
.model to_logic adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p
.model to_analog dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} input_load=1f t_rise=0.1n t_fall=0.1n

* SUPPLY
vddd vddd 0 {vddd}

* CLOCK, RESET AND READY
vclk clk_source 0 pulse(0 {vddd} 20n 0.2n 0.2n 24.8n 50n)
rclk clk_source clk 50
vrst rst_source 0 pwl(0 0 95n 0 95.2n {vddd})
rrst rst_source rst_n 50
vrdy rdy_source 0 {vddd}
rrdy rdy_source rdy 50

* QUANTIZER CODE
vq3 q3_source 0 pwl(0 {vddd} 245n {vddd} 245.2n 0 295n 0 295.2n {vddd} 445n {vddd} 445.2n 0 495n 0 495.2n {vddd} 595n {vddd} 595.2n 0 645n 0 645.2n {vddd})
vq2 q2_source 0 pwl(0 0 245n 0 245.2n {vddd} 295n {vddd} 295.2n 0 445n 0 445.2n {vddd} 495n {vddd} 495.2n 0 595n 0 595.2n {vddd} 645n {vddd} 645.2n 0 695n 0 695.2n {vddd})
vq1 q1_source 0 pwl(0 0 245n 0 245.2n {vddd} 295n {vddd} 295.2n 0 445n 0 445.2n {vddd} 495n {vddd} 495.2n 0 545n 0 545.2n {vddd} 595n {vddd} 595.2n 0)
vq0 q0_source 0 pwl(0 0 245n 0 245.2n {vddd} 295n {vddd} 295.2n 0 445n 0 445.2n {vddd} 495n {vddd} 495.2n 0 545n 0 545.2n {vddd} 595n {vddd} 595.2n 0 695n 0 695.2n {vddd})
rq3 q3_source q3 50
rq2 q2_source q2 50
rq1 q1_source q1 50
rq0 q0_source q0 50

* INPUT PIN LOADS
cclk clk 0 5f
crst rst_n 0 5f
crdy rdy 0 5f
cq3 q3 0 5f
cq2 q2 0 5f
cq1 q1 0 5f
cq0 q0 0 5f

* LOGIC
ain [rst_n clk rdy q3 q2 q1 q0] [rst_n_l clk_l rdy_l q3_l q2_l q1_l q0_l] to_logic
acontrol [rst_n_l clk_l rdy_l q3_l q2_l q1_l q0_l] [search_l delta2_l delta1_l delta0_l ud_l cng_l evt_l d6_l d5_l d4_l d3_l d2_l d1_l d0_l] cc
aout [search_l delta2_l delta1_l delta0_l ud_l cng_l evt_l d6_l d5_l d4_l d3_l d2_l d1_l d0_l] [search delta2 delta1 delta0 ud cng evt d6 d5 d4 d3 d2 d1 d0] to_analog

* OUTPUT LOADS
cd6 d6 0 5f
cd5 d5 0 5f
cd4 d4 0 5f
cd3 d3 0 5f
cd2 d2 0 5f
cd1 d1 0 5f
cd0 d0 0 5f
cevt evt 0 5f

.tran 20p 760n

.control
set num_threads=1
save clk rst_n search evt cng ud delta2 delta1 delta0 d6 d5 d4 d3 d2 d1 d0 vddd
run

* CODE AND STEP FROM THE OUTPUT PINS
let half = v(vddd)[0]/2
let code = 64*(v(d6) gt half) + 32*(v(d5) gt half) + 16*(v(d4) gt half) + 8*(v(d3) gt half) + 4*(v(d2) gt half) + 2*(v(d1) gt half) + (v(d0) gt half)
let step = 4*(v(delta2) gt half) + 2*(v(delta1) gt half) + (v(delta0) gt half)
let up = v(ud) gt half
let change = v(cng) gt half

* FIGURES
meas tran search_fall when v(search)=$&half fall=1 > /dev/null
meas tran dout_delay trig v(clk) val=$&half rise=12 targ v(d0) val=$&half td=570n cross=1 > /dev/null
meas tran code_after_search find code at=545n
meas tran code_final find code at=755n
meas tran step_last find step at=755n
meas tran up_last find up at=755n
meas tran change_idle find change at=705n
let search_clocks = ceil((search_fall - 95.2n)/50n)
let dout_delay_ns = dout_delay*1e9
echo search_clocks = $&search_clocks
echo dout_delay_ns = $&dout_delay_ns
.endc
.end
