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

Every figure below comes from the sign-off run that `make test` made on a clean clone of this tree (commit 07b32f2, 2026-12-20; later commits change documents and comments only), at the corners of the locked limits: tt (1.2 V, 27 C), ss (1.08 V, 85 C), ss_cold (1.08 V, -40 C) and ff (1.32 V, -40 C). "Transistors" means the whole modulator with every analog block on transistors and the logic in Icarus; "schematic" means one block's schematic with its real load. The quantizer is not drawn yet, so the rows that ask for its extracted netlist use its schematic.

| Figure | Limit | tt | ss | ss_cold | ff | Source | Bench |
|---|---|---|---|---|---|---|---|
| Lock from reset (worst of 0.6, 1.05, 0.15 V) | 16 clocks | 9 | 8 | 9 | 9 | transistors, quantizer schematic | tran |
| Ramp error, 4 LSB per clock | 1 LSB | 0.04 | 0.60 | 0.73 | 0.04 | transistors, quantizer schematic | tran |
| Analog power (VDDA, VREFP, VREFN, VCM) | 400 uW at tt | 137 uW | 130 uW | 78 uW | 138 uW | transistors | tran |
| VDDD power, beside it | none | 28 uW | 22 uW | 21 uW | 38 uW | transistors | tran |
| Supply ripple, peak-to-peak of the held residue at the input | 1 mV | 0.85 mV | 0.79 mV | 0.73 mV | 0.90 mV | transistors | psr |
| Pre-amplifier gain at the chosen code | 3.6 to 4.4 | 4.06 | 3.97 | 3.85 | 4.33 | schematic | gain |
| Chosen trim code | none | 2 | 3 | 2 | 2 | schematic | gain |
| Loop gain G_S G_A / alpha at that code | within 4 % of 1 | 0.978 | 1.021 | 1.010 | 0.965 | schematic | gain |
| RDY after the end of sampling | 15 ns | 6.6 ns | 10.2 ns | 8.6 ns | 4.5 ns | schematic | rdy |
| Hold-node memory m | 1.5 % (design budget) | -0.95 % | -1.78 % | -3.23 % | 0.62 % | schematic | memory |
| Events above full scale (VIN = 1.12 V) | 0 | 0 | 0 | 0 | 0 | transistors | tran |
| Bias settling after a 10 ns / 100 us VDDA ramp | 5 us | 1.09 / 0.00 us | 1.10 / 0.00 us | 1.19 / 0.00 us | 1.09 / 0.00 us | schematic | startup |
| Offset at VRES, pre-amplifier and latch, 30 samples at tt | 2.5 mV sigma | 1.83 mV | - | - | - | schematic, mismatch | offset |

Open items, each with its reason in `signoff/pending`:
- The real-number model is not built, so SNDR, the model's agreement, the event reduction and the logic's model bench have no figure yet.
- The logic's Icarus reset test with an unknown-output count and its OpenROAD flow (slack and violations) are not built yet.
- The quantizer is not drawn, so no figure comes from an extracted netlist yet.
- The hold node's memory misses its 1.5 % design budget at ss and ss_cold since the C_S park switch was widened.
- Gate tunnelling of the switches on the hold node drives up to 270 pA into VRES at ff, against a 20 pA budget.
- Three planted faults (model, layout, logic) wait for their parts; the circuit fault on the bias start-up is in place.

## Use

```
make tran CORNER=ss     # search-and-ramp bench of the whole modulator at one corner
make test               # unit tests, then the whole sign-off
```

`make psr`, `make gain` and `make memory` run the other modulator benches at one corner in the same way. The logic is compiled from source by `make rtl`, which the targets above run first. `.ci/run` installs pytest and runs `make test`.

The sign-off command `signoff` is a tool that this project needs; it is installed on the project's machines and is not part of the repository. `make test` ends with `signoff run signoff/abeam_delta.toml`, whose last line is the verdict. Only SIGNOFF PASS is signed off. While rows stand in `signoff/pending`, the verdict is SIGNOFF OPEN.

## Design constant

The sampling instant of every bench, and of the model to come, is the end of sampling less tau_d = 3.5 ns, the pre-amplifier's group delay at tt and trim code 2 with the quantizer as load (preamp bench at tt, 3.49 ns; gain bench at tt, 3.43 ns).

## CPU time

CPU seconds of each bench at ss_cold, one ngspice thread per run. The modulator benches report their own CPU time (`cpu_seconds`, the Python driver and its ngspice runs) in the sign-off run above; the block benches were timed with `signoff sim ... --corner ss_cold` on the same machine.

