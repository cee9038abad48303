# shatemp

shatemp is an on-die temperature sensor IP for a processor on IHP SG13G2. It reads -40 to 125 C from a 1.08 to 1.32 V supply and calibrates its own converter at power-up. A pair of dynamic-threshold PMOS transistors (DTMOSTs) gives a PTAT voltage, and a current-voltage mirror with no op-amp forces it across an rsil resistor to make a near-zero-TC bias current I_B. Two flipped-voltage-follower converters turn the PTAT and CTAT voltages into currents on matched rppd resistors, two current-starved ring oscillators (CCOs) turn the currents into frequencies, and a SystemVerilog controller trims CCO_C to CCO_P and counts the ratio

    mu = N_P / (N_P + lambda * N_C),    T = A * mu + B + C2 * mu^2

```
 shatemp_front ──────────────────────────────────────────────────────────────┐
 │ shatemp_core (drawn): start-up, CVM with cascoded PMOS mirror (GD, GM)    │
 │   and NMOS voltage mirror; I_B into A ● D1, B ─ R_SIL ─ C ● D8, T ● D_T;  │
 │   R_P and R_C from one rppd unit                                          │
 │ shatemp_vi_ptat: V_A - V_C on R_P ─► I_P                                  │
 │ shatemp_vi_ctat: V_T on R_C ─► I_C                                        │
 │ shatemp_trim: TRIM[7:0] offset on V_SG                                    │
 │ shatemp_steer: CAL and SWAP steering                                      │
 └───────────────── IPO ───────────── ICO ───────────────────────────────────┘
                     │                 │
            shatemp_cco (CCO_P)   shatemp_cco (CCO_C) ◄─ shatemp_dac ◄─ DAC[5:0]
                     │ FP              │ FC
                     └──► shatemp_ctrl (SystemVerilog, d_cosim) ◄── CLK, RST_N
                           CAL, SWAP, DAC[5:0], RATIO, COUNT_P, COUNT_C, VALID
```

In calibration the two CCOs run on two copies of I_B, which SWAP exchanges halfway through each step. In conversion each window is counted in two halves: with SWAP low CCO_P carries I_P and CCO_C carries I_C, and with SWAP high the steering exchanges them and the converters exchange their replica and follower devices. The controller sums the counts by current, so the CCOs' gain mismatch and the followers' offsets cancel at every temperature, and the DAC code found at power-up no longer enters the reading.

## Results

