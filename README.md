# abeam-delta

abeam-delta is a 7-bit adaptive-resolution quasi-level-crossing delta modulator for the sensor port of an IHP SG13G2 radio SoC. It uses sg13_lv devices at 1.2 V, clocks its residue at 20 MHz and aims at 48 dB SNDR in a 350 kHz band. The input is subtracted from a switched-capacitor DAC level on a floating hold node, the residue is amplified by 4 and quantized to 4 bits, and the ten-threshold level-crossing decision with adaptive-resolution factor 5 is taken in logic. A code leaves the IP only when the input has crossed a DAC level. The design follows the residue-quantizing modulator of Wang, Schembari and Staszewski (IEEE Journal of Solid-State Circuits, vol. 55, no. 2, 2020).

```
  VIN ──►┌──────────────┐ VRES ┌──────────────┐ VQP ┌───────────┐ Q[3:0]  ┌────────────────────┐
  VCM ──►│ feedback_dac │─────►│ preamplifier │────►│ quantizer │────────►│ conversion_control │──► D_OUT[6:0], CNG,
 VREFP ─►│ and hold     │      │  A1 ── A2    │ VQN │ SAR 4 bit │  RDY    │ (RTL, d_cosim)     │    UD, DELTA[2:0],
 VREFN ─►└──────────────┘      └──────────────┘────►└───────────┘────────►└────────────────────┘    SEARCH
             ▲ D[6:0]             ▲ GM_TRIM[1:0]          ▲ SMP                  │ EVT, D[6:0]
             │ PHI1 PHI2 FLIP     │ VBN (bias)            │                      │
             └──────────────── clock_generator ◄── CLK ◄─────────────────────────┘
```

## Results

