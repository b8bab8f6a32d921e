.subckt clock_generator CLK EVT SMP CLKL PHI1 PHI1E PHI2 PHI2E FLIP VDDD VSS

* CLOCK BUFFERS
xclock_p clock_n CLK VDDD VDDD sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; drives the sample buffer, the timer and the latch
xclock_n clock_n CLK VSS VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; fast fall, it closes the event latch
xsample_p SMP clock_n VDDD VDDD sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u ; 45 fF of sampling switches with edges near 60 ps
xsample_n SMP clock_n VSS VSS sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u ; matches the PMOS edge
xlogic_p logic_slow clock_n VDDD VDDD sg13_lv_pmos w=0.3u l=0.6u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak, so CLKL rises 0.2 ns after the latch closes at ff
xlogic_n logic_slow clock_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; falling edge is not timed
* The slow edge is squared up twice, so the logic's clock input sees one clean crossing.
xlogic_b_p logic_b logic_slow VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; minimum inverter pair
xlogic_b_n logic_b logic_slow VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; half the PMOS
xclkl_p CLKL logic_b VDDD VDDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u ; 60 ps edge into the logic's clock input
xclkl_n CLKL logic_b VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; half the PMOS

* EVENT LATCH
* The update node holds EVT on its gate load while CLK is high, so EVT may change once CLKL has risen.
xlatch_n update clock_n EVT VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; small, little charge kicked onto the update node
xlatch_p update CLK EVT VDDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; small, little charge kicked onto the update node

* PULSE TIMER
* The timer capacitor is an NMOS gate, not cap_cmim: its oxide runs thin at ff and thick at ss, against the rppd corners, so the RC spreads about 7 % from ff to ss instead of 50 %.
xtimer_r clock_n timer VSS rppd w=0.5u l=25.2u b=0 ; about 13 kOhm, sets the PHI1 end with the gate capacitor
xtimer_c VSS timer VSS VSS sg13_lv_nmos w=6u l=4u as=2.04p ad=2.04p ps=12.68u pd=12.68u ; about 330 fF of gate, tau near 4.3 ns at tt

* PULSE
* The timer NMOS at the bottom of the stack is the level detector: the pulse ends when the timer falls to near the NMOS threshold.
xpulse_clock_p pulse_n CLK VDDD VDDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; only resets the pulse after CLK falls
xpulse_update_p pulse_n update VDDD VDDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; small load on the latch node
xpulse_timer_p pulse_n timer VDDD VDDD sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; a quarter of the stack width, keeps the trip near the NMOS threshold
xpulse_clock_n pulse_n CLK pulse_stack1 VSS sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u ; wide stack, the pulse starts 40 ps after CLK
xpulse_update_n pulse_stack1 update pulse_stack2 VSS sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u ; wide stack
xpulse_timer_n pulse_stack2 timer VSS VSS sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u ; wide stack, source on VSS for a clean threshold
xpulse_p pulse pulse_n VDDD VDDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; sharpens the slow trip edge
xpulse_n pulse pulse_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; sharpens the slow trip edge

* PHASE DELAYS
xphi2_slow_p phi2_slow pulse VDDD VDDD sg13_lv_pmos w=0.15u l=1.55u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; weak, PHI2 rises 0.35 ns after PHI1 falls at ff
xphi2_slow_n phi2_slow pulse VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; fast, PHI2 falls early
xphi2_n_p phi2_n phi2_slow VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; restores the edge for the drivers
xphi2_n_n phi2_n phi2_slow VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; restores the edge for the drivers
xphi1_slow_p phi1_slow pulse_n VDDD VDDD sg13_lv_pmos w=0.15u l=1.1u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; weak, PHI1 rises 0.34 ns after PHI2 falls at ff
xphi1_slow_n phi1_slow pulse_n VSS VSS sg13_lv_nmos w=0.15u l=1.6u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; weak, PHI1 falls 0.2 ns after PHI1E at ff
xphi1_n_p phi1_n phi1_slow VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; restores the edge for the drivers
xphi1_n_n phi1_n phi1_slow VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; restores the edge for the drivers

* PHASE DRIVERS
xphi2_p PHI2 phi2_n VDDD VDDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 25 fF of switch drivers and wire
xphi2_n PHI2 phi2_n VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 25 fF of switch drivers and wire
xphi2e_pulse_p phi2e_stack pulse VDDD VDDD sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series pair for 25 fF
xphi2e_hold_p PHI2E phi2_n phi2e_stack VDDD sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series pair for 25 fF
xphi2e_pulse_n PHI2E pulse VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; PHI2E falls with the pulse, ahead of PHI2
xphi2e_hold_n PHI2E phi2_n VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; holds PHI2E low until PHI2 rises
xphi1_p PHI1 phi1_n VDDD VDDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 25 fF of switch drivers and wire
xphi1_n PHI1 phi1_n VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 25 fF of switch drivers and wire
xphi1e_pulse_p phi1e_stack pulse_n VDDD VDDD sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series pair for 25 fF
xphi1e_phi1_p PHI1E phi1_n phi1e_stack VDDD sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series pair for 25 fF
xphi1e_pulse_n PHI1E pulse_n VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; PHI1E falls at the trip, ahead of PHI1
xphi1e_phi1_n PHI1E phi1_n VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; PHI1E rises with PHI1

* FLIP MASTER
* Master and slave take the two non-overlapping phases, so no clock overlap can race through the toggle. FLIP changes at PHI1 rising, while PHI2E is low.
xmaster_data_p master_up FLIP VDDD VDDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, drives one gate pair
xmaster_clock_p master phi2_n master_up VDDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; open while PHI2 is high
xmaster_clock_n master PHI2 master_down VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; open while PHI2 is high
xmaster_data_n master_down FLIP VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum

* FLIP SLAVE
xslave_data_p slave_up master VDDD VDDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; overrides the keeper
xslave_clock_p slave phi1_n slave_up VDDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; open while PHI1 is high
xslave_clock_n slave PHI1 slave_down VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; open while PHI1 is high
xslave_data_n slave_down master VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; overrides the keeper

* FLIP OUTPUT
xflip_p FLIP slave VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; 15 fF of load and wire
xflip_n FLIP slave VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; 15 fF of load and wire
xkeep_p slave FLIP VDDD VDDD sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; weak keeper, holds FLIP through 256 clocks without an update
xkeep_n slave FLIP VSS VSS sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; weak keeper, the slave overrides it
.ends
