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
| tran (trim search, three resets, above-range segment, ramp: 120 clocks) | 1104 s |
| psr (trim search, lock, 3 us of ripple) | 257 s |
| gain (trim search and AC) | 58 s |
| memory | 54 s |
| rdy | 29 s |
| startup (both ramps) | 5 s |
| clock | 8 s |
| offset (30 samples, at tt) | about 680 s |

The tran bench misses its budget of 10 CPU minutes per corner. Its 323 MOS instances (DAC 113, quantizer 126, clock generator 53, pre-amplifier and bias 31) are PSP models, which ngspice evaluates at every Newton iteration, and a tolerance of reltol = 1e-4 is needed for the quantizer's decisions. The whole sign-off run took 25 minutes of wall time on 8 cores.

## Files

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit per block, and the top level abeam_delta.sp |
| rtl/ | conversion_control.sv and its d_cosim wrapper |
| benches/ | ngspice decks and the Python drivers of the modulator benches |
| abeam/ | bench fixture, trim search and the measurements, with tests in tests/ |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | design review table and design failures |