Every figure below comes from the sign-off run that `.ci/run` made on a clean clone of this tree with an empty HOME (commit ca8b446, 2026-12-22; later commits change documents, the datasheet's generator, one netlist comment and the description of the static_offset row in signoff/abeam_delta.toml only). Both configurations ended in SIGNOFF PASS, at the corners of the locked limits: tt (1.2 V, 27 C), ss (1.08 V, 85 C), ss_cold (1.08 V, -40 C) and ff (1.32 V, -40 C). The quantizer's configuration adds ff_hot (ff, 1.32 V, 85 C). "Transistors" means the whole modulator with every analog block on transistors, the quantizer as its extracted netlist and the logic in Icarus. "Extracted" means the drawn quantizer's extracted netlist alone with its real load, "schematic" one block's schematic with its real load, and "model" the real-number model with its parameters from block runs at the same corner. doc/datasheet.md gives every row at every corner, with the plots; it is generated from the sign-off run of commit b1118a2, whose values.csv held the same figures as that of ca8b446.

| Figure | Limit | tt | ss | ss_cold | ff | Source | Bench |
|---|---|---|---|---|---|---|---|
| Lock from reset (worst of 0.6, 1.05, 0.15 V) | 16 clocks | 9 | 9 | 9 | 9 | transistors | tran |
| Ramp error, 4 LSB per clock | 1 LSB | 0.04 | 0.04 | 0.04 | 0.04 | transistors | tran |
| Ramp error after 30 clocks at 0.1 V, the bottom of the range, before the ramp's reset | 1 LSB at ss_cold | - | - | 0.04 | - | transistors | tran_bottom |
| Static offset of the DC segments | 1.5 LSB (design budget) | -0.33 | -0.42 | -0.33 | -0.33 | transistors | tran |
| Code and events with VIN at 1.12 V, above full scale | 127, 0 events | 127, 0 | 127, 0 | 127, 0 | 127, 0 | transistors | tran |
| Events after lock in the three DC segments | none set | 0 | 2 | 0 | 0 | transistors | tran |
| Analog power (VDDA, VREFP, VREFN, VCM) | 400 uW at tt | 152 uW | 143 uW | 92 uW | 154 uW | transistors | tran |
| SNDR, -1 dBFS tone at 98.9 kHz, 350 kHz band | 48 dB at ss (stretch 52) | - | 56.1 dB | - | - | model | model |
| Model against transistors on the counted ramp clocks, largest | 1 LSB | 0 | 0 | 0 | 0 | model, transistors | tran |
| Model against transistors, mean difference | none set | 0 | 0 | 0 | 0 | model, transistors | tran |
| Idle events per clock, DC inputs over one LSB, with and without noise | none set | 0.164, 0.010 | 0.188, 0.050 | 0.129, 0 | 0.166, 0.053 | model | tran |
| Event reduction, -3 dBFS tone at 299 kHz | 2.5 at tt (stretch) | 2.88 | - | - | - | model | events |
| Supply ripple, peak-to-peak of the held residue at the input | 1 mV | 0.85 mV | 0.79 mV | 0.73 mV | 0.89 mV | transistors | psr |
| Pre-amplifier gain at the chosen code | 3.6 to 4.4 | 3.85 | 3.97 | 3.85 | 4.10 | schematic, extracted quantizer as load | gain |
| Chosen trim code | none | 1 | 3 | 2 | 1 | schematic | gain |
| Loop gain G_T G_A / alpha at that code | within 4 % of 1 | 0.975 | 0.998 | 0.991 | 1.023 | schematic | gain |
| RDY after the end of sampling, bin centres and inputs within 1 uV of four thresholds | 15 ns | 8.2 ns | 13.5 ns | 11.7 ns | 5.2 ns | extracted | rdy (quantizer) |
| RDY after the end of sampling, bin centres | 15 ns | 7.1 ns | 11.5 ns | 10.1 ns | 4.6 ns | extracted | rdy (modulator) |
| Quantizer codes off ideal, or off the two codes beside a threshold | 0 | 0 | 0 | 0 | 0 | extracted | rdy (both) |
| Hold-node memory m, worse step direction | 1.5 % (design budget) | -0.23 % | -0.20 % | -0.84 % | +0.46 % | schematic | memory |
| Hold-node drift over the 16-clock refresh interval | 0.1 LSB (design budget) | 0.006 | 0.003 | 0.005 | 0.015 | schematic | leakage |
| Bias settling after a 10 ns / 100 us VDDA ramp | 5 us | 1.09 / 0 us | 1.10 / 0 us | 1.19 / 0 us | 1.09 / 0 us | schematic | startup |
| Offset at VRES, pre-amplifier and latch, 30 samples at tt | 2.5 mV sigma | 1.61 mV | - | - | - | schematic, extracted latch, mismatch | offset |
| DAC step from code 63 to 64 less 1 LSB, 10 samples at tt | 0.5 LSB (design budget) | -0.22 to +0.11 | - | - | - | schematic, mismatch | carry |
| Memory with mismatch, 10 samples at tt | 1.5 % (design budget) | -0.61 to +0.12 % | - | - | - | schematic, mismatch | carry |
| Logic bench failures, unknown outputs after reset, restart errors | 0 | 0, 0, 0 | - | - | - | RTL in the model, RTL | logic, reset |
| Routed logic: worst slack over slow and fast with 5 % derate, violations | 0 ns, 0 | 0.123 ns, 0 | - | - | - | routed logic | flow |

Three planted faults were caught in the same run: a start-up pull-down wired to VBN (bias_startup), bit 5 of the feedback DAC built of 16 units instead of 32 (sndr, 23.6 dB against 48, since the model reads the unit counts from the netlist) and the step clipped at 4 instead of 5 (logic_bench, 2222 failures). The quantizer's configuration catches the fourth, a missing via on the N array's bottom plates, by LVS.

Margins under 20 % and what sets them:
- Every ramp input lies about 0.1 LSB from a threshold, so the ramp rows move a code by one LSB where the input path's error changes by 0.1 LSB along the ramp. No code moves at any corner in this run (0.036 to 0.042 LSB, and 0.038 LSB after the input rested at 0.1 V; by hand, `signoff sim` of tran_bottom read 0.038 / 0.037 / 0.043 LSB at tt / ss / ff). Before C_S parked on the references, the hold node's static transfer bent by 0.41 LSB at ss_cold, and the same rows read 0.97 LSB (ramp_error at ss_cold, sign-off run of 75bd50a) and 0.99 LSB (tran_bottom at ss_cold, a `signoff sim` run of the old circuit, doc/failures.md). With the code walked from 8 to 120 and back and VIN at each code's level, it now bends by 0.10 LSB at ss_cold, 0.09 at ss, 0.02 at tt and 0.03 at ff, peak to peak about its best line, in a hand deck with the schematic hold node; no CI bench measures that transfer.
- The search clocks of the 0.6 V segment at ss differ by 64 between the model and the transistors: that input lies exactly on the DAC level of code 64, so the first decision is a toss, and the transistors settle at 64 where the model settles at 63. The counted ramp clocks agree exactly at every corner.
- Supply ripple at ff is 11 % inside its limit. The coupling is A1's gate-drain capacitance to its resistively loaded drains, 5.2 fF, and the hold gain is lowest at ff (G_S = 0.244), which raises the figure referred to the input.
- RDY at ss is 1.5 ns (10 %) inside its limit for inputs within 1 uV of a threshold, where the balanced latch takes about 2 ns longer than at a bin centre. The figure grows without bound as the input nears the threshold, so it moves by a few tenths of a nanosecond with where the last steps of the bisection land.
- The routed logic's worst slack is 0.123 ns, hold between the reset synchroniser's two flip-flops at the fast corner, where the flow aims at a small positive hold margin.

The SNDR of the model at ss is 56.1 dB, above the 52 dB stretch. The bow of the hold node that the model's hold-node run measures is now k_S = -3.9e-4 per volt at ss, against -2.6e-3 before C_S parked on the references, when the model read 51.5 dB. The 0.6 V segment at ss made two events after lock, as in the run of 75bd50a: a still input near a threshold makes events, which only the quiet mode will stop. The transistors are compared with the model up to code 102 of the ramp and at the three DC segments. C_S parks on VREFP and VREFN, so the conversion is referred to their mean and VCM must equal it: with VCM 10 mV high a hand run of the hold node at tt moved the conversion by 9.3 mV at the input, where the circuit with C_S parked on VCM moved by 0.7 mV (doc/failures.md).

The drawn quantizer signs off on its own: `signoff run signoff/quantizer.toml` ends in SIGNOFF PASS with zero DRC errors, an LVS match, RDY within 15 ns at every corner on the extracted netlist, both at the bin centres and within 1 uV of the thresholds 7|8, 11|12, 5|6 and 8|9, every such conversion giving one of the two codes beside its threshold, and the planted layout fault caught by LVS. Its corners are the four of the lock and ff_hot (ff, 1.32 V, 85 C, bcs passives), where RDY is 6.5 ns and no code is off. The bisected thresholds lie within 0.05 LSB_q of each other over the five corners: 7|8 at -0.41 to -0.44, 11|12 at 3.58 to 3.62, 5|6 at -2.40 to -2.50 and 8|9 at 0.56 to 0.57 LSB_q. Its area is 20,915 um2 (171.4 um by 122.0 um), with 972 fF of extracted wiring.

![Drawn residue quantizer](doc/quantizer_layout.png)

The figure above is made from build/gds/quantizer.gds by `make layout-png` (layout/plot.py). The P array is on the left and the N array on the right, each with its ring of dummy units, the StrongARM latch and its output row sit on the axis between them, the bottom-plate drivers and the half-step divider are at the array edges, and the SAR logic fills the bottom rows. The armed nodes of the SAR logic, which float low until their bit is armed, run between VSS shields there.

Open items, each with its reason in `signoff/pending`. No row of the specification is among them.
- The drawn feedback DAC's locked limits have no configuration yet, because the DAC is not drawn.
- Through an update the hold node's gain is 1.9 % (ss) and 2.9 % (ss_cold) below the tracking gain that the trim search measures, so the loop gain through an update is about 0.98 and 0.97 of the chosen G_total (estimated from the model's parameters: at ss from the model bench of the sign-off run of commit a2189ec, 0.2467 against 0.2514, and at ss_cold from the model bench run by hand on commit 898ab17, the same circuit).
- The StrongARM latch has 4.67 mV offset sigma at its input against its 4 mV budget; the specification's offset row holds at 1.61 mV.
- G_S spreads from 0.244 (ff) to 0.253 (ss_cold) over the corners in the trim search of the sign-off run against 0.25 within 1 %; the trim search takes it up.
- At the crossings (doc/crossings.md) the hold node's memory is +2.50 % at ss_bcs and +1.52 % at ff_hot_low, and the loop gain is 0.884 at ss_bcs and 1.097 at ff_wcs with the trim at the end of its range. The crossings were run on the quantizer before its changes for decisions beside a threshold and for ff at 85 C, and on the hold node before C_S parked on the references, and were not run again.

