# Design failures

Each entry is a failure met while the circuit was built and closed over its corners, with its cause and the fix. Figures come from block benches run with `signoff sim` or plain ngspice at the corner named.

## Feedback DAC and hold node

**NMOS-only switches at VCM had no drive when cold.** A long-channel NMOS passing 0.6 V from a 1.08 V gate measured 45 kOhm um at ss_cold, and a short one 3.5 MOhm um, so a park switch sized to settle the 556 fF top plate to 0.1 % had to be 40 um wide. Its channel and overlap charge then moved the top plate by 50 mV at tt and 70 mV at ff, an input offset near 20 LSB. Fix: every switch on TOP, VRES and the C_H2 plates is a transmission gate whose PMOS has its body on VCM, with equal NMOS and PMOS widths. The park switch now measures 1.2 kOhm at ss_cold and injects -9 to +2 mV over the corners.

**PMOS gates driven from a VCM rail were too slow and did not hold the switch off.** An inverter powered from VCM took 1.2 ns to reach half swing at ss_cold, and a PMOS gate resting at VCM conducts once VRES rises above VCM by a threshold, which the search does. VRES then followed the parked top plate during the hold. Fix: the PMOS gates swing between VSS and VDDD from ordinary inverters.

**Short-channel switches at mid-rail were almost off at ss_cold.** The VIN switch, the C_S park switch and the DAC bottoms' VCM gates used 0.13 um devices, whose threshold near 0.6 V left VRES creeping for 15 ns after each update. Fix: 0.5 um devices there.

**The converter's gain was 9 % low at ss and ss_cold.** The 4 um park switch of C_S's bottom plate settled with a 1.7 ns time constant in a 3.5 ns update, so C_S kept a charge error proportional to VIN - VCM: 1.05 V converted to 113 instead of about 120, and the ramp error reached 56 LSB. Fix: a 16 um switch, 0.4 ns at ss_cold. It moved the hold node's memory at ss_cold from -0.4 % to -3.3 %, which is not re-centred yet.

**The hold node kept 8 % of the old residue and G_S was 0.211.** The parasitic of VRES was 139 fF rather than the planned 100 fF, because the channels of the switches that are on during tracking add charge that follows the residue, and the top plate carried a further parasitic. Fix: C_H2 of 104 units and C_H1 of 41 units, which gave G_S = 0.2506 and m = 2.8 % at tt before this change and is measured at every corner by the memory bench.

**Memory still followed the old residue, -3.3 % at ss_cold to +0.6 % at ff.** The NMOS halves of the transmission gates on VRES released charge that depended on the residue as TOP and C_H2 opened together. At ss_cold VRES jumped by +3.5, +6.3 and +9.7 mV for old residues of -63, -41 and -9.5 mV. Fix: every switch on TOP, VRES and the C_H2 plates is a PMOS of 0.2 um with its body on VCM, and the switches open in order (TOP at PHI2E, the C_H2 plate on VRES at PHI2, the plate on VCM at PHI1), so what the first two leave on VRES is shared with C_H2 and cancels in the exchange. C_H1 and C_H2 were then re-centred to 66 and 111 units. Memory now spans -0.67 % (ss_cold) to +0.49 % (ff), both step directions (memory bench, `signoff sim`, each corner).

**VRES settled with a time constant near 2 ns at ss_cold, not 1 ns.** The DAC's bottom-plate switches to VCM dominated, at 41 kOhm um for the NMOS and 54 kOhm um for the PMOS at 0.6 V. Doubling the C_H2 switches changed nothing. Fix: bottom-plate switches four times wider and a 12 um TOP switch, 0.63 ns at ss_cold.

**Static offset up to -4.6 LSB at ff, where 1.12 V rested at code 126.** The park switch's NMOS half put -9 mV on VRES. PMOS switches alone gave -15 mV at tt, a PMOS compensator on TOP +6.5 mV, and a tuned compensator on the transmission gate +0.7 mV at tt but +3.5 mV at ss_cold, where its NMOS has no overdrive. Fix: every hold switch is a PMOS at one bias, so the 16 um park switch's release cancels what the TOP and C_H2 switches draw as they close. The hold node's offset is now -0.53 to +0.01 mV over the corners, and tran at ff reads 0.0 LSB.

**Gate tunnelling of 240 to 270 pA into VRES at ff and -40 C.** An NMOS that is on pushes 37 pA/um into the node at ff (L of 0.5 um), a PMOS draws 3.7 pA/um out. Fix: PMOS switches only, 18 um of on-gate on the node, and a refresh after 16 idle clocks. The drift over the refresh interval is at most 0.015 LSB at the locked corners and 0.057 LSB at ff, 85 C and 1.08 V (leakage bench).

