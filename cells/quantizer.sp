.subckt quantizer VQP VQN SMP VREFP VREFN Q3 Q2 Q1 Q0 RDY VDDA VDDD VSS

* SAMPLING SWITCHES
Msample_p top_p sample_b VQP VDDA sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ well below the 6 kOhm source
Msample_n top_n sample_b VQN VDDA sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ well below the 6 kOhm source

* CAPACITOR ARRAYS
Xarray_p top_p bottom3_p bottom2_p bottom1_p VREFN VSS quantizer_array
Xarray_n top_n bottom3_n bottom2_n bottom1_n bottom_half VSS quantizer_array

* BOTTOM-PLATE DRIVERS
* Bottom plates sit at VREFN while sampling. A decision for one side lifts the bit's
* capacitor on the other side to VREFP.
Mdrive3_pp bottom3_p bit3_n_b VREFP VDDA sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ lifts 4 units and about 35 fF of drawn wire, settled before the next decision at ff and 85 C
Mdrive3_pn bottom3_p bit3_n_b VREFN VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ 4 units and about 35 fF of drawn wire, settled before the next decision at ff
Mdrive3_np bottom3_n bit3_p_b VREFP VDDA sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ lifts 4 units and about 35 fF of drawn wire, settled before the next decision at ff and 85 C
Mdrive3_nn bottom3_n bit3_p_b VREFN VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ 4 units and about 35 fF of drawn wire, settled before the next decision at ff
Mdrive2_pp bottom2_p bit2_n_b VREFP VDDA sg13_lv_pmos w=2.7u l=0.13u as=0.918p ad=0.918p ps=6.08u pd=6.08u $ lifts 2 units and about 35 fF of drawn wire, settled before the next decision at ff and 85 C
Mdrive2_pn bottom2_p bit2_n_b VREFN VSS sg13_lv_nmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u $ 2 units and about 35 fF of drawn wire, settled before the next decision at ff
Mdrive2_np bottom2_n bit2_p_b VREFP VDDA sg13_lv_pmos w=2.7u l=0.13u as=0.918p ad=0.918p ps=6.08u pd=6.08u $ lifts 2 units and about 35 fF of drawn wire, settled before the next decision at ff and 85 C
Mdrive2_nn bottom2_n bit2_p_b VREFN VSS sg13_lv_nmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u $ 2 units and about 35 fF of drawn wire, settled before the next decision at ff
Mdrive1_pp bottom1_p bit1_n_b VREFP VDDA sg13_lv_pmos w=2.7u l=0.13u as=0.918p ad=0.918p ps=6.08u pd=6.08u $ lifts 1 unit and about 35 fF of drawn wire, settled before the next decision at ff and 85 C
Mdrive1_pn bottom1_p bit1_n_b VREFN VSS sg13_lv_nmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u $ 1 unit and about 35 fF of drawn wire, settled before the next decision at ff
Mdrive1_np bottom1_n bit1_p_b VREFP VDDA sg13_lv_pmos w=2.7u l=0.13u as=0.918p ad=0.918p ps=6.08u pd=6.08u $ lifts 1 unit and about 35 fF of drawn wire, settled before the next decision at ff and 85 C
Mdrive1_nn bottom1_n bit1_p_b VREFN VSS sg13_lv_nmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u $ 1 unit and about 35 fF of drawn wire, settled before the next decision at ff

* HALF STEP
* One N-side unit falls from VREFP to the reference midpoint one or two gates after the
* sampling switches open, which moves the first threshold to -0.5 LSB for the mid-tread code. A
* series pair of units would do the same, but its middle node has no DC path and stalls
* the simulator at the default tolerance.
Xdivider_p VREFP middle VSS rhigh w=0.5u l=74u $ about 220 kOhm, 2.3 uA through the divider
Xdivider_n middle VREFN VSS rhigh w=0.5u l=74u $ about 220 kOhm, 2.3 uA through the divider
Xmiddle middle VSS cap_cmim w=12u l=12u $ takes the unit's charge with under 10 mV of droop
Mdrive_half_p bottom_half sample_b VREFP VDDA sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u $ one unit, off before the midpoint connects
Mdrive_half_n bottom_half convert middle VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ settles the half step over the drawn bottom-plate wire before the first decision
Mdrive_half_m bottom_half clear middle VDDA sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ settles the half step over the drawn bottom-plate wire before the first decision

