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

RESULTS_TABLE

## Use

```
make tran CORNER=ss     # search-and-ramp bench of the whole modulator at one corner
make test               # unit tests, then the whole sign-off
```

`make psr`, `make gain` and `make memory` run the other modulator benches at one corner in the same way. The logic is compiled from source by `make rtl`, which the targets above run first. `.ci/run` installs pytest and runs `make test`.

The sign-off command `signoff` is a tool that this project needs; it is installed on the project's machines and is not part of the repository. `make test` ends with `signoff run signoff/abeam_delta.toml`, whose last line is the verdict. Only SIGNOFF PASS is signed off. While rows stand in `signoff/pending`, the verdict is SIGNOFF OPEN.

## Design constant

The sampling instant of every bench, and of the model to come, is the end of sampling less tau_d = 3.2 ns, the pre-amplifier's group delay at tt and trim code 2 with the quantizer as load (gain bench, group_delay_ns = 3.16 ns; preamp bench, 3.21 ns).

## CPU time

CPU_TABLE

## Files

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit per block, and the top level abeam_delta.sp |
| rtl/ | conversion_control.sv and its d_cosim wrapper |
| benches/ | ngspice decks and the Python drivers of the modulator benches |
| abeam/ | bench fixture, trim search and the measurements, with tests in tests/ |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | design review table and design failures |