## Use

```
make tran CORNER=ss     # search-and-ramp bench on transistors, then the model on the same input
make model-sndr         # the model's SNDR at ss; writes its spectrum
make gds                # draws build/gds/quantizer.gds
make lvs                # draws and extracts the quantizer (build/extracted/quantizer.spice)
make flow               # conversion_control through the stock OpenROAD flow, slack and violations
make logic              # the logic's bench in the model and its reset test, in Icarus
make test               # unit tests, then both sign-off configurations
make datasheet          # doc/datasheet.md and its plots from the last make test
```

`make psr`, `make gain` and `make memory` run the other modulator benches at one corner in the same way. `make crossings` runs each block's shortest bench at the crossings of doc/crossings.md, `make tran-mismatch` runs tran at tt with three mismatch draws, `make model-mismatch` runs the model at ss with 30 draws of DAC mismatch and offset, and `make layout-png` redraws the layout picture; none of these is part of CI. The logic is compiled from source by `make rtl`, which the targets above run first. `.ci/run` installs pytest and NumPy and runs `make test`. `make datasheet` needs matplotlib (`pip install matplotlib`), which CI does not use.

The sign-off command `signoff` is a tool that this project needs; it is installed on the project's machines and is not part of the repository. `make test` runs `signoff run signoff/quantizer.toml` and then `signoff run signoff/abeam_delta.toml`, and the last line of each is its verdict. Only SIGNOFF PASS is signed off. Both end in SIGNOFF PASS on this tree. The rows left in `signoff/pending` are the project's own budgets, whose keys name no check of signoff, so they are printed and do not change the verdict.