* STRONGARM LATCH
* The tail limits the current, so the input pair integrates before the cross-coupled NMOS pair
* regenerates and the pair's mismatch reaches the input reduced.
Mtail source clock_latch VSS VSS sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ current-limited tail, 4 um so that a balanced decision at ss leaves RDY within 15 ns, where 6 um would add latch offset
Minput_p fall_p top_p source VSS sg13_lv_nmos w=12u l=0.5u as=4.08p ad=4.08p ps=24.68u pd=24.68u $ 6 um2, 2.3 mV offset sigma from the pair
Minput_n fall_n top_n source VSS sg13_lv_nmos w=12u l=0.5u as=4.08p ad=4.08p ps=24.68u pd=24.68u $ 6 um2, 2.3 mV offset sigma from the pair
Minput_dummy_p source VSS source VSS sg13_lv_nmos w=6u l=0.5u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ end dummy of the drawn pair, as wide as one half
Minput_dummy_n source VSS source VSS sg13_lv_nmos w=6u l=0.5u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ end dummy of the drawn pair, as wide as one half
Mcross_np out_p out_n fall_p VSS sg13_lv_nmos w=3.3u l=0.3u as=1.122p ad=1.122p ps=7.28u pd=7.28u $ keeps 1 um2 of gate for the offset, and the short channel regenerates a balanced latch faster
Mcross_nn out_n out_p fall_n VSS sg13_lv_nmos w=3.3u l=0.3u as=1.122p ad=1.122p ps=7.28u pd=7.28u $ same as Mcross_np
Mcross_pp out_p out_n VDDA VDDA sg13_lv_pmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 4 um takes RDY beside a threshold at ss from 18.1 to 16.5 ns, and 0.02 of its gate shift reaches the input
Mcross_pn out_n out_p VDDA VDDA sg13_lv_pmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ same as Mcross_pp
Mreset_p fall_p clock_latch VDDA VDDA sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ recharges within the logic loop
Mreset_n fall_n clock_latch VDDA VDDA sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ recharges within the logic loop
Mreset_out_p out_p clock_latch VDDA VDDA sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ resets the output, its inverter and the drawn wire before the next decision, so no imbalance is left at ff and 85 C
Mreset_out_n out_n clock_latch VDDA VDDA sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ resets the output, its inverter and the drawn wire before the next decision, so no imbalance is left at ff and 85 C

* LATCH OUTPUTS
* The outputs rest high and the winning side falls, so rise_p rises when top_p wins.
Mrise_pp rise_p out_p VDDD VDDD sg13_lv_pmos w=5.4u l=0.13u as=1.836p ad=1.836p ps=11.48u pd=11.48u $ three bit stacks, the idle gate, a pass gate and about 30 fF of drawn wire
Mrise_pn rise_p out_p VSS VSS sg13_lv_nmos w=2.7u l=0.13u as=0.918p ad=0.918p ps=6.08u pd=6.08u $ half the PMOS
Mrise_np rise_n out_n VDDD VDDD sg13_lv_pmos w=5.4u l=0.13u as=1.836p ad=1.836p ps=11.48u pd=11.48u $ same as rise_p
Mrise_nn rise_n out_n VSS VSS sg13_lv_nmos w=2.7u l=0.13u as=0.918p ad=0.918p ps=6.08u pd=6.08u $ same as rise_p

