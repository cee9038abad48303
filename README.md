# shatemp

shatemp is an on-die temperature sensor IP for a processor on IHP SG13G2. It reads -40 to 125 C from a 1.08 to 1.32 V supply and calibrates its own converter at power-up. A pair of dynamic-threshold PMOS transistors (DTMOSTs) gives a PTAT voltage, and a current-voltage mirror with no op-amp forces it across an rsil resistor to make a near-zero-TC bias current I_B. Two flipped-voltage-follower converters turn the PTAT and CTAT voltages into currents on matched rppd resistors, two current-starved ring oscillators (CCOs) turn the currents into frequencies, and a SystemVerilog controller trims CCO_C to CCO_P and counts the ratio

    mu = N_P / (N_P + lambda * N_C),    T = A * mu + B + C2 * mu^2

```
 shatemp_core ─────────────────────────────────────────────────────────────┐
 │ start-up ─► CVM: cascoded PMOS mirror (GD, GM) + NMOS voltage mirror     │
 │   I_B ─► A ● D1        I_B ─► B ─ R_SIL ─ C ● D8 (8 units)              │
 │   I_B ─► T ● D_T                                                       │
 │ PTAT V-I: V_A - V_C on R_P ─► I_P     CTAT V-I: V_T on R_C, + TRIM     │
 │ steering: CAL = 0 gives I_P, I_C; CAL = 1 two I_B copies, SWAP swaps   │
 └───────────────── IPO ───────────── ICO ────────────────────────────────┘
                     │                 │
            shatemp_cco (CCO_P)   shatemp_cco (CCO_C) ◄─ shatemp_dac ◄─ DAC[5:0]
                     │ FP              │ FC
                     └──► shatemp_ctrl (SystemVerilog, d_cosim) ◄── CLK, RST_N
                           CAL, SWAP, DAC[5:0], RATIO, COUNT_P, COUNT_C, VALID
```

## Results

The table is spec/table.md of the CI run (`bash .ci/run`, which calls `make test` and so `signoff run signoff/shatemp.toml`) on a clean clone of commit 81ccec9, 2026-12-20. Its verdict was SIGNOFF OPEN: the six transistor rows are met and everything that failed stands in signoff/pending. Every transistor figure is from the schematic with estimated wire loads, because the core is not drawn yet. The rows on the model, the logic bench and the flow are not built yet.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Temperature error, -40 to 125 C, after a one-point offset trim at 25 C, with mismatch, 3 sigma (model) | at most 3 |  | C |  |  |  | not measured |
| Stretch: temperature error after the one-point trim, 3 sigma (model) | at most 1.5 |  | C |  |  |  | not measured (stretch) |
| Temperature error before trim, reported (model) | no limit |  | C |  |  |  | not measured (stretch) |
| Residual CCO mismatch after the full 512-cycle search, with count quantization (model on transistor-measured CCO and DAC frequencies) | at most 0.3 |  | % |  |  |  | not measured |
| CCO mismatch before calibration, reported (transistor-measured) | no limit |  | % |  |  |  | not measured (stretch) |
| Resolution in a 1 ms conversion, rms, quantization and .noise estimate (model) | at most 0.15 |  | C |  |  |  | not measured |
| Thermal noise in a 1 ms conversion, rms, an estimate from .noise (model) | no limit |  | C |  |  |  | not measured (stretch) |
| Model against a short-window transistor conversion, from that run's mean CCO period ratio | at most 0.5 |  | C |  |  |  | not measured |
| Reading change from 1.08 to 1.32 V at 25 C (transistors) | at most 1 | 0.17867 | C | ff temp=25 | 0.084832 | 0.17867 | met on the schematic |
| Bias 20 us after a 10 us supply ramp ends, from its final value, at -40 and 125 C (transistors, core) | at most 2 | 0.16066 | % | tt temp=125 | 0.0012019 | 0.16066 | met on the schematic |
| CVM loop gain broken at the mirror, largest magnitude at any frequency, at -40 and 125 C (transistors, core) | at most 0.7 | 0.54353 |  | ff temp=-40 | 0.48247 | 0.54353 | met on the schematic |
| Analog supply current during a conversion at 1.2 V, 27 C (transistors) | at most 20 | 14.296 | uA | tt | 14.296 | 14.296 | met on the schematic |
| Whole-sensor reading at 27 C from the run's mean CCO period ratio, against the die temperature (transistors, typical) | at most 3 | 0.65477 | C | tt | 0.65477 | 0.65477 | met on the schematic |
| Whole-sensor conversion: each counted CCO total against the run's window over its mean period (transistors, every corner) | at most 2 | 0.82309 | counts | tt | 0.29126 | 0.82309 | met on the schematic |
| Self-checking controller bench around the model: failed checks | at most 0 |  |  |  |  |  | not measured |
| Icarus reset test: outputs still unknown after reset | at most 0 |  |  |  |  |  | not measured |
| Controller through the stock OpenROAD flow: worst setup or hold slack at the slow and fast corners with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Controller through the stock OpenROAD flow: routing and DRC violations | at most 0 |  |  |  |  |  | not measured |