## Design constant

The sampling instant of every bench, and of the model, is the end of sampling less tau_d = 3.5 ns, the pre-amplifier's group delay at tt and trim code 2 with the quantizer's schematic as load (preamp bench at tt, 3.49 ns). With the extracted quantizer as load the gain bench reads 3.66 ns at tt and 3.20 to 4.10 ns over the corners, so tau_d stays within 0.2 ns of tt.

## Real-number model

model/ holds a real-number SystemVerilog model of the analog path around the unchanged rtl/conversion_control.sv, one module per block with the cells' names, run by Icarus. The analog modules are evaluated on a 1 ns grid.

| Module | Equation and parameters |
|---|---|
| feedback_dac | At each update VRES = VCM + o_H + G_S x + k_S x^2 - G_D (V_DAC(D) - VCM) + m r_old, with x = VIN - VCM at the update, and between updates VRES follows VIN with the tracking gain G_T, plus I_leak t / C_H. V_DAC is VREFN plus the bits' weights times LSB. o_H is taken for the direction of the last code step, r_old is VRES - VCM just before the update, and a kT/C sample is added at each update |
| preamplifier | G_A (VRES - VCM) through two real poles, solved exactly for an input that moves linearly across each grid step, plus its output offset and a noise sample drawn at each SMP rise |
| quantizer | Q counts the fifteen thresholds below the sample taken as SMP falls. Q and RDY follow 15 ns later, the specification's RDY limit |
| clock_generator | SMP is CLK, EVT is captured at the rising edge, and an update strikes 5 ns later, within the 4.3 to 7 ns in which PHI2 rises |

abeam/parameters.py takes every parameter from block runs that the model's benches make at their own corner through $SIGNOFF_HEADER and $SIGNOFF_NETLIST:
- the trim search of the whole modulator chooses the code and gives G_A there, and the pre-amplifier's output offset from the middle of its two steps;
- a hold-node run (feedback_dac, pre-amplifier, bias and clock generator, the quantizer as its input capacitance) makes 18 updates from 1.91 us. It gives m and o_H for a step down and a step up to code 56 with VIN at 0.5 V, G_D from a step from 56 to 40 with VIN held, the weights of bits 5 and 6 from the carries from 31 to 32 and from 63 to 64, and G_S and the bow k_S from a parabola fitted through the residues at codes 8, 32, 64 and 112 with VIN at their DAC levels. It then gives the leakage over 16 idle clocks, G_T from a 4 mV step of VIN while tracking, and the hold capacitance from a 64-unit probe bank. An update that follows a large move of VIN is repeated before it is read, because the first one leaves more of the move than m;
- an AC run at the chosen code with the extracted quantizer as load gives the low-frequency gain, the group delay at 1 MHz and the -3 dB bandwidth, from which two real poles follow, and a .noise run in the same deck integrates the output noise up to 20 GHz and checks that the four rppd loads make noise;
- the extracted quantizer alone bisects its thresholds to codes 1, 4, 8, 9, 12 and 15 in one deck, five passes from half an LSB_q on each side of the ideal place, to 1/32 LSB_q. Each pass asks whether the code reached the threshold's upper code, so a wrong code cannot turn the search. The thresholds between lie on straight lines between the measured ones;
- the other bits' weights are the unit counts on each bottom plate of feedback_dac in the netlist.