* SAMPLE PHASES
Msample_b_p sample_b SMP VDDD VDDD sg13_lv_pmos w=5.4u l=0.13u as=1.836p ad=1.836p ps=11.48u pd=11.48u $ drives both sampling switches and about 30 fF of wire
Msample_b_n sample_b SMP VSS VSS sg13_lv_nmos w=2.7u l=0.13u as=0.918p ad=0.918p ps=6.08u pd=6.08u $ drives both sampling switches and about 30 fF of wire
Mclear_p clear sample_b VDDD VDDD sg13_lv_pmos w=2.7u l=0.13u as=0.918p ad=0.918p ps=6.08u pd=6.08u $ about 30 fF of wire to the arming pulldowns and the half step
Mclear_n clear sample_b VSS VSS sg13_lv_nmos w=1.35u l=0.13u as=0.459p ad=0.459p ps=3.38u pd=3.38u $ about 30 fF of wire to the arming pulldowns and the half step
Mconvert_p convert clear VDDD VDDD sg13_lv_pmos w=2.7u l=0.13u as=0.918p ad=0.918p ps=6.08u pd=6.08u $ about 35 fF of wire across the precharge devices
Mconvert_n convert clear VSS VSS sg13_lv_nmos w=1.35u l=0.13u as=0.459p ad=0.459p ps=3.38u pd=3.38u $ about 35 fF of wire across the precharge devices

* LATCH STATE
* A slow decision leaves both latch outputs near 0.45 V and both rise nodes near 0.85 V. The
* pull-downs of idle and of every bit node therefore end on the other side's rise node rather
* than on VSS, so they conduct only once one rise node leads the other by an NMOS threshold, and
* the latch keeps its clock until it has resolved.
Midle_p1 idle_stack rise_p VDDD VDDD sg13_lv_pmos w=5.4u l=0.13u as=1.836p ad=1.836p ps=11.48u pd=11.48u $ series pair, raises idle quickly after the latch resets
Midle_p2 idle rise_n idle_stack VDDD sg13_lv_pmos w=5.4u l=0.13u as=1.836p ad=1.836p ps=11.48u pd=11.48u $ series pair, raises idle quickly after the latch resets
Midle_np idle rise_p rise_n VSS sg13_lv_nmos w=2.7u l=0.13u as=0.918p ad=0.918p ps=6.08u pd=6.08u $ about 15 fF of wire into the clock stacks, with the losing rise node as its ground
Midle_nn idle rise_n rise_p VSS sg13_lv_nmos w=2.7u l=0.13u as=0.918p ad=0.918p ps=6.08u pd=6.08u $ same as Midle_np
Mdecided_p decided idle VDDD VDDD sg13_lv_pmos w=4.05u l=0.13u as=1.377p ad=1.377p ps=8.78u pd=8.78u $ about 30 fF of wire to the arming stacks and the load logic
Mdecided_n decided idle VSS VSS sg13_lv_nmos w=4.05u l=0.13u as=1.377p ad=1.377p ps=8.78u pd=8.78u $ fast fall opens the arming window before the clock refires

* LATCH CLOCK
* The clock fires while converting and the latch is idle, and stays on after the last
* decision, so the latch holds the LSB until sampling starts.
Mclock_b_pc clock_latch_b convert VDDD VDDD sg13_lv_pmos w=5.4u l=0.13u as=1.836p ad=1.836p ps=11.48u pd=11.48u $ about 25 fF of wire on clock_latch_b
Mclock_b_pi clock_stack_p idle VDDD VDDD sg13_lv_pmos w=5.4u l=0.13u as=1.836p ad=1.836p ps=11.48u pd=11.48u $ about 25 fF of wire on clock_latch_b
Mclock_b_pa clock_latch_b armed0 clock_stack_p VDDD sg13_lv_pmos w=5.4u l=0.13u as=1.836p ad=1.836p ps=11.48u pd=11.48u $ about 25 fF of wire on clock_latch_b
Mclock_b_nc clock_latch_b convert clock_stack_n VSS sg13_lv_nmos w=2.7u l=0.13u as=0.918p ad=0.918p ps=6.08u pd=6.08u $ about 25 fF of wire on clock_latch_b
Mclock_b_ni clock_stack_n idle VSS VSS sg13_lv_nmos w=1.35u l=0.13u as=0.459p ad=0.459p ps=3.38u pd=3.38u $ the next bit is armed two gates after idle rises, long before the latch decides, so no extra delay
Mclock_b_na clock_stack_n armed0 VSS VSS sg13_lv_nmos w=2.7u l=0.13u as=0.918p ad=0.918p ps=6.08u pd=6.08u $ about 25 fF of wire on clock_latch_b
Mclock_p clock_latch clock_latch_b VDDD VDDD sg13_lv_pmos w=9u l=0.13u as=3.06p ad=3.06p ps=18.68u pd=18.68u $ latch tail, reset gates and about 40 fF of wire
Mclock_n clock_latch clock_latch_b VSS VSS sg13_lv_nmos w=9u l=0.13u as=3.06p ad=3.06p ps=18.68u pd=18.68u $ latch tail, reset gates and about 40 fF of wire