The table is spec/table.md of the CI run (`bash .ci/run`, which calls `make test` and so `signoff run` on signoff/shatemp.toml and signoff/shatemp_core.toml) on a clean clone of commit e78f2a4, 2026-12-24, which took 41 minutes on 8 cores. Its verdict for shatemp was SIGNOFF OPEN. Every transistor row, the model's cco_residual and resolution, the logic bench, the reset test, the flow's slack and violations and the project's rows swap_exchange and front_supply are met at every corner where they apply; temp_error misses at ss and ff and model_agreement has no bench yet, and both stand in signoff/pending. All four planted faults were caught: chopped_sums_not_exchanged took logic_bench to 182 failures, dac_lsb_short_segments took cco_residual to 0.536 % at ss, follower_cascode_on_drain took front_supply to 5.86 C at ss, 25 C, and swap_exchanges_nothing took swap_exchange to -4.2e-7 at ss, 125 C. For shatemp_core the same run gave SIGNOFF PASS, with zero DRC errors in the kit's deck, an LVS match, core_stability met on the extracted core, and the planted fault dummy_on_sensing_node caught by LVS. The kit's deck tests the latch-up rule LU.b per shape; measured on every part of the drawn core's N+ Activ outside NWell with KLayout, outside signoff, the farthest lies 13.4 um from a substrate tie, against the rule's 20 um. The conversion bench took about 18, 15 and 22 minutes at tt, ss and ff, read from its files' times while the other benches ran beside it.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Analog supply current during a conversion at 1.2 V, 27 C (transistors) | at most 20 | 14.998 | uA | tt | 14.998 | 14.998 | met on the schematic |
| Whole-sensor reading at 27 C from the run's mean CCO period ratio, against the die temperature (transistors, typical) | at most 3 | 0.099787 | C | tt | 0.099787 | 0.099787 | met on the schematic |
| Whole-sensor conversion: each counted CCO total against the run's window over its mean period (transistors, every corner) | at most 2 | 0.66044 | counts | tt | 0.17794 | 0.66044 | met on the schematic |
| Model against a short-window transistor conversion, from that run's mean CCO period ratio | at most 0.5 |  | C |  |  |  | not measured |
| Temperature error, -40 to 125 C, after a one-point offset trim at 25 C, with mismatch, 3 sigma (model) | at most 3 | 11.035 | C | ff, 3sigma of 10 samples | -0.44516 | 11.035 | missed on the schematic |
| Stretch: temperature error after the one-point trim, 3 sigma (model) | at most 1.5 | 11.035 | C | ff, 3sigma of 10 samples | -0.44516 | 11.035 | missed on the schematic (stretch) |
| Temperature error before trim, reported (model) | no limit | 0.36735 | C | tt sample 1 | -24.414 | 28.052 | measured on the schematic (stretch) |
| Residual CCO mismatch after the full 512-cycle search, with count quantization (model on transistor-measured CCO and DAC frequencies) | at most 0.3 | 0.22885 | % | ss sample 6 | 0.017438 | 0.22885 | met on the schematic |
| CCO mismatch before calibration, reported (transistor-measured) | no limit | -0.16998 | % | tt sample 1 | -0.71044 | 1.439 | measured on the schematic (stretch) |
| Resolution in a 1 ms conversion, rms, quantization and .noise estimate (model) | at most 0.15 | 0.088112 | C | ss sample 3 | 0.049672 | 0.088112 | met on the schematic |
| Thermal noise in a 1 ms conversion, rms, an estimate from .noise (model) | no limit | 0.03749 | C | tt sample 1 | 0.034586 | 0.042166 | measured on the schematic (stretch) |
| Reading change from 1.08 to 1.32 V at 25 C (transistors) | at most 1 | 0.072636 | C | ss temp=25 | 0.012229 | 0.072636 | met on the schematic |
| Bias 20 us after a 10 us supply ramp ends, from its final value, at -40 and 125 C (transistors, core) | at most 2 | 0.13067 | % | ff temp=125 | 0.00042407 | 0.13067 | met on the schematic |
| CVM loop gain broken at the mirror, largest magnitude at any frequency, at -40 and 125 C (transistors, core) | at most 0.7 | 0.53765 |  | ff temp=-40 | 0.50827 | 0.53765 | met on the schematic |
| Self-checking controller bench around the model: failed checks | at most 0 | 0 |  | tt | 0 | 0 | met |
| Icarus reset test: outputs still unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| Controller through the stock OpenROAD flow: worst setup or hold slack at the slow and fast corners with a 5% derate | at least 0 | 0.0937 | ns | tt | 0.0937 | 0.0937 | met |
| Controller through the stock OpenROAD flow: routing and DRC violations | at most 0 | 0 |  | tt | 0 | 0 | met |
| Share of a 20 nA mark on one I_B copy (calibration) and of I_P - I_C (conversion) that SWAP moves to the other CCO, at -40 and 125 C | at least 0.8, at most 1.2 | 0.99969 |  | ff temp=125 | 0.99969 | 1 | met on the schematic |
| Reading change from 1.08 to 1.32 V at 25 C from I_P and I_C alone, both SWAP states summed (transistors, front end) | at most 0.6 | 0.11838 | C | ff temp=25 | 0.10453 | 0.11838 | met on the schematic |

## Blocks

| Block | File | Contents |
|---|---|---|
| shatemp_core | cells/shatemp_core.spice | the drawn core: CVM with start-up and cascode line PC, DTMOST array, R_SIL, R_P and R_C |
| shatemp_cvm | cells/shatemp_cvm.spice | cascoded PMOS mirror (GD, GM), NMOS voltage mirror with its replica-biased cascode, R_SIL, start-up |
| shatemp_dtmost_array | cells/shatemp_dtmost.spice | D1, D_T, D_R and eight D8 units, each its own instance |
| shatemp_res | cells/shatemp_res.spice | R_P (6) and R_C (25) from one 2/80 um rppd unit |
| shatemp_vi_ptat | cells/shatemp_vi_ptat.spice | V_A - V_C on R_P through NMOS followers that exchange roles with SWAP |
| shatemp_vi_ctat | cells/shatemp_vi_ctat.spice | V_T on R_C, same follower exchange |
| shatemp_trim | cells/shatemp_trim.spice | bipolar TRIM[7:0] offset on V_SG from its own DTMOST reference on rppd, switched by the code bits directly |
| shatemp_steer | cells/shatemp_steer.spice | CAL and SWAP steering: I_B copies or I_P and I_C to the CCOs, exchanged by SWAP, and SWAPV to the converters |
| shatemp_cco | cells/shatemp_cco.spice | current-starved five-stage ring with restorer |
| shatemp_dac | cells/shatemp_dac.spice | 6-bit binary-weighted trim of CCO_C's mirror |
| shatemp_logic | cells/shatemp_logic.spice | inverter, NAND and NOR used by the steering |
| shatemp | cells/shatemp.spice | hierarchy only: shatemp_front (core, converters, trim, steering), shatemp_osc (CCOs and DAC), shatemp |
| shatemp_ctrl | rtl/shatemp_ctrl.sv | controller: search, chopped conversion and divider, run in ngspice through d_cosim |