| Bench | CPU time at ss_cold |
|---|---|
| tran (before the change below: trim search, three resets, above-range segment, ramp: 122 clocks) | 1104 s |
| psr (before the change below: trim search, lock, 3 us of ripple) | 257 s |
| gain (trim search and AC) | 58 s |
| memory | 54 s |
| rdy | 29 s |
| startup (both ramps) | 5 s |
| clock | 8 s |
| offset (30 samples, at tt) | about 680 s |

The modulator benches were then shortened. tran now runs 111 clocks instead of 122: DC segments of 17 clocks (lock is expected at clock 9, and the settled code is the mean of the 8 clocks after it), 6 clocks above full scale (two to reach 127 and the four that events_above_range counts) and the unchanged ramp. The trim search holds each input level for 100 ns instead of 150 ns. Every modulator run takes steps of at most 2 ns where the truncation error allows, where 0.2 ns had been the limit, and saves only the vectors that it reads. reltol stays at 1e-4 and xtrtol at 3. Each version was timed with `signoff sim signoff/abeam_delta.toml BENCH --corner CORNER` while other simulations shared the machine: before the change at commit 722372f, with xtrtol = 5 as a first attempt, and as committed.

| Bench | Corner | Before: CPU s | Before: s per clock | xtrtol 5: CPU s | xtrtol 5: s per clock | Committed: CPU s | Committed: s per clock |
|---|---|---|---|---|---|---|---|
| tran | ss_cold | 1812 | 14.8 | 1248 | 11.2 | 1467 | 13.2 |
| tran | tt | 1706 | 14.0 | 1214 | 10.9 | not run | not run |
| tran | ff | not run | not run | stopped | stopped | 1524 | 13.7 |
| psr | ss_cold | 386 | 27.6 | 249 | 17.8 | 305 | 21.8 |
| psr | tt | 352 | 25.2 | 221 | 15.8 | not run | not run |

The xtrtol = 5 version stopped at ff with a timestep too small 0.63 us after the first clock, so xtrtol is back at 3. The figures of these runs are below. With xtrtol = 5 every decoded code of the DC segments and the above-range segment was identical to the baseline at tt and ss_cold, and so was every ramp code at tt. At ss_cold two ramp clocks (codes 34 and 38) came out one LSB lower, so the ramp's offset moved and ramp_error fell from 0.73 to 0.69 LSB. As committed, every decoded code at ss_cold is identical to the baseline on every clock, and ramp_error moves from 0.735 to 0.723 LSB only because three fewer DC clocks enter the ramp's offset.

| Figure | tt before | tt xtrtol 5 | ss_cold before | ss_cold xtrtol 5 | ss_cold committed | ff committed |
|---|---|---|---|---|---|---|
| lock_clocks | 9 | 9 | 9 | 9 | 9 | 9 |
| ramp_error_lsb | 0.0376 | 0.0375 | 0.735 | 0.688 | 0.723 | 0.0369 |
| static_offset_lsb | -2.67 | -2.67 | -0.50 | -0.50 | -0.50 | -4.63 |
| code_above_range | 127 | 127 | 127 | 127 | 127 | 126 |
| events_above_range | 0 | 0 | 0 | 0 | 0 | 0 |
| analog_power_uw | 136.7 | 136.8 | 78.1 | 78.2 | 78.2 | 137.7 |
| trim_code | 2 | 2 | 2 | 2 | 2 | 2 |
| residue_ripple_mv (psr) | 0.8473 | 0.8470 | 0.7313 | 0.7309 | 0.7312 | not run |
| hold_gain (psr) | 0.2510 | 0.2510 | 0.2602 | 0.2602 | 0.2602 | not run |

At ff the code above full scale rests at 126, because the static offset of -4.6 LSB puts 1.12 V on level 126, and no event fires there.

The shared machine put the baseline about 1.6 times above the 1104 s of the sign-off run, so the ratio is the measure. As committed, tran takes 0.81 of the baseline at ss_cold, about 890 s when scaled to the sign-off run. That is within the budget of 15 CPU minutes, with almost no room left for the extracted quantizer's parasitics, and it misses the aim of 10 minutes. The xtrtol = 5 version reached 0.69 (about 760 s) but is not safe at ff. Most of what remains is the latch decisions. A clock without an update takes about 275 time points, 180 of them in the 8 ns of the conversion, and a clock with one about 460 (xtrtol 5). Each point costs about four Newton iterations over the 323 PSP instances (DAC 113, quantizer 126, clock generator 53, pre-amplifier and bias 31).

## Files

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit per block, and the top level abeam_delta.sp |
| rtl/ | conversion_control.sv and its d_cosim wrapper |
| benches/ | ngspice decks and the Python drivers of the modulator benches |
| abeam/ | bench fixture, trim search and the measurements, with tests in tests/ |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | design review table and design failures |