* MSB
* Each bit is a pair of dynamic nodes precharged while sampling. The winning side pulls its
* node low, which cuts the other stack and turns on the keeper of the other node.
Mbit3_p_pre bit3_p_b convert VDDD VDDD sg13_lv_pmos w=1.35u l=0.13u as=0.459p ad=0.459p ps=3.38u pd=3.38u $ recharges about 30 fF of wire within the sampling phase
Mbit3_p_keep bit3_p_b bit3_n_b VDDD VDDD sg13_lv_pmos w=1.35u l=0.13u as=0.459p ad=0.459p ps=3.38u pd=3.38u $ holds the losing side high against the coupling of its wire
Mbit3_p_rise bit3_p_b rise_p bit3_p_stack VSS sg13_lv_nmos w=2.7u l=0.13u as=0.918p ad=0.918p ps=6.08u pd=6.08u $ pulls about 30 fF of wire low well before the latch resets
Mbit3_p_lock bit3_p_stack bit3_n_b rise_n VSS sg13_lv_nmos w=2.7u l=0.13u as=0.918p ad=0.918p ps=6.08u pd=6.08u $ pulls about 30 fF of wire low well before the latch resets
Mbit3_n_pre bit3_n_b convert VDDD VDDD sg13_lv_pmos w=1.35u l=0.13u as=0.459p ad=0.459p ps=3.38u pd=3.38u $ recharges about 30 fF of wire within the sampling phase
Mbit3_n_keep bit3_n_b bit3_p_b VDDD VDDD sg13_lv_pmos w=1.35u l=0.13u as=0.459p ad=0.459p ps=3.38u pd=3.38u $ holds the losing side high against the coupling of its wire
Mbit3_n_rise bit3_n_b rise_n bit3_n_stack VSS sg13_lv_nmos w=2.7u l=0.13u as=0.918p ad=0.918p ps=6.08u pd=6.08u $ pulls about 30 fF of wire low well before the latch resets
Mbit3_n_lock bit3_n_stack bit3_p_b rise_p VSS sg13_lv_nmos w=2.7u l=0.13u as=0.918p ad=0.918p ps=6.08u pd=6.08u $ pulls about 30 fF of wire low well before the latch resets

