# Crossings

The locked corners pair slow transistors with slow passives and fast with fast, and put the slow corner's low supply only with slow transistors. Before the corners count as closed we ran each block's shortest bench once at the crossings that the specification's ranges allow. These runs are outside CI. Their corners live in crossings/abeam_delta_crossings.toml, which takes the benches, cells and rows of signoff/abeam_delta.toml and adds the three corners that the lock lacks. It sits outside signoff/ because CI runs every configuration in that folder. `make crossings` runs it.

| Crossing | Process | VDDA and VDDD | Temperature | res, cap |
|---|---|---|---|---|
| ss_cold (slow and cold, a locked corner) | ss | 1.08 V | -40 C | wcs |
| ff_hot_low (fast and hot at low supply) | ff | 1.08 V | 85 C | bcs |
| ss_bcs (slow transistors, fast passives) | ss | 1.08 V | 85 C | bcs |
| ff_wcs (fast transistors, slow passives) | ff | 1.32 V | -40 C | wcs |

`signoff sim --at` sets supply, temperature and parameters but not process, res or cap, so the passive crossings need corners of their own. We put all three in the one file so that a single target runs them. signoff refuses a deck that never uses {vdd} (the clock bench, which only has VDDD) once the corners of one call differ in vdd, so the target calls it once per crossing.

## Results

Every figure comes from `signoff sim crossings/abeam_delta_crossings.toml memory preamp startup rdy clock gain --corner CROSSING -j 1 --out build/crossings/CROSSING`, run once per crossing on the schematics of this tree. The blocks are feedback_dac (memory), preamplifier (preamp), bias (startup), quantizer (rdy), clock_generator (clock) and the whole path with its trim search (gain). The gain bench's trim search ran with xtrtol = 5 at ss_cold, ff_hot_low and ss_bcs, and with 3 at ff_wcs, because the runs overlapped a change of that setting; at ss_cold the two settings gave the same trim code and G_A within 0.1 %. signoff prints no CPU time for a deck bench, and these runs were not timed one by one; the README gives the CPU time of each bench at ss_cold.

| Bench | Figure | Limit | ss_cold | ff_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|---|---|
| memory | memory_pct (%) | 1.5 (design budget) | -3.23 | 0.73 | 0.85 | -1.83 |
| memory | hold_gain | none | 0.2565 | 0.2442 | 0.2475 | 0.2567 |
| preamp | gain at code 0, 1, 2, 3 | none | 3.44, 3.65, 3.85, 4.02 | 3.45, 3.70, 3.92, 4.11 | 3.06, 3.27, 3.46, 3.63 | 4.22, 4.49, 4.73, 4.94 |
| preamp | pole_a1_mhz, pole_a2_mhz | 80 each (budget) | 105.6, 82.4 | 113.3, 121.0 | 120.6, 119.1 | 97.5, 83.5 |
| preamp | group_delay_ns | none (tau_d = 3.5) | 3.85 | 3.14 | 3.09 | 3.91 |
| preamp | cin_ff | 300 (budget) | 62.0 | 75.2 | 70.9 | 64.9 |
| preamp | ripple_coupling_ff | 8 (budget) | 5.18 | 6.03 | 5.25 | 5.12 |
| preamp | settle_ns | none | 12.8 | 10.2 | 10.0 | 13.1 |
| preamp | power_uw | 150 with the bias (budget) | 65.7 | 159.7 | 148.8 | 90.9 |
| startup | settle_us, 10 ns and 100 us ramps | 5 (bias_startup) | 1.19, 0 | 1.00, 0 | 0.95, 0 | 1.22, 0 |
| startup | bias_ua | none | 2.80 | 5.86 | 5.64 | 3.14 |
| rdy | rdy_ns | 15 (rdy_delay) | 8.59 | 7.53 | 10.18 | 4.55 |
| rdy | code_errors | 0 (quantizer_codes) | 0 | 0 | 0 | 0 |
| clock | phi1_rise_ns, phi1_end_ns | 0.5 and 4 (budget) | 1.15, 5.64 | 1.02, 4.73 | 1.47, 4.91 | 0.58, 5.09 |
| clock | phi2_rise_ns | 7 (budget) | 6.41 | 5.37 | 5.88 | 5.46 |
| clock | nonoverlap_ns, phi2e_nonoverlap_ns | 0.3 (budget) | 0.63, 0.79 | 0.64, 0.65 | 0.96, 0.98 | 0.35, 0.37 |
| gain | gain (AC, chosen code) | 3.6 to 4.4 (preamp_gain) | 3.854 | 4.111 | 3.630 | 4.219 |
| gain | trim_code | none | 2 | 3 | 3 | 0 |
| gain | loop_gain (G_S G_A / alpha) | within 4 % of 1 (budget) | 1.009 | 1.001 | 0.898 | 0.978 |
| gain | hold_gain | 0.25 within 1 % (budget) | 0.2602 | 0.2439 | 0.2474 | 0.2564 |
| gain | G_A of the trim search at code 0, 1, 2, 3 | none | 3.48, 3.68, 3.88, 4.02 | 3.31, 3.57, 3.80, 4.11 | 3.01, 3.22, 3.42, 3.63 | 3.82, 4.10, 4.39, 4.88 |

