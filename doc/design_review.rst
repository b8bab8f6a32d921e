Design review
=============

The plan was reviewed before any design work by reviewers who saw only the specification and the plan, and a second review of the plan followed. Each row below is a case that held, with its severity, the fix or the reason for none, and the test or run that covers it. Rows 1 to 11 come from the first review, rows 12 to 15 from the second, rows 16 to 18 from the first circuit, and rows R1 to R7 with rows 19 to 23 from the review of the first circuit and the work that closed it. Rows 24 to 27 come from the real-number model and its agreement with the transistors. Rows S1, S2, S3 and S7 come from the review of the whole specification built, rows 28 to 30 from the work that answered them, row 31 from the quantizer at ff, 85 C and 1.32 V, row 32 from the ramp after an input at the bottom of the range, and row S5, a finding of that same review, with the hand runs behind the datasheet's VCM row.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - 1
     - The ramp budget omitted the pre-amplifier's group delay: 5.3 ns of lag gave 0.42 LSB each way on the 4 LSB per clock ramp.
     - high
     - The sampling instant is the end of sampling less tau_d, the group delay at tt (3.5 ns), used by every bench and the model. Poles at 80 MHz or more keep the corner spread near 1 ns.
     - tran at every corner; the gain bench prints group_delay_ns
   * - 2
     - The C_H2 exchange cancelled only C_H1, so the parasitic of VRES kept 8 % of the old residue.
     - high
     - C_H1 + C_p = C_H2. With PMOS hold switches (row R2) C_H2 is 111 units and C_H1 66 units, and m is -0.19 / +0.23 / -0.58 / +0.49 % (tt / ss / ss_cold / ff) in the sign-off run, the worse of both step directions.
     - memory bench at every corner (memory_pct); tran
   * - 3
     - C_p pulled G_S to 0.23, so the pre-amplifier needed a gain above 4.4, and the quantizer's top-plate parasitic made alpha 1.06.
     - high
     - The hold capacitors are sized for G_S = 0.25 with the measured parasitics, the quantizer's fixed capacitor is reduced by its measured top-plate parasitic (alpha 0.999 at tt), and the trim search measures G_S G_A and picks the code nearest unity with G_A inside 3.6 to 4.4.
     - gain at every corner; the trim search in tran and psr
   * - 4
     - At the range ends D is clipped while CNG, UD and DELTA still reported steps, and DELTA could not hold the search's steps.
     - medium
     - Events describe the applied step a = clip(D + s) - D and stay low in the search. Full scale is 0.1 to 1.096 V.
     - RTL bench cases at 0 and 127; the tran segment at 1.12 V prints events_above_range
   * - 5
     - A 1.14 um MIM unit is below the kit's minimum MIM area.
     - medium
     - Unit of 1.15 um square.
     - DRC of the drawn quantizer (signoff/quantizer.toml, zero errors)
   * - 6
     - Model agreement over the search clocks cannot hold near a search threshold.
     - medium
     - The agreement row counts the clocks that ramp_error counts; the search clocks' difference is printed beside it. In the sign-off run of c831581 the search clocks differ by 0 LSB at every corner, and the counted clocks by 0 / 1 / 1 / 0 LSB (tt / ss / ss_cold / ff).
     - tran at every corner (code_diff_lsb, search_diff_lsb)
   * - 7
     - CI time was budgeted for tran alone.
     - medium
     - A budget for every bench, psr with the clock held, circuit faults on block benches.
     - CPU time of every bench in the README; CI wall time in each closing note
   * - 8
     - psr could fire an update on a residue near a threshold, a 2 mV jump of VRES unrelated to coupling.
     - medium
     - After lock the clock is held low, so no update can fire; G_S comes from a 2 mV step of VIN in the same run.
     - psr at every corner
   * - 9
     - A 5 fF ripple budget contradicted a 16 um wide A1 input.
     - medium
     - A1 is 8 um by 2 um (4.6 fF of gate-drain capacitance, 5.5 fF of coupling from VRES to ripple-carrying nodes at tt); the budget is 6.5 fF after row 13.
     - psr at every corner
   * - 10
     - A2's output common mode cannot stay within 0.75 to 0.95 V over the supply range.
     - low
     - It is a fixed 0.2 to 0.3 V below VDDA. Measured 0.135 V at ss_cold and 0.16 V at ff; the quantizer is checked with its input up to VDDA - 0.13 V.
     - rdy and tran at ss_cold and ff
   * - 11
     - A reset pulse that spans no clock edge left the old code on the DAC.
     - medium
     - RST_N asserts asynchronously to D = 64 and releases at a clock edge through two flops.
     - RTL bench case with a 3 ns pulse; tran resets
   * - 12
     - A code resting at 0 or 127, or on a static input, is never refreshed, so hold-node leakage opens a dead zone of tens of LSB after milliseconds.
     - high
     - conversion_control forces an update (EVT high, CNG low, D unchanged) after 16 clocks without one (row R3).
     - RTL bench cases at codes 0, 93 and 127 with the exact interval; leakage bench; the model's idle sweep, in agree until the sign-off run of c831581 (0.023 to 0.136 events per clock with noise) and in tran since, at every corner (idle_event_rate)
   * - 13
     - The ripple bench measured only half of the residue's movement, since an update at the ripple's trough leaves the coupling of the full swing.
     - medium
     - psr reports the peak-to-peak movement of VRES divided by G_S, and the coupling budget is 6.5 fF.
     - psr at every corner (residue_ripple_mv)
   * - 14
     - Q could change at the clock edge that registers it.
     - medium
     - The quantizer registers Q and changes it only when a conversion completes, 29 to 35 ns into the clock at every corner. RDY, which first fell with SMP's rise and raced the same edge, now stays high until the next sampling ends. The logic's flow takes Q and RDY 25 to 40 ns after the rising edge (SMP falls at 25 ns and RDY comes within 15 ns), and the routed logic has 0.573 ns of setup and 0.123 ns of hold slack (flow bench in the sign-off run of c831581) at worst over the kit's slow and fast corners with a 5 % derate.
     - rdy at every corner; flow bench (flow/conversion_control/constraint.sdc, worst_slack_ns)
   * - 15
     - Lock was judged against the segment's own settled code, so a code stuck at 64 or settled on a wrong level passed.
     - high
     - Lock is judged against (VIN - VREFN)/LSB plus one static offset shared by the three DC inputs; a segment whose settled code is more than 1 LSB from it never locks.
     - tests/test_measure.py (stuck and wrong-level cases); tran
   * - 16
     - NMOS-only switches at VCM have 45 kOhm um at ss_cold, and a park switch wide enough to settle the top plate moved it by 50 to 70 mV through its channel and overlap charge.
     - high
     - Transmission gates whose PMOS has its body on VCM, equal widths; -9 to +2 mV of injection over the corners.
     - memory and tran at every corner
   * - 17
     - Short-channel switches at mid-rail are nearly off at ss_cold, so VRES crept for 15 ns after an update.
     - high
     - 0.5 um devices for every switch that passes a level near VCM.
     - memory and tran at ss_cold
   * - 18
     - Gate tunnelling of the switches that are on during tracking drives current into the hold node: VRES drifted by 0.24 mV/us in the ripple bench at ff, about 270 pA, and an operating point gave 240 pA at ff and -40 C and 21 pA at tt. The budget of 20 pA at 85 C counted junctions only.
     - medium
     - PMOS hold switches, which tunnel a tenth of what an NMOS does, and a refresh after 16 idle clocks (row R3).
     - leakage bench at every corner (hold_drift)
   * - R1
     - The quantizer's latch was a double-tail latch, where the specification names a StrongARM latch.
     - high
     - A StrongARM latch with a current-limited tail, 12 um by 0.5 um inputs in A B B A with end dummies and a 2 um by 0.5 um cross-coupled NMOS pair, drawn symmetric about the array axis. Its offset is 4.6 mV sigma at its input (30 samples at tt, schematic) against the 4 mV budget, after four sizings, and is listed in signoff/pending. The specification's offset row holds at 1.98 mV against 2.5 mV with the extracted latch.
     - offset (30 samples); rdy and quantizer_codes at every corner on the extracted netlist
   * - R2
     - Memory ran from -3.3 % at ss_cold to +0.6 % at ff in both step directions, wider than the 3 % window.
     - high
     - The NMOS halves of the transmission gates on VRES released charge that followed the residue. Every switch on TOP, VRES and the C_H2 plates is now a 0.2 um PMOS with its body on VCM, released in order (TOP at PHI2E, the C_H2 plate on VRES at PHI2, the plate on VCM at PHI1), and C_H1 and C_H2 were re-centred to 66 and 111 units. m is -0.58 % to +0.49 % over the corners, both directions, in the sign-off run. At the crossings it reaches +2.50 % (ss_bcs) and +1.52 % (ff_hot_low), which no re-centring closes; listed in signoff/pending.
     - memory bench at every corner (memory_pct, the worse direction)
   * - R3
     - 270 pA of gate tunnelling at ff and -40 C let a DC input near a threshold chatter long before the 255-clock refresh.
     - high
     - PMOS switches on the hold node (18 um of on-gate) and a refresh after N_R = 16 idle clocks. The drift over the interval is at most 0.015 LSB at the locked corners and 0.057 LSB at ff, 85 C and 1.08 V.
     - leakage bench at every corner (hold_drift) and at the hot crossings; RTL bench with the exact interval
   * - R4
     - tran took 18 to 29 CPU minutes per corner and the whole CI 174 CPU minutes.
     - high
     - 17-clock DC segments, 6 clocks above range, 100 ns trim levels, steps up to 2 ns in quiet stretches, only the vectors read are saved. reltol 1e-4 and xtrtol 3 stay, since xtrtol 5 stopped the modulator at ff and in a close decision at tt. tran took 1944 CPU s at ss_cold against 900 s and the CI 39.8 minutes and 207 CPU minutes, with the extracted quantizer. chgtol = 5e-14 cut tran by a third with the same codes, but stopped ngspice at ss in tran and at ss_cold in agree in a sign-off run, so it was dropped (doc/failures.md). With the model's benches and the agreement's transistor half the CI is further over its budget. Listed in signoff/pending.
     - tran and psr print cpu_seconds and cpu_per_clock; the CI's wall time and CPU minutes in the README
   * - R5
     - The model formed VRES without the hold node's static offset, but the agreement row compares raw codes.
     - medium
     - The model's hold-node run fits o_H after a step down and a step up at each corner (-0.49 and -0.53 mV at ss), and the model carries it with the pre-amplifier's output offset and the extracted quantizer's measured thresholds. In the sign-off run of c831581 the agree bench prints the offsets that ramp_error removes: transistors -0.40 / -0.49 / -0.50 / -0.40 LSB and model -0.40 / -0.40 / -0.40 / -0.40 LSB (tt / ss / ss_cold / ff).
     - tran at every corner (code_diff_lsb with transistor_ramp_offset_lsb and model_ramp_offset_lsb)
   * - R6
     - LVS fails if the layout adds dummy units and dummy fingers that cells/quantizer.sp lacks.
     - medium
     - The 50 ring units of each array and the two input dummy fingers are listed in cells/quantizer.sp with their real connections.
     - LVS of the drawn quantizer (154 devices match)
   * - R7
     - Less channel area on VRES raises the switches' resistance at ss_cold, and charge-cancelling dummies add leakage.
     - medium
     - The memory bench prints the settling time constant, the settling error 10 ns after the edge and the leakage beside m. With bottom-plate switches four times wider and a 12 um TOP switch, tau is at most 0.63 ns at ss_cold.
     - memory bench at every corner
   * - 19
     - The tran bench's static offset was -2.7 / -1.2 / -0.5 / -4.6 LSB, and at ff 1.12 V rested at code 126.
     - high
     - The park switch's NMOS half injected -9 mV. With every hold switch a PMOS at one bias, the park switch's release cancels what the TOP and C_H2 switches draw. The hold node's offset is -0.53 to +0.01 mV.
     - tran at every corner (static_offset within 1.5 LSB, code_above_range, events_above_range)
   * - 20
     - ramp_error counted the search's last trial when it lay within 1 LSB of the settled code, so the figure read 0.98 LSB at ff once the static offset was near zero.
     - medium
     - The counted clocks start after lock and after SEARCH falls, as the architecture's lock timing intends.
     - tests/test_measure.py (first_low); tran at every corner
   * - 21
     - Drawn wires carry 15 to 50 fF per logic net against the schematic's 3 fF, and RDY never rose on the first extracted netlist.
     - high
     - Switching tracks spaced apart, the SAR logic about nine times its first sizing, wider latch output inverters, output reset devices and tail, bottom-plate drivers three times wider. RDY is 8.5 / 14.0 / 11.5 / 5.4 ns on the extracted netlist.
     - rdy and quantizer_codes at every corner, extracted (signoff/quantizer.toml)
   * - 22
     - G_S runs from 0.244 at ff to 0.253 at ss_cold (trim search, sign-off run of commit a2189ec) against 0.25 within 1 %, because a sixth of the hold node is device and wire capacitance while the MIM corners move by 10 %.
     - low
     - None in this architecture. The trim search measures G_S G_A and takes it up. Listed in signoff/pending.
     - memory bench (hold_gain); trim search in every modulator bench
   * - 23
     - With the C_H2 plate on VCM released at PHI1, VRES moves by +37 to +70 mV during the update at ss_cold and ss, and dips by up to 18 mV when C_H2 rejoins at ss (the sign-off run's memory decks at ss_cold and ss, rerun with their waveforms written), so the pre-amplifier output swings by up to 205 mV and settles back within the sampling phase.
     - medium
     - None yet. 0.4 mV (0.05 LSB_q) of the settling is left at the end of sampling at ss_cold, which is the planned settling budget, and ramp_error at ss and ss_cold (0.88 and 0.86 LSB) may carry part of it.
     - memory bench at every corner (tau and the 10 ns settling error); tran
   * - 24
     - The model's first comparison at tt read 4 LSB on the ramp and 32 in the search, because the model's record k was the transistors' edge k - 1.
     - medium
     - Both code lists are indexed by the edge, and the same run then reads 0 on every clock.
     - tran at every corner
   * - 25
     - The extracted quantizer's thresholds are not an even grid: in the model's quantizer run at tt while the model was built (tree of commit 4b8e125) the thresholds to codes 1, 8, 9 and 15 lie at -7.25, -0.5, +0.75 and +6.75 LSB_q, so code 8 is 1.25 LSB wide, and a model with alpha and one offset misses by up to 0.25 LSB.
     - medium
     - The model takes the four measured thresholds, each within 0.125 LSB_q, and spaces the others evenly on each side of code 8.
     - the model's quantizer run at every corner; tran
   * - 26
     - At ss and ss_cold the transistors' codes sit one LSB below the model's for five or six clocks before the top of the ramp, where every input lies 0.1 LSB from a threshold. The transistors' ramp offset is 0.09 and 0.10 LSB lower than the model's (sign-off run of c831581).
     - low
     - The agreement held at 1 LSB, the row's limit, while the threshold probes resolved 0.125 LSB_q. The thresholds are now bisected to 1/32 LSB_q and the model carries the input path's and the DAC's gains apart (row S7).
     - tran at ss and ss_cold
   * - 27
     - chgtol = 5e-14, which cut tran by a third with the same codes at tt, stopped ngspice with a timestep too small in tran at ss and in agree at ss_cold in the sign-off runs of df2bd5a and 0dbe664.
     - high
     - Dropped. tran runs at the default chgtol, as in every earlier sign-off run.
     - tran at every corner in CI
   * - S1
     - The drawn quantizer gave gross codes near a threshold. At ss, extracted, a sweep in 10 uV steps across the threshold 7|8 gave code 3 between runs of 7 and 8, because both latch outputs hung near 0.45 V, both rise nodes reached 0.85 V, and the idle detect and the bit stacks took that as a decision.
     - high
     - The pull-downs of idle and of the six bit nodes end on the other side's rise node, so they conduct only once one side leads by an NMOS threshold, and a slow decision comes late with a code beside the threshold. The latch's tail went from 2 to 4 um and its cross-coupled NMOS pair from 2 by 0.5 um to 3.3 by 0.3 um, so a balanced latch regenerates in time. In the quantizer's configuration of the sign-off run of commit 75bd50a every bisection conversion gives a code beside its threshold and RDY is at most 8.2 / 13.5 / 11.7 / 5.2 / 6.5 ns (tt / ss / ss_cold / ff / ff_hot) against 15 ns. The offset row reads 1.61 mV sigma at VRES in the same run, with 4.67 mV at the latch.
     - rdy in signoff/quantizer.toml at every corner, extracted: the bin centres and the thresholds 7|8, 11|12, 5|6 and 8|9 bisected to under 1 uV, both sides (rdy_delay, quantizer_codes); offset at tt
   * - S2
     - The sign-off took 317 to 341 CPU minutes, 70 % of it in tran and in agree, which repeated tran's ramp on transistors, so a 2-core machine could not finish it in 120 minutes.
     - high
     - The agreement row reads tran's own run and agree is gone. The modulator's transient, the trim search and psr run at reltol 5e-4, which gave the same code after all 111 edges of tran at tt and ss_cold and the same ripple within 0.1 uV (reltol 1e-3 stopped tran with a timestep too small, doc/failures.md). DC segments end four clocks after lock, the offset deck is shorter, and the bisections beside the quantizer's thresholds run once per corner, in the quantizer's configuration. The sign-off run of commit 89ae61f took 198 CPU minutes and 36.3 minutes of wall time on 8 cores, against 317 before and the 180 aimed at. The sign-off run of commit 75bd50a took 79 CPU minutes, and 41 minutes pinned to two cores, on a machine about 2.5 times as fast, so cpu_budget left signoff/pending. The sign-off run of commit ca8b446, with tran_bottom, took 91 CPU minutes, and 51.5 minutes pinned to two cores.
     - /usr/bin/time of .ci/run on a clean clone; cpu_seconds of tran and psr at every corner
   * - S3
     - A still input makes events. The model's idle sweep gave 0.02 to 0.14 events per clock with noise, and one level in twenty made an event on every clock without noise at ss_cold.
     - high
     - None yet. The quiet mode is a later part. tran now prints the events after lock of each DC segment on the transistors and the model's idle rates with and without noise at every corner, which gate nothing. In the sign-off run of commit ca8b446 the 0.6 V segment made 2 events after lock at ss and no other segment made any, and the model made 0.164 / 0.188 / 0.129 / 0.166 events per clock with noise and 0.010 / 0.050 / 0 / 0.053 without (tt / ss / ss_cold / ff); without noise one level in twenty made events at tt and ss and two at ff.
     - tran at every corner (events_after_lock_060, _105, _015, idle_event_rate, idle_event_rate_noiseless)
   * - S5
     - Every bench drives VCM through 50 Ohm, and VCM takes charge at every clock: the DAC's bottom plates return to it at the transition into tracking and the top plate parks on it in the update. In hand runs of tran on commit b1118a2 with VCM through 1 kOhm (VIN 1 kOhm, references 50 Ohm, one corner each) the ramp error is 0.53 / 0.96 / 0.73 LSB at tt / ss / ff against 0.04 with 50 Ohm, lock is 9 clocks, and at ss_cold the transient stopped with a timestep too small at 2.44 us. In that run at ss, rerun by hand with its waveforms saved, VCM is kicked by up to 85 mV at the transition into tracking and is within 0.33 mV of 0.6 V 15 ns after the edge, VRES moves by up to 149 uV from 15 to 24 ns on the locked clocks (3.3 uV with 50 Ohm), the pre-amplifier's output still moves by up to 2.0 mV in the last 3 ns of sampling (0.2 uV), and RDY comes 9.75 to 11.76 ns after SMP falls, high at every next edge.
     - high
     - None yet. It belongs to the work on sources and supplies of an SoC. The datasheet's VCM row states the 50 Ohm source that the rows were run with, and the figures with 1 kOhm.
     - hand runs of tran with VCM through 1 kOhm at tt, ss, ss_cold and ff on commit b1118a2; no bench in CI drives VCM through 1 kOhm
   * - S7
     - The model held one gain and one offset over the whole range and thresholds measured to 0.25 LSB_q, so the transistors read one LSB lower than the model on many clocks above mid-scale.
     - medium
     - The model carries G_S with its bow k_S, G_D and the tracking gain G_T apart, the measured weights of bits 5 and 6, and six thresholds bisected to 1/32 LSB_q on the extracted quantizer. In the sign-off run of commit ca8b446 code_diff_lsb and the mean difference are 0 at every corner. At ss the search of the 0.6 V segment differs by 64, because that input lies on the DAC level of code 64 and the first decision is a toss.
     - tran at every corner (code_diff_lsb, mean_diff_lsb, search_diff_lsb)
   * - 28
     - With the bow k_S in the model, SNDR at ss is 51.5 dB (sign-off run of commit 75bd50a), under the 52 dB stretch, against 55.0 dB without it in an earlier run. The same parameters with k_S at zero gave 56.5 dB.
     - medium
     - The bow came from the hold node (row 32). With C_S parked on the references k_S is -3.9e-4 per volt at ss, and SNDR is 56.1 dB in the sign-off run of commit ca8b446.
     - model at ss (sndr_db); tran (mean_diff_lsb)
   * - 29
     - Through an update the hold node's gain is 2.3 to 3.7 % below its tracking gain at ss and ss_cold, while the trim search measures the tracking gain, so the loop gain through an update is about 0.975 at ss and 0.957 at ss_cold.
     - medium
     - None yet. It belongs to the work on the loop gain over temperature. With C_S parked on the references the gap is 1.9 % at ss (the model bench of the sign-off run of commit a2189ec, 0.2467 against 0.2514) and 2.9 % at ss_cold (the model bench run by hand on commit 898ab17, the same circuit). Listed as update_loop_gain in signoff/pending.
     - the model's hold-node run (input_gain against hold_gain)
   * - 30
     - The rdy bench's bisections start each run from zero, and the half-step midpoint charges with a time constant near 30 ns, so at ss it sits at 0.570 V of 0.600 V when sampling ends. The thresholds that it bisects lie 0.01 to 0.03 LSB_q from the settled ones.
     - low
     - None in the rdy bench, which asks for codes and RDY beside whatever threshold the latch sees. The model's threshold run leaves out the conversions of its first 200 ns.
     - rdy in the quantizer's configuration; the model's quantizer run
   * - 31
     - At ff, 85 C, 1.32 V codes 13, 14 and 1 read wrong: coupled armed nodes and a short latch reset.
     - high
     - Shielded armed wires, arming gates at the supply end, 4 um output reset, wider driver PMOS.
     - rdy at ff_hot
   * - 32
     - At ss_cold the static transfer bent 0.41 LSB: C_S's bottom, parked on VCM, lagged the DAC's.
     - high
     - C_S's halves park on VREFP and VREFN through full-overdrive switches.
     - tran_bottom at ss_cold; tran at every corner