The hold node's noise is kT/C of the measured hold capacitance, and the pre-amplifier's is its integrated output noise from .noise. Both are estimates, since ngspice has no periodic noise analysis, and the model adds them as seeded normal samples. The tran bench runs the model without noise, because the transient has none.

The model bench takes a -1 dBFS tone at 98.9 kHz (81 cycles in 16384 clocks, after 64 clocks of search) and gives SNDR over 350 kHz from abeam/spectrum.py. The events bench takes a -3 dBFS tone at 299 kHz over 4096 clocks and divides the level crossings of the ideal input by the CNG events. After its transistor run, the tran bench takes the model's parameters from block runs at its corner, reusing its own trim search, and runs the noiseless model on the same VIN and RST_N from the first clock edge. It compares the codes after every edge that ramp_error counts (code_diff_lsb, the specification's agreement row) and prints beside the largest difference the mean difference, the largest difference over the search clocks of the three DC segments, and both offsets that ramp_error would remove. It also runs the model's idle sweep at its corner: twenty DC inputs over one LSB above code 64, 200 clocks each, with the corner's leakage, the refresh, and with and without noise.

## Verification of the logic

Two Icarus benches of the sign-off configuration check conversion_control. Each runs once, because no SPICE corner bears on them.

The logic bench (benches/logic.py, tests/logic/logic_bench.sv) runs the unchanged RTL inside the real-number model with nominal parameters (tests/cases/logic_parameters.txt). Its stimulus (tests/cases/logic_stimulus.txt) holds DC levels with idle stretches, steps of every size up and down, ramps of 1 to 6.5 LSB per clock, inputs beyond both ends of the range, resets in normal operation and during the search, short reset pulses between two edges, and 160 random DC levels and ramps of up to 8 LSB per clock from a fixed seed. At every rising edge an independent reference of the loop takes Q and RDY from the model's quantizer, predicts EVT before the edge and D, CNG, UD, DELTA and SEARCH after it, and counts every difference. The reference releases the reset through two synchroniser stages, which is what a lock within 9 clocks implies, forces an update at the 16th edge after the last one, and expects UD low when no step is applied. A coverage item that the stimulus never reaches counts as a failure.

The reset test (benches/reset.py, tests/logic/reset_test.sv) runs the RTL alone. It starts with every input unknown and the clock running, asserts RST_N, and from then on counts the output bits that are X or Z, 1 ns after both edges of every clock, through reset with unknown and then known inputs, release, 60 clocks of seeded quantizer codes, 40 idle clocks and the searches. It then gives reset pulses of 1, 2, 3 and 5 ns between two edges and checks that each one sets D to 64 at once and restarts the search from 64, with Q at 8 or 7 for each bit so that every decision sits at the boundary.

| Figure | Limit | Value |
|---|---|---|
| logic.failures | 0 | 0 |
| Clocks and checks of the logic bench | | 3797 clocks, 22812 checks |
| Searches completed | | 4 |
| Applied steps of +1 to +5 | | 124, 218, 196, 146, 448 |
| Applied steps of -1 to -5 | | 156, 211, 180, 173, 452 |
| Clocks with the code held at 0 and at 127 by an input beyond the end | | 239 and 249 |
| Steps shortened at an end of the range | | 24 |
| Refreshes | | 47 |
| Resets in normal operation, and between two edges | | 3 and 2 |
| reset.unknown_outputs | 0 | 0 of 5726 checked bits |
| reset.restart_errors (project row logic_restart) | 0 | 0 in 4 restarts |