Every block works at every crossing. Every specification row that these benches carry is met: rdy_delay, quantizer_codes, bias_startup and preamp_gain.

## Misses and thin margins

- **Loop gain at ss_bcs.** The trim search takes its highest code, 3, and still finds G_total = 0.898, against the budget of 1 within 4 %. G_A is 3.63 at code 3, which meets the preamp_gain row by 0.8 %. The untrimmed gain at code 2 is 3.42 here against 3.88 at ss_cold, so the spread over the crossings (3.42 to 4.73) exceeds the trim's span of 18 %. Our reading: G_A = gm R_L rests on a resistor ratio only while the input pairs follow the constant-gm core. Fast rppd doubles the bias current hot (5.6 uA against 2.8 uA at ss_cold), the pairs move towards strong inversion, and gm grows more slowly than 1/R. With G_total at 0.898 the ramp lags r (1/G_total - 1) = 0.45 LSB at 4 LSB per clock, three times the planned 0.16 LSB, so ramp_error at this crossing is expected near 1 LSB. The tran bench was not run here.
- **Hold-node memory.** It is -3.23 % at ss_cold and -1.83 % at ff_wcs, both outside the 1.5 % design budget. ss_cold is the known miss listed in signoff/pending. ff_wcs is new and shows that slow capacitors, not only slow transistors, pull the memory negative.
- **Hold gain.** G_S from the memory bench spans 0.244 (ff_hot_low) to 0.257 (ff_wcs), against 0.25 within 1 %. The trim search absorbs it in G_total.
- **Pre-amplifier power.** The preamp bench reads 159.7 uW at ff_hot_low and 148.8 uW at ss_bcs, against the budget of 150 uW with the bias. Both are hot with fast rppd, where the bias current doubles. The analog_power row (400 uW at tt) is not at risk.
- **Non-overlap at ff_wcs.** PHI1 and PHI2 do not overlap for 0.35 ns, 17 % above the 0.3 ns budget.
- **Trim search against the AC gain.** At ff_wcs the trim search measures G_A = 3.82 at code 0 where the AC gain is 4.22, and the ratio rises from 0.90 at code 0 to 0.99 at code 3 as the search goes on. The same gap appears at the locked ff corner, where the trim search of `signoff sim signoff/abeam_delta.toml tran --corner ff` gave 3.90 at code 2 and the gain bench of the README's sign-off run gave 4.33, and it is 4 % at tt (3.89 against 4.06). ss_cold, ss_bcs and ff_hot_low agree within 0.7 %. A step that has not settled in the fast, cold corners would explain it. The trim search then chooses its code on a G_A that differs from the AC gain that the preamp_gain row judges.