**A false leakage of about 30 pA at tt.** The bias voltage still crept by 0.6 mV until 2.5 us and moved VRES by 20 uV through A1. Fix: the leakage bench opens its window at 2.9 us.

**Memory under mismatch read high with small steps.** The two orientations of C_H2 use separate switches, so their offsets alternate from one update to the next. Fix: the mismatch bench steps by 24 LSB, where sigma is 0.10 % instead of 0.26 % with 8 LSB.

**The static transfer bent at 1.08 V, and the ramp row held or failed by the input's history at ss_cold.** With the code walked from 8 to 120 and back in steps of 8, VIN at each code's ideal level, five updates at each (a hand deck built like the memory bench, schematic hold node, 300 fF for the quantizer), VRES - VCM read -0.57 mV at code 8, -0.27 mV at 40, -0.62 mV at 64 and -1.52 mV at 112 at ss_cold: 0.41 LSB at the input peak to peak about the best line, 0.28 LSB at ss, 0.04 LSB at tt and 0.03 LSB at ff. Driving only the update inverters from 1.32 V cut it to 0.11 LSB, and only C_S's park switches 0.15 LSB; boosting the park, join, track, hold or bit drivers changed nothing. Cause: C_S's bottom, parked on VCM through switches with 0.48 V of gate drive, reached VCM about 0.5 ns after the DAC's bottoms reached the references, so the park switch let TOP swing and then recover with a 1.1 ns time constant. At the park's release TOP was still 2.2 mV below VCM at code 120, by an amount that followed VIN and the code. Fix: C_S in two halves of 64 units whose bottoms take VREFP and VREFN in the update, through 8 and 4 um switches with full overdrive. The same deck reads 0.10 LSB at ss_cold, 0.09 at ss, 0.02 at tt and 0.03 at ff, while the memory bench at each corner moves memory by at most 0.47 % (ss, now -0.20 %), G_S by under 0.1 % and the hold node's offset by at most 0.31 mV. The cost: the conversion is referred to the mean of VREFP and VREFN, so VCM must equal it; with VCM 10 mV high the same deck at tt moved by 9.3 mV at the input, where the old circuit moved by 0.7 mV. On the tran bench at ss_cold with VIN at 0.1 V for 30 clocks before the ramp's reset, the old circuit read 0.988 LSB with its errors spanning 1.94 LSB, and the new one reads 0.038 LSB; by hand the same bench read 0.038 / 0.037 / 0.043 LSB at tt / ss / ff (`signoff sim` of commit 2ca724f's circuit). Attempts left out: a 32 um park switch in four fingers with a 24 um join (0.06 LSB, but memory -1.75 % at ss_cold and G_S 0.235 at ff, and re-centred with C_H1 of 57 and C_H2 of 100 units memory still spanned -1.42 to +1.31 %); a 32 um park with the 12 um join (static offset +5.4 mV at VRES at ss_cold, +8.5 mV at ff); a 32 um park in one finger (3.7 LSB); C_S's park on VCM at twice the width (0.47 LSB); its halves switched by copies of bit 6's switches (0.13 LSB); 4 / 2 um, 6 / 3 um and 12 / 6 um switches to the references (0.18, 0.11 and 0.14 LSB).

**A single PMOS finger wider than about 16 um loses its current in the kit's model.** At 10 mV and the gate at VSS with source and body on VCM, a 0.2 um PMOS passes 0.49 uA/um at ss_cold up to 12 um in one finger, 0.43 at 16 um, 0.26 at 20 um and 0.02 at 32 um, and 0.49 uA/um at any width in fingers of 4 um; the same holds at tt, ss and ff. A single NMOS finger grows stronger with width instead. Fix: no single PMOS finger above 16 um; a wider switch is fingered.

## Simulation set-up

**The operating point failed with `method=gear reltol=1e-4`.** Gmin and source stepping both failed on the whole modulator, whose hold node and quantizer top plates have no DC path, while the logic's undefined outputs sat at half of VDDD. Fix: default integration, `rshunt` in the modulator benches, undefined logic outputs at 0 V, a clock that starts high so the quantizer's logic is cleared, and a reset that falls at 1 ns so the logic's asynchronous reset sees an edge.

**The quantizer held a decision between equal inputs through the power-up.** The clock stayed low for the 2 us of the power-up, so SMP never rose, the SAR logic was never cleared, armed0 floated at 0.6 V and the latch sat balanced until 1.95 us at tt. With the 4 um output reset its late decision stopped the modulator's transient with a timestep too small. Fix: the clock is high through the power-up and falls half a period before the first edge, so the quantizer samples while the bias settles and converts once before the logic's first clock.

**`rshunt=1e12` drew 210 pA from the hold node.** It reaches the inner node of every MIM unit, 350 of which sit on VRES and the top plate, and VRES drifted by 0.19 mV/us in the ripple bench. It also left the offset bench stopping with a timestep too small on VREFP. Fix: `rshunt=1e14`, which draws 2 pA; at 1e15 the operating point of the ripple bench was not found.

**The whole modulator took over 30 CPU minutes at tt for 126 clocks.** Each Newton iteration loaded 580 PSP devices, 410 of them in the kit's standard cells of the quantizer and clock generator, and ngspice cuts trtol to 1 once XSPICE devices are present. Fix: the quantizer's logic and the clock generator were rewritten as hand-drawn gates (248 to 120 and 162 to 49 devices), the DAC's bit drivers became stacked switches (158 to 113), and `set xtrtol=3` relaxes the step control. At 7 the run stopped with a timestep too small.

**The quantizer's codes were wrong at the default reltol.** At 1e-3 ngspice took 180 to 240 ps steps through a latch decision, longer than its regeneration time constant, so decisions 0.5 LSB from a threshold flipped. Fix: `reltol=1e-4` for every simulation of the configuration.

**xtrtol = 5 stopped the modulator.** It saved about a sixth of the time points, but at ff the run stopped 0.63 us after the first clock with a timestep too small, and at tt it stopped in a close StrongARM decision. Fix: xtrtol stays at 3, with steps of up to 2 ns in the quiet stretches.

**The ripple bench stopped at ff once C_S parked on the references.** In the sign-off run of commit 3ace0e9, psr at ff stopped with a timestep too small at 2.0129 us, as the timer ended PHI1E in the first clock; tran at ff and psr at the other corners ran. Its transient started from a 0.5 ns step where tran takes 0.2 ns. Which device set the step there was not found: the clock generator's timer and pulse nodes moved fastest at the last accepted point, and nothing on the hold node did. Fix: psr takes tran's 0.2 ns, which ran at all four corners with the same ripple within 5 uV (0.846 / 0.793 / 0.731 / 0.888 mV, tt / ss / ss_cold / ff, `signoff sim` on the fixed tree). reltol 3e-4 and a 1 ns largest step also passed the same instant in a hand run that stopped at 2.2 us.

**vntol = 1e-5 changed close decisions at ss_cold.** The 63/64 alternation of the 0.6 V segment became a steady 63, so the DC decisions depend on the Newton tolerance. Not adopted.

The entries below come from an 18-clock deck of the whole modulator (power-up, the search from reset at 0.6 V, then a ramp of 4 LSB per clock), run in plain ngspice at tt with trim code 1 unless named. Its reference took 69,976 Newton iterations over 13,684 time points and 5,646 rejected ones. Iterations are quoted because the CPU seconds of one run varied by 20 % with the load of the machine.

**The extracted quantizer did not make the modulator slower.** The schematic quantizer took 73,359 iterations and 14,344 time points, and the extracted netlist without its 820 parasitic capacitors took 70,988, against 69,976 with them. The codes were the same in all three. Not a fix. The time goes to the PSP model, whose evaluation is two thirds of the CPU time, over about 650 time points a clock.

**`option klu` doubled the Newton iterations.** KLU took 10.9 iterations per time point against 5.1 with Sparse, 172,130 in all, and 2.2 times the CPU time, with the same codes. Not adopted.

**Plain capacitors in place of cap_cmim only shrank the matrix.** Without the kit's 55 mOhm series resistor the circuit has 1,247 equations instead of 2,006, and the run took the same time points and about 8 % less CPU time. It would change the kit's model, so it was a measurement only.

**xmu = 0.45 left the time points as they were.** Damping the trapezoidal rule gave 13,648 time points and 5,526 rejections, so ringing does not set the step, and it moved VRES by up to 27 uV. Not adopted.

**abstol = 1e-10 saved 2 % of the iterations.** Not adopted.

**xtrtol = 4 saved 8 % of the iterations.** VRES moved by at most 10 uV, but the charge tolerance below saves more for the same change of VRES. Not adopted.

**chgtol of 7e-14 and above moved VRES too far.** At 7e-14 and 1e-13 the deck took 39 % and 45 % fewer iterations with the same codes, but VRES at the sampling instants moved by up to 84 and 109 uV. With xtrtol 2, chgtol 1e-13 took 39 % fewer and moved VRES by 81 uV. A tighter chgtol of 3e-15 moved VRES the other way by up to 20 uV, which is the error of the reference itself. Not adopted.

**The tran bench spent its time on 10 ps steps through every edge, and a looser chgtol stopped ngspice.** A clock took about 650 time points, 420 of them in the 8 ns of the conversion and 250 about the rising clock edge, with about five Newton iterations each when rejected steps are counted. ngspice holds the truncation error of a charge below chgtol to reltol times chgtol, 1e-18 C at reltol 1e-4, and most charges of the logic, the latch and the switch gates are that small. chgtol = 5e-14 took 34 % fewer iterations at tt, 38 % at ss_cold and 33 % at ff on the short deck, with the same codes and VRES within 52, 36 and 49 uV of the reference, and in the tran bench at tt the 111 codes, CNG and SEARCH stayed the same while the CPU time fell from 2051 to 1338 s, both runs side by side on one machine. In the sign-off run of commit df2bd5a, though, it stopped ngspice with a timestep too small in tran at ss (at 2.19 us) and in agree at ss_cold (at 3.64 us), and the other six runs gave 1282 to 1321 s for tran and 984 to 1090 s for agree. A repeat of such a run at the default chgtol (commit 0dbe664) gave its figures, but signoff voids a run whose command names an ngspice error, and it should, so that was dropped too. Not adopted: tran and agree run at the default chgtol.

**reltol 1e-3 stopped the modulator with a timestep too small.** The tran bench at tt, with the configuration's reltol of 1e-4 replaced by 1e-3 for its transient alone, stopped at 6.59 us, in a conversion on the ramp, after 259 time points per clock against about 650. With xtrtol 1 instead of 3 it finished at tt and ss_cold in 1295 and 1323 CPU s with 419 points per clock. Fix: reltol 5e-4 with xtrtol 3 for the modulator's transient, 355 points per clock. At tt and ss_cold it gave the same code after each of the 111 edges as 1e-4 in 1163 and 1192 CPU s, against 1985 and 2043 s (tran at each setting on the tree of commit a512850 under `signoff sim`, with the trim search at the same setting and the same trim code). The trim search and every other deck keep 1e-4.

## Pre-amplifier and bias

**The bias current followed VDDA by 6 % per 100 mV.** DIBL of the degenerated core NMOS caused it. Fix: an NMOS cascode on that device, biased from a long narrow diode, which gives 0.7 % per 100 mV.

**gm R of the reference fell 10 % at ss_cold with K = 4.** The core ran in moderate inversion. Fix: K = 16, which holds gm R within 1.5 %.

**A2's tail current followed VDDA through A1's output level, spreading the gain 24 % over the corners.** Fix: a cascode on VCM and longer tail units, giving 15 %.

**A 16 um by 1 um input pair had 9.2 fF of gate-drain overlap.** The kit's overlap is 0.58 fF/um, not 0.36. Fix: 10 um by 1.6 um, the same 16 um2, with 5.75 fF.

**A single MIM plate of 128 units' area gave 254 fF, not 278 fF.** It lacks the perimeter capacitance of the separate units. Fix: the bench's stand-in plate is sized for 278 fF.

## Quantizer

**Ten code errors at tt with the default tolerance.** Decisions 0.5 LSB (3.9 mV) from a threshold fall below ngspice's default reltol on the floating top plates. Fix: `reltol=1e-4` in the rdy bench.

**The operating point failed with the tighter tolerance.** The logic latches were undefined with SMP starting low. Fix: the bench starts with SMP high, which clears the logic.

**Timestep too small at ss_cold on VREFP.** The 50 Ohm reference drove a node of a few fF. Fix: 20 fF wire estimates on the VREFP and VREFN rails.

**The StrongARM latch had 9 to 19 mV of offset sigma.** Its integration ended within about 100 ps, so the cross-coupled pair and the decision gates dominated. Fix: a double-tail latch with a current-limited tail, 3.6 mV.

**The StrongARM latch stopped the simulator at ss and ss_cold.** With the trapezoidal rule the rdy bench ended with a timestep too small on VREFP during a decision, and with Gear integration its operating point failed at ss_cold while the modulator benches took twice the CPU time. Fix: the rdy bench starts from zero with ramping supplies and skips the operating point, as the modulator benches do, and the trapezoidal rule stays.

**The StrongARM latch's offset was 5.3 to 5.8 mV sigma with a 0.3 to 0.5 um tail, 8 um by 0.5 um inputs and a 1 um by 0.3 um cross-coupled NMOS pair.** Gate shifts of 10 mV on single devices at tt showed that the inputs reach the input at 0.99, the cross-coupled NMOS at 0.33 to 0.41, the cross-coupled PMOS at 0.02 and the reset devices at 0.03, so the cross-coupled NMOS pair was the second term. Fix: a 2 um by 0.5 um cross-coupled NMOS pair (4.8 mV), then 12 um inputs with a 1 um tail (4.5 mV, 30 samples, RDY 11.5 ns at ss). 16 um inputs gave 4.6 mV and RDY 12.1 ns, and a 1 um by 1 um cross-coupled pair RDY 16.8 ns, so the latch stays at 4.5 mV against its 4 mV budget.

**The series half unit had a floating middle node.** Fix: a PMOS ties it to VREFP while sampling.

**A bit was armed during the previous bit's decision in the hand-drawn SAR logic.** The idle signal arrives two gates after the latch output and the capture after one. Fix: arming also needs the latch clock low.

**A shared arming node dumped its charge into the next bit mid-decision.** Fix: each bit has its own arming stack, with the bit-set devices at the supply end.

**The output register's pass gate opened onto a floating bit node and lifted it to 0.5 V.** Fix: Q3 to Q1 are taken from the driven bottom plates.

**A losing bit node leaked away while the latch held the LSB for 20 ns.** Fix: cross-coupled PMOS keepers.

**The series half unit's floating middle node rang under the MIM units' 55 mOhm and stopped the simulator.** Fix: the half unit moves to a rhigh divider's midpoint near 0.6 V.

**alpha was 1.023 with 116 fixed units.** The top-plate parasitic was 9.4 units, not the 4.6 estimated. Fix: 111 fixed units, alpha 0.999.

**RDY fell when SMP rose, racing the logic's clock edge.** Once the logic clock trailed SMP by a few hundred ps more, the logic saw RDY low at every edge, took no step in normal operation, and the ramp went untracked by 57 LSB at every corner. Fix: RDY holds itself high while SMP is high and falls when the next sampling ends.

**RDY rose 25 ps before Q at ff.** Q rose through two series PMOS into its load. Fix: stronger output gates and a delay cell on RDY.

## Layout of the quantizer

**RDY never rose on the first extracted netlist.** The SAR logic was sized for 3 fF wire estimates, the drawn nets reached 15 to 100 fF (45 fF of coupling between convert and clear alone), and the latch fired again before the next bit was armed. Fix: long switching tracks spaced apart, complementary devices sharing slots, nets with disjoint spans sharing tracks, and the logic resized to about nine times its first sizing in three steps. The LSB's pass gate stayed at 0.3 um, because wider it loaded one latch output and gave three code errors at ff.

**The double-tail latch was 3 LSB off on the extracted netlist, and the first StrongARM layout about -4 mV.** The clock and tail nodes coupled unequally into the two sides (fall_p to the tail 2.5 fF against 1.0 fF, the outputs to VSS 6.9 fF against 3.3 fF, and the switch wire ran beside one output). Fix: the differential tracks are paired between VSS shields, the input halves face each other, the tail sits on the axis under the switch wire, and the clock leaves on both sides of the outputs.

**RDY at 18 ns at ss once drawn.** Fix: idle gate pull-ups and the latch's output reset devices doubled, the tail widened to 2 um, then the bottom-plate drivers tripled so that the DAC settles between decisions at ff. RDY is 14.0 ns at ss on the extracted netlist.

**The half step came late and its midpoint drooped by 40 mV.** About 15 fF of wire on bottom_half hung on 0.3 um devices. Fix: 1 um half-step drivers.

**The top-plate parasitic was about 49 fF a side, not 20 fF.** Fix: 104 fixed units instead of 111. The loop gain read from the top-plate waveforms of one rdy run at tt is 0.99 to 1.00; no row checks alpha on its own.

**DRC and LVS slips while drawing.** Source and drain jogs on Metal2 0.20 um apart (M2.b), lone via pads under the minimum metal area (M2.d to M4.d), a TopMetal1 VDDA strip 1.51 um from the array ring (TM1.b), a Metal5 VSS spine that crossed the channel's tracks and shorted VSS and VDDA to the references, and a centre unit whose bottom plate floated among switched units. Fix: 0.29 um jogs, 0.38 um pads on lone via stacks, the strip placed from the ring, spines outside every block, and a switched block whose corner units join the VSS mesh.

**A failed layout script left a stale GDS.** `klayout -zz -r` returns 0 on SystemExit. Fix: the script raises RuntimeError, which exits with 1.

## Decisions near a threshold

**Gross codes when the latch decided slowly.** An input within a few microvolts of a threshold balances the StrongARM latch. At ss both outputs hung near 0.45 V and both rise nodes reached 0.85 V, which the idle NOR and the bit stacks took for a decision. The latch clock fell before the latch had resolved, both MSB bit nodes were pulled to about 0.5 V, and the later bits were armed from there. A sweep in 10 uV steps across the 7|8 threshold of the clocked rdy deck at ss, on the extracted netlist of the layout at commit a512850, gave code 3 at -0.406 LSB_q between runs of 7 and 8 (plain ngspice), and a first version of the rdy bench's bisection gave codes 3 and 11 on the two sides of that threshold. Fix: the pull-downs of idle and of the six bit nodes end on the other side's rise node instead of VSS. They conduct only once one rise node leads the other by an NMOS threshold, so the latch keeps its clock until it has resolved and a slow decision comes late with one of the two codes beside the threshold. The rdy bench now bisects the thresholds 7|8, 11|12, 5|6 and 8|9 to under 1 uV, and all 192 conversions of the bisections gave such a code at the four corners (rdy bench, signoff run of the quantizer configuration).

**Moving the pull-downs slowed every decision.** The losing rise node lifts by 0.2 to 0.3 V while both outputs fall together, which weakens the set. On a hand-edited copy of the extracted netlist at ss, RDY at code 8 grew from 13.8 to 15.2 ns. Fix: idle's pull-downs widened from 1.35 to 2.7 um, the clock's idle device shortened from 0.4 to 0.13 um, since arming needs no such delay, and RDY's output PMOS shortened from 0.5 to 0.3 um, which still leaves RDY 0.16 ns after Q at ff. The bin centres now take 8.9, 14.5, 12.2 and 5.7 ns at tt, ss, ss_cold and ff, against 8.5, 14.0, 11.5 and 5.4 ns before (the rdy decks of the signoff run, rerun in plain ngspice to print them apart).

**A balanced latch still needs 2 to 3 ns more at ss.** Near a threshold the two outputs part with a time constant of about 0.33 ns at ss, so an input within 1 uV of a threshold reaches RDY 2 to 3 ns after one at a bin centre. Widening the cross-coupled PMOS pair from 1 to 4 um took the 7|8 threshold at ss from 18.1 to 16.5 ns (rdy deck in plain ngspice on the extracted netlist). The worst RDY at ss was then 17.6 ns against the row's 15 ns, with 10.2 ns at tt, 14.1 ns at ss_cold and 6.4 ns at ff (rdy bench, signoff run of the quantizer configuration).

**A forced decision moved the threshold.** An NMOS stack on out_p, gated by both rise nodes, was to push a balanced latch to one side. Both rise nodes reach 0.2 to 0.3 V in every normal decision at ss and 85 C, the stack leaked there, and all inputs within 2 mV below the 7|8 threshold came out as 8. With a skewed NAND of the rise nodes driving the push instead, the codes were right but RDY beside the threshold fell only from 17.4 to 16.7 ns. Neither was kept.

**A stronger latch regenerates a balanced decision in time.** Hand runs bisected the 5|6 threshold at ss to under 1 uV on copies of the extracted netlist with their sizes edited, sampling for 24 ns with the divider's midpoint preset. In that deck the drawn latch read 16.8 ns. A tail of 4 um instead of 2 um gave 15.0 ns and one of 6 um 14.7 ns. With the 6 um tail, cross-coupled PMOS of 8 um gave 14.5 ns, and rise inverters of half the width gave 15.9 ns, since they charge the 35 to 45 fF of the rise nodes more slowly. Shortening the cross-coupled NMOS pair from 0.5 to 0.3 um at 2 um gave 13.3 ns, but the latch offset of sample 4 of the offset bench grew from 5.2 to 7.1 mV. A pair of 3.3 um by 0.3 um, which keeps its 1 um2 of gate, gave 12.6 ns with the 6 um tail and 13.3 ns with the 4 um tail. Drawn with the 6 um tail, the quantizer read 13.1 ns at ss, 7.9 ns at tt and 5.1 ns at ff beside a threshold (rdy bench, signoff run of the quantizer configuration), and ss_cold gave no value because four of its runs found no operating point in the version of the bench used then. But the offset bench at tt read 2.29 mV sigma at VRES and 6.27 mV at the latch. The extracted netlist orders its devices anew with every layout, so those 30 samples drew other mismatch than the run that read 2.00 mV. On sample 6 of the new draws the old sizes give a latch offset of -10.4 mV, the 6 um tail with the 3.3 um pair -11.7 mV, the 4 um tail with the 3.3 um pair -10.4 mV and the 6 um tail with the old pair -14.8 mV (offset deck in plain ngspice). Fix: a tail of 4 um and the cross-coupled NMOS pair of 3.3 um by 0.3 um. The signoff run of the quantizer configuration then reads RDY beside a threshold of 8.1 ns at tt, 13.3 ns at ss, 11.7 ns at ss_cold and 5.2 ns at ff, every conversion of the bisections gives one of the two codes beside its threshold, and no bin-centre code is off. The bin centres alone take 7.3, 11.8, 10.4 and 4.7 ns (the rdy decks of that run, rerun in plain ngspice to print them apart). The offset bench at tt reads 1.87 mV sigma at VRES and 5.13 mV at the latch over 30 samples, again on draws of their own. A forced decision after a time-out was not needed and was not built.

**Timestep too small in a balanced decision.** The bisection runs first allowed 5 ns steps through their 100 ns of sampling. A balanced latch then moved slowly enough for 0.45 ns steps, and the step that met its regeneration stopped ngspice at ss with a timestep too small on vrefp. Where it did not stop, the long steps shortened the apparent wait (RDY 15.6 instead of 16.4 to 16.5 ns at 11|12). Fix: steps of at most 0.2 ns in those runs, about 2 s more per conversion. After the latch's output reset was made 4 um wide, one run of the 7|8 bisection at ff stopped the same way at 0.2 ns, and the steps are now held to 0.1 ns.

**The LSB took the decision of bit 1 at ff, 85 C and 1.32 V.** The bin centres of codes 13 and 14 read 12 and 15 with RDY 1.2 ns early, and the bin centre of code 1 read 0 (rdy bench of the quantizer's configuration at that corner, extracted: code_errors = 4; the 8|9 threshold lay beyond +0.75 LSB_q). Two causes were found in the waveforms. The armed nodes float low until their bit is armed, and their Metal2 tracks ran beside decided and beside the stack nodes of their own bit, 1.4 to 4.3 fF each out of 14 to 22 fF. During the decision of bit 2, armed1 rose to 0.66 V, so bit 1's stack took part of that decision and left bit1_p_b at 0.71 V, and armed0 then rose to 0.55 V in the next reset and kept the latch clock on through the decision of bit 1. Separately, the winning latch output was up to 4.8 mV short of the other when the clock refired, so each decision leaned towards the one before: the LSB thresholds after a decision for the N side moved up by 0.3 LSB_q against the MSB's. Attempts that failed: a bit taken only once decided is high, which orders the arming by logic, started its pull-down 0.14 ns after idle fell, and the latch reset cut it off at 0.6 to 1.0 V. A weak hold fed back from the bottom plate finished such a bit too slowly, a stack without the rise device charged the stored node back from the other rise node (codes of 0 and 15 only), and a 6 um output reset with 2 um fall-node resets cut the pull-down shorter still (wrong codes at ff). A PMOS joining the latch outputs during reset moved the thresholds by 0.3 LSB_q through its unequal coupling to the clock (2.67 against 2.42 fF). The clock device at the armed end of the arming stack let 0.46 V through. With the 4 um output reset alone and the old bottom-plate drivers, the quantizer was right at ff, 85 C and 1.32 V, but RDY beside the 5|6 threshold at ss grew to 13.8 ns and the modulator's transient stopped at ff with a timestep too small at 6.5 us and read 1.04 LSB of ramp error at ss_cold (hand runs of tran, each variant drawn and extracted, with the power-up below). Fix: the armed wires run between VSS shields, each arming stack has its clock and decided devices at the supply end, the latch's output reset is 4 um instead of 2 um, and the bottom-plate drivers' PMOS are 2.7 and 4 um instead of 0.9 and 1.5 um, so a lifted capacitor settles before the next decision. The same hand runs of tran read 0.044, 0.855, 0.972 and 0.050 LSB at tt, ss, ss_cold and ff; at ss_cold that is again one LSB on a group of clocks less the mean's share, which moves with every change of the quantizer's thresholds. In a sweep of 39 inputs across the thresholds 8|9, 0|1 and 7|8 at ff, 85 C and 1.32 V (hand run on the extracted netlist), an armed node then stays below 0.25 V until the bit before it is set and below 0.34 V until the latch resets (armed0 below 0.08 V), the outputs are within 0.7 mV of each other at every refire, and a lifted bottom plate is within 0.34 mV of its end, referred to the top plate, 0.2 ns after the next clock edge. The rdy bench of the sign-off run of commit 75bd50a gives no code error at that corner, with the 8|9 threshold at +0.56 LSB_q.

## Clock generator and logic

**The cosim wrapper declared 15 output bits for 14 signals.** The padded top bit shifted every output by one node, so SEARCH read 0. Fix: `out[13:0]`.

**The operating point failed at ss_cold with an always-on hysteresis PMOS in the pulse detector.** Fix: the hysteresis branch is gated by the input through a series PMOS.

**The PHI1 width spread from 4.14 ns at ff to 7.45 ns at ss_cold.** The RC corners alone give 1.49 times, and the detector's slow edge at ss_cold added 1.3 ns. Fix: a PMOS-heavy detector that trips at a lower share of VDDD when slow, input-gated hysteresis, and PHI1E and PHI1 ended straight from the timer.

**The code jumped 4 LSB for one clock now and then (ramp error 4.1 LSB at tt).** The logic's input bridge had a 10 mV band between its thresholds, and a time point inside it gave the logic an unknown clock, so 0 to X and X to 1 counted as two rising edges. Fix: equal thresholds at half of VDDD.

**d_cosim's default delay of 1 ns put D after PHI1 at tt and ff.** Fix: `delay=100p` on the model.

**With rppd and cap_cmim the pulse timer's RC moved by 50 % from ff to ss, so PHI2 rose at 7.57 ns at ss.** No detector trip point made up for it. Fix: an NMOS gate as the timer capacitor, whose oxide corner opposes the resistor's; PHI2 now rises at 6.58 ns at ss.

**A FLIP toggle clocked from a slow edge and its inverse could race and cancel itself.** Fix: the master is clocked by PHI2 and the slave by PHI1, which never overlap.

## Logic benches

**$isunknown flagged known inputs.** The first run of the logic bench counted 103 failures. At some rising edges it reported Q or RDY unknown while both were known (Q = 8, RDY = 1), so its reference took no step and D, CNG and DELTA then differed from the RTL. A small module reproduced it, since Icarus 13 can return 1 from $isunknown of a concatenation even when every bit is known. Fix: the bench tests for unknown bits with a reduction XOR compared to 1'bx by ===, and the run reads 0 failures.

## Logic flow

**Detailed routing of conversion_control took 6.5 CPU minutes for one violation.** The pin placer put clk on Metal3 at the right edge, 0.22 um from a via stack where a Metal1 rail meets the vertical power ring, and the Metal3 spacing violation between clk and VDD stayed for about 20 iterations. Fix: `PLACE_PINS_ARGS` keeps the pins off the left and right edges, and routing ends clean after four iterations in about 70 seconds.

**OpenROAD crashed with signal 11 counting max fanout violations.** `sta::max_fanout_violation_count` fails in CheckFanouts::check unless a limit was asked for first in the session, with or without the SDC read. Fix: checks.tcl reads each limit (`sta::max_fanout_check_limit` and its siblings) before the counts.

## Real-number model

**The model was one clock late against the transistors.** The agree bench read the transistors' code after edge k and the model's record k, but the modulator benches put their first clock edge at edge 0, so record k was edge k - 1. The first comparison at tt (agree on the tree of commit 4b8e125) read 4 LSB on the ramp and 32 in the search. Fix: both lists are indexed by the edge, and the same run then reads 0 on every clock.

**Icarus refused arrays as subroutine ports and inout function arguments.** The first model passed the PWL tables to one interpolation function and drew its noise from a function with an inout seed. Fix: one function per table, and the normal draw is a task.

**The quantizer's thresholds are not an even grid.** The extracted quantizer alone puts the thresholds to codes 1, 8, 9 and 15 at -7.25, -0.5, +0.75 and +6.75 LSB_q at tt (the first model run, before commit 4b8e125), so code 8 is 1.25 LSB wide. A model with alpha and one offset would miss this by up to 0.25 LSB. Fix: the model takes the four measured thresholds and spaces the others evenly on each side of code 8.

**The model held one gain and one offset over the whole range.** It took G_S from a 4 mV step of VIN while the hold node tracks and applied it to VIN and to the DAC level at every update, with o_H taken at code 56, and it spaced the quantizer's thresholds between four that were measured to 0.25 LSB_q. The hold run at ss gives 0.2514 for VIN while tracking, 0.2447 for VIN through an update and 0.2455 for the DAC, the residue along the range bows by -2.6 mV/V² about VCM, and bit 6 weighs 64.13 units through the carry from 63 to 64. With VIN at the DAC level the residue reads -0.8 mV at codes 8 and 32, -1.0 mV at 64 and -1.7 mV at 112, and the thresholds beside code 8 lie at -0.39 and +0.67 LSB_q where the model held -0.5 and +0.75. On the agree bench at ss the model's codes stood one LSB above the transistors' on five ramp clocks above code 85, a mean difference of +0.086 LSB. Fix: the model carries G_S with its bow, G_D and the tracking gain G_T apart, the measured weights of bits 5 and 6, and six thresholds bisected to 1/32 LSB_q on the extracted quantizer (abeam/parameters.py). The agree bench then reads one LSB on three ramp clocks and a mean difference of +0.052 LSB at ss and at ss_cold, and none at tt and ff. G_S and G_D stand 2.3 to 3.7 % below G_T at ss and ss_cold but within 0.3 % of it at tt and ff, and the trim search's loop gain rests on G_T, so the loop gain through the DAC is that much lower at the slow corners than the gain bench prints. The bow is second-order distortion of the input path: with it the model bench reads 50.6 dB at ss, and the same parameters with k_S at zero give 56.5 dB.