These figures come from `signoff sim signoff/abeam_delta.toml logic reset --out build/logic_sim` (`make logic`) on commit f02ef6d, and the sign-off run of c831581 gave the same three rows. The logic bench took about 4 CPU seconds and the reset test 0.3. We found no disagreement between the RTL and the loop as the architecture describes it. The model's quantizer always has RDY high by the next edge, so the logic bench never sees a step held back by RDY, and the RTL's own bench in tests/rtl checks that case. The planted fault tests/faults/step_clip_four.patch clips the step at 4 instead of 5. Applied to a copy of the tree, it gave logic.failures = 2222, and the faults check of the sign-off run caught it.

## Logic flow

conversion_control goes alone through the kit's stock OpenROAD flow (ORFS, platform ihp-sg13g2) with the settings in flow/conversion_control/. It is synthesised with the slang frontend, placed at 40 % core utilisation, given a clock tree, routed and filled. The flow repairs timing at the slow and fast corners together, after the clock tree, with the SDC read again on the propagated clock. benches/flow.py runs the flow and then opens the final database once for each corner, with only that corner's Liberty loaded. It extracts the routed wiring with the flow's OpenRCX rules, applies a 5 % derate early and late, and reads setup and hold slack (recovery and removal included) and the violations.

The figures below come from `signoff sim signoff/abeam_delta.toml flow --out build/flow_sim` on commit f7c4fa9, 2026-12-21, with two cores, and the sign-off run of c831581 gave the same worst slack and violations.

| Figure | Limit | sg13g2_stdcell slow_1p08V_125C | sg13g2_stdcell fast_1p32V_m40C |
|---|---|---|---|
| Setup slack | 0 ns | 0.573 ns | 1.108 ns |
| Hold slack | 0 ns | 0.291 ns | 0.123 ns |
| Max slew, capacitance and fanout violations | 0 | 0 | 0 |
| Detailed-route DRC violations | 0 | 0 | |
| Antenna violations | 0 | 0 | |

The worst slack is 0.123 ns, hold from the synchroniser's first flip-flop to its second at the fast corner. Setup is tightest at the DAC outputs, which must be valid 1.5 ns after the clk pin's edge: search arrives at 0.93 ns at the slow corner, 0.28 ns of it in the clock tree. The block has 270 standard cells of 3,560 um2 in a core of 7,929 um2, inside a die of 126.6 um square that the platform's power ring widens. The run took 217 CPU s (178 s of wall time), against a budget of 10 CPU minutes.

The platform's KLayout DRC deck (`make drc` in ORFS) is not part of the bench. Run once outside it on the layout of the run above, it listed 15 items, all of them global density and coverage rules, which a block without metal fill cannot meet. The flow's LVS is not run.

## Mismatch of the whole modulator

tran was run once at tt with three fixed mismatch draws of every device (`make tran-mismatch`, outside CI, on the cells of commit fae15b2 with the extracted quantizer).

| Draw | Lock | Ramp error | Static offset | Trim code | Analog power |
|---|---|---|---|---|---|
| none | 9 | 0.037 LSB | -0.33 LSB | 1 | 146 uW |
| 1 | 8 | 0.037 LSB | +2.67 LSB | 2 | 148 uW |
| 2 | 8 | 0.037 LSB | +0.67 LSB | 3 | 142 uW |
| 3 | 9 | 0.037 LSB | -2.00 LSB | 3 | 144 uW |

Every draw locks within 9 clocks and tracks the ramp within 0.04 LSB. The static offset moves with the pre-amplifier's and latch's offset (1.98 mV sigma at VRES, about 1 LSB at the input), which ramp_error removes and the lock judgement shares across the three DC inputs. Each run took about 1900 to 2000 CPU s.

The model was run once at ss with 30 seeded draws of every DAC and C_S unit (0.87 % sigma, the kit's MIM mismatch for a 1.15 um unit) and of the offset at VRES (2.0 mV sigma, the offset row's figure), with the parameters of its own block runs at ss (`make model-mismatch`, outside CI, on the tree of commit ea78346). SNDR was 53.5 dB at worst, 54.9 dB on average and 0.42 dB sigma, against 55.0 dB without mismatch. The quantizer's thresholds were not drawn.

## CPU time