* BIT 2
* A bit is armed while the latch clock is low and the latch is idle again after the
* previous bit is set, so it never takes the decision that set the previous bit. Until then
* the armed node floats low, and coupling that lifts it lets the bit's stack take part of the
* current decision. The clock and decided devices therefore sit at the supply end of the stack,
* and the armed wires run between VSS shields.
Marm2_idle arm2_stack1 decided VDDD VDDD sg13_lv_pmos w=5.4u l=0.13u as=1.836p ad=1.836p ps=11.48u pd=11.48u $ arms the next bit inside the window before the clock refires, its gate kept off the armed node
Marm2_clock arm2_stack2 clock_latch arm2_stack1 VDDD sg13_lv_pmos w=5.4u l=0.13u as=1.836p ad=1.836p ps=11.48u pd=11.48u $ arms the next bit inside the window before the clock refires
Marm2_p armed2 bit3_p_b arm2_stack2 VDDD sg13_lv_pmos w=5.4u l=0.13u as=1.836p ad=1.836p ps=11.48u pd=11.48u $ arms the next bit inside the window before the clock refires
Marm2_n armed2 bit3_n_b arm2_stack2 VDDD sg13_lv_pmos w=5.4u l=0.13u as=1.836p ad=1.836p ps=11.48u pd=11.48u $ arms the next bit inside the window before the clock refires
Marm2_clear armed2 clear VSS VSS sg13_lv_nmos w=1.35u l=0.13u as=0.459p ad=0.459p ps=3.38u pd=3.38u $ clears about 20 fF of wire while sampling
Mbit2_p_pre bit2_p_b convert VDDD VDDD sg13_lv_pmos w=1.35u l=0.13u as=0.459p ad=0.459p ps=3.38u pd=3.38u $ recharges about 30 fF of wire within the sampling phase
Mbit2_p_keep bit2_p_b bit2_n_b VDDD VDDD sg13_lv_pmos w=1.35u l=0.13u as=0.459p ad=0.459p ps=3.38u pd=3.38u $ holds the losing side high against the coupling of its wire
Mbit2_p_rise bit2_p_b rise_p bit2_p_stack1 VSS sg13_lv_nmos w=2.7u l=0.13u as=0.918p ad=0.918p ps=6.08u pd=6.08u $ pulls about 30 fF of wire low well before the latch resets
Mbit2_p_arm bit2_p_stack1 armed2 bit2_p_stack2 VSS sg13_lv_nmos w=2.7u l=0.13u as=0.918p ad=0.918p ps=6.08u pd=6.08u $ pulls about 30 fF of wire low well before the latch resets
Mbit2_p_lock bit2_p_stack2 bit2_n_b rise_n VSS sg13_lv_nmos w=2.7u l=0.13u as=0.918p ad=0.918p ps=6.08u pd=6.08u $ pulls about 30 fF of wire low well before the latch resets
Mbit2_n_pre bit2_n_b convert VDDD VDDD sg13_lv_pmos w=1.35u l=0.13u as=0.459p ad=0.459p ps=3.38u pd=3.38u $ recharges about 30 fF of wire within the sampling phase
Mbit2_n_keep bit2_n_b bit2_p_b VDDD VDDD sg13_lv_pmos w=1.35u l=0.13u as=0.459p ad=0.459p ps=3.38u pd=3.38u $ holds the losing side high against the coupling of its wire
Mbit2_n_rise bit2_n_b rise_n bit2_n_stack1 VSS sg13_lv_nmos w=2.7u l=0.13u as=0.918p ad=0.918p ps=6.08u pd=6.08u $ pulls about 30 fF of wire low well before the latch resets
Mbit2_n_arm bit2_n_stack1 armed2 bit2_n_stack2 VSS sg13_lv_nmos w=2.7u l=0.13u as=0.918p ad=0.918p ps=6.08u pd=6.08u $ pulls about 30 fF of wire low well before the latch resets
Mbit2_n_lock bit2_n_stack2 bit2_p_b rise_p VSS sg13_lv_nmos w=2.7u l=0.13u as=0.918p ad=0.918p ps=6.08u pd=6.08u $ pulls about 30 fF of wire low well before the latch resets

