.subckt abeam_delta VIN VCM VREFP VREFN VDDA VDDD VSS CLK RST_N GM_TRIM1 GM_TRIM0
+ D_OUT6 D_OUT5 D_OUT4 D_OUT3 D_OUT2 D_OUT1 D_OUT0 CNG UD DELTA2 DELTA1 DELTA0 SEARCH

* ANALOG BLOCKS
XDAC VIN VCM VREFP VREFN VRES D_OUT6 D_OUT5 D_OUT4 D_OUT3 D_OUT2 D_OUT1 D_OUT0
+ PHI1 PHI1E PHI2 PHI2E FLIP VDDD VSS feedback_dac
XPRE VRES VCM VQP VQN GM_TRIM1 GM_TRIM0 VBN VDDA VSS preamplifier
XBIAS VBN VDDA VSS bias
XQUANT VQP VQN SMP VREFP VREFN Q3 Q2 Q1 Q0 RDY VDDA VDDD VSS quantizer
XCLOCK CLK EVT SMP CLKL PHI1 PHI1E PHI2 PHI2E FLIP VDDD VSS clock_generator

* CONVERSION CONTROL
* The logic runs in Icarus through d_cosim. Bridges switch at half of VDDD and drive 0.1 ns edges.
* The input bridges have no band between their thresholds: a time point inside one gave the logic
* an unknown clock, so 0 to X and X to 1 counted as two rising edges.
ATOLOGIC [RST_N CLKL RDY Q3 Q2 Q1 Q0] [rst_n_d clk_d rdy_d q3_d q2_d q1_d q0_d] to_logic
AFROMLOGIC [search_d delta2_d delta1_d delta0_d ud_d cng_d evt_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d]
+ [SEARCH DELTA2 DELTA1 DELTA0 UD CNG EVT D_OUT6 D_OUT5 D_OUT4 D_OUT3 D_OUT2 D_OUT1 D_OUT0] from_logic
ACONTROL [rst_n_d clk_d rdy_d q3_d q2_d q1_d q0_d]
+ [search_d delta2_d delta1_d delta0_d ud_d cng_d evt_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d] conversion_control
.model to_logic adc_bridge in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=1e-12 fall_delay=1e-12
.model from_logic dac_bridge out_low=0 out_high={vddd} out_undef=0 input_load=1e-15 t_rise=0.1n t_fall=0.1n
.model conversion_control d_cosim simulation="ivlng" delay=100p sim_args=["$ROOT/build/rtl/conversion_control.vvp"]

* WIRE ESTIMATES
CW1 VQP VSS 10f $ wire estimate, pre-amplifier to quantizer
CW2 VQN VSS 10f $ wire estimate, pre-amplifier to quantizer
CW3 SMP VSS 15f $ wire estimate, clock generator to quantizer
CW4 PHI1 VSS 10f $ wire estimate, clock generator to DAC
CW5 PHI1E VSS 10f $ wire estimate
CW6 PHI2 VSS 10f $ wire estimate
CW7 PHI2E VSS 10f $ wire estimate
CW8 FLIP VSS 5f $ wire estimate
CW9 VBN VSS 20f $ wire estimate, bias to the pre-amplifier tails
CW10 EVT VSS 5f $ wire estimate
.ends abeam_delta