## Blocks

| Block | File | Contents |
|---|---|---|
| shatemp_core | cells/shatemp_core.spice | CVM loop, DTMOST array, both V-I converters with TRIM, calibration steering |
| shatemp_cvm | cells/shatemp_cvm.spice | PMOS mirror with cascode line PC, NMOS voltage mirror, R_SIL, start-up |
| shatemp_dtmost_array | cells/shatemp_dtmost.spice | D1, D_T and eight D8 units, each its own instance |
| shatemp_vi_ptat | cells/shatemp_vi_ptat.spice | V_A - V_C on R_P through NMOS-input followers |
| shatemp_vi_ctat | cells/shatemp_vi_ctat.spice | V_T on R_C, TRIM[7:0] offset current |
| shatemp_steer | cells/shatemp_steer.spice | CAL and SWAP steering of the CCO currents |
| shatemp_cco | cells/shatemp_cco.spice | current-starved five-stage ring with restorer |
| shatemp_dac | cells/shatemp_dac.spice | 6-bit binary-weighted trim of CCO_C's mirror |
| shatemp | cells/shatemp.spice | analog top, hierarchy only |
| shatemp_ctrl | rtl/shatemp_ctrl.sv | controller, run in ngspice through d_cosim |

## Benches

| Bench | Deck | Figures |
|---|---|---|
| conversion | benches/conversion.sp, benches/conversion_post.py | whole sensor with the controller in d_cosim, short window: error_c, count_error, idd_ua |
| supply | benches/supply.sp, benches/supply_post.py | core and CCOs at 25 C, 1.08 then 1.32 V: reading_change_c, core_change_c, cco_change_c |
| startup | benches/startup.sp | 10 us supply ramp: settle_error_pct, end_error_pct, steer_error_pct |
| loop | benches/loop.sp | loop broken between GD and GM: gain_peak, V_A, V_C, I_B |
| cco (by hand) | benches/cco.sp | one CCO with its DAC: freq_hz, idd_ua |

The conversion bench reads the run's mean CCO periods, divides out the nominal DAC step of the code reached and converts with the constants in shatemp/constants.py. Those are fitted at tt, 1.2 V by scripts/fit_constants.py. The conversion runs for about 27 CPU minutes a corner.

## Use

| Command | What it does |
|---|---|
| `make` | builds the controller for d_cosim (build/rtl/shatemp_ctrl.vvp) |
| `make typ` | runs the whole sensor at 27 C, 1.2 V with a 1 MHz bench clock |
| `make test` | runs the measurement tests, then `signoff run` on each configuration in signoff/, then prints signoff/pending |
| `make constants` | refits the conversion constants at tt (shatemp/constants.py, benches/conversion_lambda.inc) |
| `make gmid` | rebuilds the gm/ID tables in doc/gmid/ |

`make corners`, `make mc`, `make core`, `make model`, `make logic` and `make datasheet` are not built yet. They stand in signoff/pending.

## Tools

The project needs ngspice 45 with d_cosim and Icarus Verilog's ivlng.vpi, Icarus Verilog, Python 3.11 with numpy, scipy, matplotlib and pytest, the ihp-sg13g2 PDK under PDK_ROOT, and the sign-off command `signoff`. `signoff run signoff/shatemp.toml` judges every row of the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending with its reason.

## Documents

- doc/design_review.rst: the review findings and the run that covers each.
- doc/design_failures.rst: failures seen in simulation, with cause and fix.
- doc/gmid/: gm/ID tables of sg13_lv_nmos and sg13_lv_pmos, generated by scripts/gmid.py.