* BIT 1
Marm1_idle arm1_stack1 decided VDDD VDDD sg13_lv_pmos w=5.4u l=0.13u as=1.836p ad=1.836p ps=11.48u pd=11.48u $ arms the next bit inside the window before the clock refires, its gate kept off the armed node
Marm1_clock arm1_stack2 clock_latch arm1_stack1 VDDD sg13_lv_pmos w=5.4u l=0.13u as=1.836p ad=1.836p ps=11.48u pd=11.48u $ arms the next bit inside the window before the clock refires
Marm1_p armed1 bit2_p_b arm1_stack2 VDDD sg13_lv_pmos w=5.4u l=0.13u as=1.836p ad=1.836p ps=11.48u pd=11.48u $ arms the next bit inside the window before the clock refires
Marm1_n armed1 bit2_n_b arm1_stack2 VDDD sg13_lv_pmos w=5.4u l=0.13u as=1.836p ad=1.836p ps=11.48u pd=11.48u $ arms the next bit inside the window before the clock refires
Marm1_clear armed1 clear VSS VSS sg13_lv_nmos w=1.35u l=0.13u as=0.459p ad=0.459p ps=3.38u pd=3.38u $ clears about 20 fF of wire while sampling
Mbit1_p_pre bit1_p_b convert VDDD VDDD sg13_lv_pmos w=1.35u l=0.13u as=0.459p ad=0.459p ps=3.38u pd=3.38u $ recharges about 30 fF of wire within the sampling phase
Mbit1_p_keep bit1_p_b bit1_n_b VDDD VDDD sg13_lv_pmos w=1.35u l=0.13u as=0.459p ad=0.459p ps=3.38u pd=3.38u $ holds the losing side high against the coupling of its wire
Mbit1_p_rise bit1_p_b rise_p bit1_p_stack1 VSS sg13_lv_nmos w=2.7u l=0.13u as=0.918p ad=0.918p ps=6.08u pd=6.08u $ pulls about 30 fF of wire low well before the latch resets
Mbit1_p_arm bit1_p_stack1 armed1 bit1_p_stack2 VSS sg13_lv_nmos w=2.7u l=0.13u as=0.918p ad=0.918p ps=6.08u pd=6.08u $ pulls about 30 fF of wire low well before the latch resets
Mbit1_p_lock bit1_p_stack2 bit1_n_b rise_n VSS sg13_lv_nmos w=2.7u l=0.13u as=0.918p ad=0.918p ps=6.08u pd=6.08u $ pulls about 30 fF of wire low well before the latch resets
Mbit1_n_pre bit1_n_b convert VDDD VDDD sg13_lv_pmos w=1.35u l=0.13u as=0.459p ad=0.459p ps=3.38u pd=3.38u $ recharges about 30 fF of wire within the sampling phase
Mbit1_n_keep bit1_n_b bit1_p_b VDDD VDDD sg13_lv_pmos w=1.35u l=0.13u as=0.459p ad=0.459p ps=3.38u pd=3.38u $ holds the losing side high against the coupling of its wire
Mbit1_n_rise bit1_n_b rise_n bit1_n_stack1 VSS sg13_lv_nmos w=2.7u l=0.13u as=0.918p ad=0.918p ps=6.08u pd=6.08u $ pulls about 30 fF of wire low well before the latch resets
Mbit1_n_arm bit1_n_stack1 armed1 bit1_n_stack2 VSS sg13_lv_nmos w=2.7u l=0.13u as=0.918p ad=0.918p ps=6.08u pd=6.08u $ pulls about 30 fF of wire low well before the latch resets
Mbit1_n_lock bit1_n_stack2 bit1_p_b rise_p VSS sg13_lv_nmos w=2.7u l=0.13u as=0.918p ad=0.918p ps=6.08u pd=6.08u $ pulls about 30 fF of wire low well before the latch resets

* LSB
* The last decision stays in the latch; armed0 only marks that it has come.
Marm0_idle arm0_stack1 decided VDDD VDDD sg13_lv_pmos w=5.4u l=0.13u as=1.836p ad=1.836p ps=11.48u pd=11.48u $ arms the next bit inside the window before the clock refires, its gate kept off the armed node
Marm0_clock arm0_stack2 clock_latch arm0_stack1 VDDD sg13_lv_pmos w=5.4u l=0.13u as=1.836p ad=1.836p ps=11.48u pd=11.48u $ arms the next bit inside the window before the clock refires
Marm0_p armed0 bit1_p_b arm0_stack2 VDDD sg13_lv_pmos w=5.4u l=0.13u as=1.836p ad=1.836p ps=11.48u pd=11.48u $ arms the next bit inside the window before the clock refires
Marm0_n armed0 bit1_n_b arm0_stack2 VDDD sg13_lv_pmos w=5.4u l=0.13u as=1.836p ad=1.836p ps=11.48u pd=11.48u $ arms the next bit inside the window before the clock refires
Marm0_clear armed0 clear VSS VSS sg13_lv_nmos w=1.35u l=0.13u as=0.459p ad=0.459p ps=3.38u pd=3.38u $ clears about 20 fF of wire while sampling