CPU seconds of the benches in the sign-off run of commit ca8b446, one ngspice thread per run, with six runs sharing six cores. tran, psr, model and events print their own CPU time (`cpu_seconds`, the Python driver and its runs). tran also prints the CPU seconds of its transistor half, the trim search and the transient, and cpu_per_clock is that half over its 99 clocks.

| Bench | tt | ss | ss_cold | ff | Budget |
|---|---|---|---|---|---|
| tran, whole (trim search, three resets, above-range segment and ramp on transistors: 99 clocks; the model's block runs, the model and its idle sweeps) | 491 s | 486 s | 534 s | 507 s | 2100 s |
| tran, transistor half | 392 s (3.96 s per clock) | 391 s (3.95) | 432 s (4.36) | 409 s (4.13) | |
| tran_bottom (trim search and the transistor half with 30 clocks at 0.1 V: 123 clocks) | - | - | 499 s (4.06 s per clock) | - | |
| psr (trim search, 14 clocks, 3 us of ripple) | 97 s | 98 s | 105 s | 102 s | 300 s |
| model (block runs and 16,448 clocks of the model) | - | 133 s | - | - | 300 s |
| events (block runs and 4,160 clocks of the model) | 119 s | - | - | - | |

`.ci/run` on a clean clone with an empty HOME took 23.2 minutes of wall time and 90.9 CPU minutes on six cores (`taskset -c 2-7 /usr/bin/time -v`, user plus system), and, pinned to two cores (`taskset -c 0,1`), 51.5 minutes and 92.5 CPU minutes; both ran at the same time on separate cores, and both gave the same figures. tran_bottom adds about 8 CPU minutes. The budget is 180 CPU minutes, and 100 minutes of wall time on two cores. Most of the gain over the 198 CPU minutes of the sign-off run of 89ae61f is the machine: tran of that tree at ss_cold took 532 CPU s here (a hand run of `signoff sim`) against 1328 s in its sign-off run, so this machine is about 2.5 times as fast. The modulator's transient in tran, the trim search of every modulator bench and psr's transient run at reltol 5e-4 instead of 1e-4. In tran that gave the same code after all 111 edges at tt and ss_cold with 355 time points per clock instead of about 650, and in psr the same ripple within 0.1 uV at ss_cold. At 1e-3 tran stopped with a timestep too small at tt, and with xtrtol 1 it took 1295 s at tt on the earlier machine (doc/failures.md). The DC segments are 13 clocks long, four after the expected lock, with the settled code taken over those four, the offset deck reads its latch 12 ns after sampling in 1 mV DC steps, and the bisections beside the quantizer's thresholds run once per corner, in the quantizer's configuration, with steps of at most 0.1 ns, where each corner took 190 to 211 CPU s in hand runs of `signoff sim`. The model's threshold run holds SMP high while the half-step midpoint charges.

Earlier attempts at the CPU time are in doc/failures.md: xtrtol 5 stopped the modulator at ff and tt, Gear took twice the time, vntol 1e-5 changed close decisions at ss_cold, KLU doubled the Newton iterations, and chgtol 5e-14 stopped ngspice in tran at ss and in agree at ss_cold. The modulator's transient at reltol 5e-4 stops with a timestep too small for some states of the circuit, such as a latch that has sat balanced through the power-up (doc/failures.md), so a change to the quantizer is checked with tran at every corner.

## Files

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit per block, and the top level abeam_delta.sp |
| layout/ | the quantizer's klayout.db script and its plot script |
| rtl/ | conversion_control.sv and its d_cosim wrapper |
| model/ | the real-number model, one module per block, and its run bench |
| flow/ | the OpenROAD flow settings, constraints and final checks of conversion_control |
| benches/ | ngspice decks and the Python drivers of the modulator benches and of the logic flow |
| abeam/ | bench fixture, trim search, the model's parameters and runs, the spectrum and the measurements, with tests in tests/ |
| tests/ | unit tests, the RTL's own bench (rtl/), the logic bench and reset test (logic/), planted faults (faults/) and hand-made test inputs (cases/) |
| signoff/ | the two configurations, the locked limits and the pending list |
| crossings/ | configurations of the crossings and of the mismatch runs, outside CI |
| doc/ | datasheet with its template, generator and plots, design review table, design failures, crossings and the layout picture |