The core is drawn by scripts/draw_core.py, which places the kit's own PCells with gdstk: the DTMOST units in common centroid with dummies, the mirror pairs interdigitated, R_SIL, R_P and R_C interleaved with dummy ends, and every port labelled on metal. signoff/shatemp_core.toml checks it with the kit's DRC and LVS and simulates the extracted netlist (capacitance only) in benches/core_loop.sp. signoff/shatemp.toml uses the extracted core in every bench, and the other blocks as schematics.

![Drawn core](doc/layout/shatemp_core.png)

## Benches

| Bench | Deck | Figures |
|---|---|---|
| model | shatemp/model.py | block decks of the front end, the CCO pair, the DAC and the front end's .noise at the corner and mismatch sample that signoff gives, then the search at -40 and 125 C, the chopped 1 ms conversion and the trim at 25 C: error_trimmed_c, error_untrimmed_c, cco_residual_pct, cco_mismatch_pct, resolution_c, thermal_noise_c (an estimate from .noise) and the budget terms budget_*_c |
| conversion | benches/conversion.sp, benches/conversion_post.py | whole sensor with the controller in d_cosim, short window, until the first window's counts are out: error_c, count_error, idd_ua |
| supply | benches/supply.sp, benches/supply_post.py | sensor without controller at 25 C, 1.08 then 1.32 V: reading_change_c, core_change_c, cco_change_c |
| startup | benches/startup.sp | 10 us supply ramp: settle_error_pct, end_error_pct |
| front | benches/front.sp, benches/supply_post.py --front | front end at operating points: calibration steering (steer_error_pct), SWAP's exchange in calibration and in conversion (swap_exchange), and I_P and I_C summed over both SWAP states at 1.08 and 1.32 V (supply_change_c) |
| loop | benches/loop.sp | loop broken between GD and GM: gain_peak, V_A, V_C, I_B |
| ccostep | benches/cco_step.sp | CCO_C period after a step from I_P to I_C, 4 and 16 us later |
| trim | benches/trim.sp | injected trim voltage at the ±33 mV codes at -40, 25 and 125 C, its drift, step and span |
| core_loop | benches/core_loop.sp | loop gain of the drawn core alone (signoff/shatemp_core.toml) |
| mismatch | benches/mc/*.sp through scripts/mc.py | PTAT path, ratio gain, CCO pair and trim with the kit's mismatch models |
| logic | benches/logic/run.py, tb_logic.sv, tb_reset.sv | controller under Icarus on synthetic CCOs (tests/cases/logic_ccos.csv): failures; reset test: unknown_outputs |
| flow | flow/run.sh | controller through the kit's stock OpenROAD flow, timed alone at the slow and fast corners with a 5 % derate: slack_ns, violations |
| cco (by hand) | benches/cco.sp | one CCO with its DAC: freq_hz, idd_ua |
| profile | benches/profile.py | the conversion deck's first 40 us with ngspice's rusage: CPU per simulated microsecond, time points, iterations, load and factor shares, and transistors per block; no row reads it |

benches/sensor_open.inc is the sensor without its controller, used by the startup, supply and front benches and by scripts/fit_constants.py. The conversion bench saves SWAP and reads f(I_P) on FP with SWAP low and on FC with SWAP high (f(I_C) the other way), over exactly the cycles that the controller counts, and converts the chopped ratio with the constants in shatemp/constants.py, which are fitted chopped at tt, 1.2 V. Its time at each corner in the CI run of commit 51064d5 is under Results, against a target of 10 minutes (signoff/pending, conversion_time), and its time-out is 120 minutes (signoff/shatemp.toml).

## Model

shatemp/model.py takes every parameter from block decks that it writes and runs at the corner and mismatch sample that signoff gives (through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, so the core is the extracted one): the front end swept from -40 to 125 C at CAL low and high, SWAP low and high and the TRIM codes it tries, with the CCO input diodes as load; the CCO pair on bench currents at -40, 25 and 125 C; each DAC weight alone; and a .noise run of the front end at 25 C with the default solver, in which the poly resistors carry 0.4 % of the noise power. It then runs the controller's search at -40 C and at 125 C with both-edge count quantization, holds each code over the sweep, converts chopped in 1 ms windows and finds TRIM at 25 C. One run takes about 50 to 70 s of CPU.

Its limits, as built: the noise estimate is taken at SWAP low and 25 C and leaves out the CCOs' own jitter; the quantization assumes evenly spaced edges; and all decks of one sample start from the same mismatch seed, so the k-th device of the oscillator deck draws the same deviate as the k-th device of the front-end deck, a small false correlation between blocks.

## Records

The sweeps that are too long for CI are committed as records, each naming the command that made it. A failed run stays in its record.

| Record | Command | Contents |
|---|---|---|
| doc/records/corners.md | `make corners` | loop, trim and CCO step benches at tt, ss and ff, 1.08 and 1.32 V, -40 and 125 C, and I_B's drift |
| doc/records/corners_startup.md, corners_supply.md | `make corners` | startup and supply benches over the same grid |
| doc/records/corners_conversion.md, corners_conversion_cold.md | `make corners`, then scripts/corners.py on tt at -40 C | conversion over the same grid, made at commit 1c7a563 with the trim reference seeded in its cell; TRIM stays at 128, so ss and ff read their untrimmed corner shift (21 to 27 C). tt at -40 C and 1.32 V did not finish within 90 minutes (signoff/pending, conversion_time) |
| doc/records/crossings.md, crossings_startup.md | `make crossings` | the short benches at crossed corners (slow and cold, fast and hot at 1.08 V, MOS against passives) |
| doc/records/mc_*.md | `make mc SEED=7` | mismatch decks, ten samples at tt, ss and ff: nominal, mean, sigma and worst sample |
| doc/records/dtmost_reading.md, dtmost_reading_raised.md | `make dtmost` | what the one-point trim leaves of the DTMOST corner shifts, as drawn and with D1 and D8 raised 0.1 V at five unit widths (review cases S5, S6) |

## Use

| Command | What it does |
|---|---|
| `make` | builds the controller for d_cosim and draws the core (build/layout/shatemp_core.gds) |
| `make typ` | runs the whole sensor at 27 C, 1.2 V with a 1 MHz bench clock |
| `make test` | runs the unit tests, then `signoff run` on each configuration in signoff/, then prints signoff/pending |
| `make core` | draws the core, writes its PNG and runs `signoff run signoff/shatemp_core.toml` |
| `make corners`, `make crossings`, `make mc`, `make dtmost` | the records above (JOBS sets the cores, SEED and SAMPLES the mismatch draw) |
| `make profile` | the conversion deck's simulation cost at tt, ss and ff (doc/records/conversion_profile.md) |
| `make constants` | refits the conversion constants at tt (shatemp/constants.py, benches/conversion_lambda.inc) |
| `make model CORNER=ss` | runs the behavioural model at one corner with nominal models (add `--seed N` through `python3 -m shatemp.model` for a mismatch sample) and writes its figures, sweeps and plots to build/model/CORNER |
| `make datasheet RUN="..."` | builds doc/datasheet.md and its plots from the last `signoff run` (build/signoff/*/spec/values.csv, named by RUN) and from model runs at tt, ss and ff |
| `make logic` | runs the controller's self-checking bench and reset test under Icarus |
| `make logic-cases` | rewrites the logic bench's CCO cases (tests/cases/logic_ccos.csv) from the model runs of `make datasheet` |
| `make flow` | runs the controller through the kit's OpenROAD flow in build/flow and prints slack_ns and violations |
| `make gmid` | rebuilds the gm/ID tables in doc/gmid/ |


## Tools

The project needs ngspice 45 with d_cosim and Icarus Verilog's ivlng.vpi, Icarus Verilog, OpenROAD and Yosys with OpenROAD-flow-scripts and its ihp-sg13g2 platform under FLOW_HOME, Python 3.11 with numpy, scipy, matplotlib, gdstk and pytest, KLayout in batch mode for the kit's PCells, the ihp-sg13g2 PDK under PDK_ROOT, and the sign-off command `signoff`. `signoff run signoff/shatemp.toml` judges every row of the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending with its reason.

## Documents

- doc/design_review.rst: the review findings and the run that covers each.
- doc/datasheet.md: the datasheet, built by `make datasheet`.
- doc/design_failures.rst: failures seen in simulation, with cause and fix.
- doc/records/: the long sweeps named above.
- doc/gmid/: gm/ID tables of sg13_lv_nmos and sg13_lv_pmos, generated by scripts/gmid.py.