* LOAD
* load falls one gate after SMP rises, two gates before the precharge starts, so the
* register closes on the finished code.
Mdone_pa done_b armed0 VDDD VDDD sg13_lv_pmos w=2.7u l=0.13u as=0.918p ad=0.918p ps=6.08u pd=6.08u $ about 20 fF of wire to the load stack
Mdone_pd done_b decided VDDD VDDD sg13_lv_pmos w=2.7u l=0.13u as=0.918p ad=0.918p ps=6.08u pd=6.08u $ about 20 fF of wire to the load stack
Mdone_na done_b armed0 done_stack VSS sg13_lv_nmos w=2.7u l=0.13u as=0.918p ad=0.918p ps=6.08u pd=6.08u $ about 20 fF of wire to the load stack
Mdone_nd done_stack decided VSS VSS sg13_lv_nmos w=2.7u l=0.13u as=0.918p ad=0.918p ps=6.08u pd=6.08u $ about 20 fF of wire to the load stack
Mload_ps load_stack SMP VDDD VDDD sg13_lv_pmos w=5.4u l=0.13u as=1.836p ad=1.836p ps=11.48u pd=11.48u $ about 25 fF of wire to the pass gates and the ready gate
Mload_pd load done_b load_stack VDDD sg13_lv_pmos w=5.4u l=0.13u as=1.836p ad=1.836p ps=11.48u pd=11.48u $ about 25 fF of wire to the pass gates and the ready gate
Mload_ns load SMP VSS VSS sg13_lv_nmos w=2.7u l=0.13u as=0.918p ad=0.918p ps=6.08u pd=6.08u $ closes the register fast over about 25 fF of wire
Mload_nd load done_b VSS VSS sg13_lv_nmos w=1.35u l=0.13u as=0.459p ad=0.459p ps=3.38u pd=3.38u $ about 25 fF of wire to the pass gates and the ready gate
Mload_b_p load_b load VDDD VDDD sg13_lv_pmos w=2.7u l=0.13u as=0.918p ad=0.918p ps=6.08u pd=6.08u $ about 30 fF of wire to the pass gates
Mload_b_n load_b load VSS VSS sg13_lv_nmos w=1.35u l=0.13u as=0.459p ad=0.459p ps=3.38u pd=3.38u $ about 30 fF of wire to the pass gates

* OUTPUT REGISTER
* Q3 to Q1 are taken from the P-side bottom plates (VREFN for a one, VREFP for a zero),
* which are driven, rather than from the dynamic bit nodes, which lose their level when a
* pass gate opens onto them.
Mpass3_n stored3 load bottom3_p VSS sg13_lv_nmos w=2.7u l=0.13u as=0.918p ad=0.918p ps=6.08u pd=6.08u $ settles Q before RDY
Mpass3_p stored3 load_b bottom3_p VDDD sg13_lv_pmos w=2.7u l=0.13u as=0.918p ad=0.918p ps=6.08u pd=6.08u $ settles Q before RDY
Mout3_p Q3 stored3 VDDD VDDD sg13_lv_pmos w=5.4u l=0.13u as=1.836p ad=1.836p ps=11.48u pd=11.48u $ output wire, one gate and the run to the pin
Mout3_n Q3 stored3 VSS VSS sg13_lv_nmos w=2.7u l=0.13u as=0.918p ad=0.918p ps=6.08u pd=6.08u $ output wire, one gate and the run to the pin
Mpass2_n stored2 load bottom2_p VSS sg13_lv_nmos w=2.7u l=0.13u as=0.918p ad=0.918p ps=6.08u pd=6.08u $ settles Q before RDY
Mpass2_p stored2 load_b bottom2_p VDDD sg13_lv_pmos w=2.7u l=0.13u as=0.918p ad=0.918p ps=6.08u pd=6.08u $ settles Q before RDY
Mout2_p Q2 stored2 VDDD VDDD sg13_lv_pmos w=5.4u l=0.13u as=1.836p ad=1.836p ps=11.48u pd=11.48u $ output wire, one gate and the run to the pin
Mout2_n Q2 stored2 VSS VSS sg13_lv_nmos w=2.7u l=0.13u as=0.918p ad=0.918p ps=6.08u pd=6.08u $ output wire, one gate and the run to the pin
Mpass1_n stored1 load bottom1_p VSS sg13_lv_nmos w=2.7u l=0.13u as=0.918p ad=0.918p ps=6.08u pd=6.08u $ settles Q before RDY
Mpass1_p stored1 load_b bottom1_p VDDD sg13_lv_pmos w=2.7u l=0.13u as=0.918p ad=0.918p ps=6.08u pd=6.08u $ settles Q before RDY
Mout1_p Q1 stored1 VDDD VDDD sg13_lv_pmos w=5.4u l=0.13u as=1.836p ad=1.836p ps=11.48u pd=11.48u $ output wire, one gate and the run to the pin
Mout1_n Q1 stored1 VSS VSS sg13_lv_nmos w=2.7u l=0.13u as=0.918p ad=0.918p ps=6.08u pd=6.08u $ output wire, one gate and the run to the pin
Mpass0_n stored0 load rise_n VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ kept small, its junctions load one latch output only
Mpass0_p stored0 load_b rise_n VDDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ kept small, its junctions load one latch output only
Mout0_p Q0 stored0 VDDD VDDD sg13_lv_pmos w=5.4u l=0.13u as=1.836p ad=1.836p ps=11.48u pd=11.48u $ output wire, one gate and the run to the pin
Mout0_n Q0 stored0 VSS VSS sg13_lv_nmos w=2.7u l=0.13u as=0.918p ad=0.918p ps=6.08u pd=6.08u $ output wire, one gate and the run to the pin

* READY
* RDY rises with load and then holds itself high while SMP is high, so it falls only when the
* next sampling ends. Falling with SMP's rise raced the logic's clock edge, which then saw no
* finished conversion and took no step.
Mready_b_pl ready_b_up load VDDD VDDD sg13_lv_pmos w=5.4u l=0.13u as=1.836p ad=1.836p ps=11.48u pd=11.48u $ AOI21 over about 20 fF of wire
Mready_b_ps ready_b SMP ready_b_up VDDD sg13_lv_pmos w=5.4u l=0.13u as=1.836p ad=1.836p ps=11.48u pd=11.48u $ AOI21 over about 20 fF of wire
Mready_b_pr ready_b RDY ready_b_up VDDD sg13_lv_pmos w=5.4u l=0.13u as=1.836p ad=1.836p ps=11.48u pd=11.48u $ AOI21 over about 20 fF of wire
Mready_b_nl ready_b load VSS VSS sg13_lv_nmos w=1.35u l=0.13u as=0.459p ad=0.459p ps=3.38u pd=3.38u $ about 20 fF of wire and the output gate
Mready_b_ns ready_b SMP ready_b_down VSS sg13_lv_nmos w=2.7u l=0.13u as=0.918p ad=0.918p ps=6.08u pd=6.08u $ about 20 fF of wire and the output gate
Mready_b_nr ready_b_down RDY VSS VSS sg13_lv_nmos w=2.7u l=0.13u as=0.918p ad=0.918p ps=6.08u pd=6.08u $ about 20 fF of wire and the output gate
Mready_p RDY ready_b VDDD VDDD sg13_lv_pmos w=2.7u l=0.3u as=0.918p ad=0.918p ps=6.08u pd=6.08u $ slow rise, RDY 0.16 ns after the Q outputs at ff
Mready_n RDY ready_b VSS VSS sg13_lv_nmos w=1.35u l=0.13u as=0.459p ad=0.459p ps=3.38u pd=3.38u $ about 20 fF of wire and the output gate

.ends quantizer

.subckt quantizer_array TOP BOTTOM3 BOTTOM2 BOTTOM1 BOTTOM_HALF VSS
Xbit3 TOP BOTTOM3 quantizer_four
Xbit2 TOP BOTTOM2 quantizer_two
Xbit1 TOP BOTTOM1 cap_cmim w=1.15u l=1.15u
Xhalf TOP BOTTOM_HALF cap_cmim w=1.15u l=1.15u

* Fixed part: 128 units less the 8 switched units and about 16 units of top-plate
* parasitic (latch inputs, switch junctions, drawn wire), which sets alpha = 1
Xfixed TOP VSS cap_cmim w=1.15u l=1.15u m=104

* Ring of dummy units around the drawn array, both plates on VSS
Xdummy VSS VSS cap_cmim w=1.15u l=1.15u m=50
.ends quantizer_array

.subckt quantizer_two TOP BOTTOM
Xunit1 TOP BOTTOM cap_cmim w=1.15u l=1.15u
Xunit2 TOP BOTTOM cap_cmim w=1.15u l=1.15u
.ends quantizer_two

.subckt quantizer_four TOP BOTTOM
Xpair1 TOP BOTTOM quantizer_two
Xpair2 TOP BOTTOM quantizer_two
.ends quantizer_four
