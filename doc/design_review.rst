Design review
=============

The plan was reviewed before design work by reading and hand calculation, with no circuit simulation. A second reading found four more cases (S1 to S4). The first transistor cut was then read as netlists and its benches were run again at the locked and crossed corners (C1 to C8), and the revised plan was read once more (C9 to C13). The block runs of this cut found two more cases (S5, S6). Each row gives the failing case, its severity, what was done about it and the test or run that covers it. Where that test is not built yet or a figure is missed, the row says so, and the item stands in signoff/pending.

Plan
----

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Id
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - R1
     - high
     - The kit shifts V_SG by about +31 mV (ss) and -33 mV (ff). An offset trim of the reading leaves (T - 25 C) times the shift over V_x, 4 to 6 C at 125 C.
     - TRIM[7:0] sources binary-weighted units of a trim current into R_C's top node (codes above 128) or into the CTAT output (codes below), an offset on V_SG of 0.40 mV a code over about ±51 mV. Code 128 injects nothing (C3).
     - The loop bench prints V_A and V_C at every corner. V_A moves +33.5 mV (ss) and -34.5 mV (ff) at -40 C, and +31.2 mV and -31.1 mV at 125 C in the first cut. The trim bench prints the injected voltage at the codes that ss and ff need. temp_error in the model (`signoff sim signoff/shatemp.toml model`, ten samples at tt, ss and ff, on the tree of commit caee2c6 with the model added) is met at tt (mean plus 3 sigma 1.08 C) and missed at ss (8.6 C) and ff (10.9 C), which stands in signoff/pending. The trim injects +36.5 to +37.8 mV at ss and -37.2 to -38.7 mV at ff against a V_SG shift of +33.7 and -34.5 mV. scripts/dtmost_reading.py shows what the one-point trim leaves at ss and ff (S5, S6).
   * - R2
     - high
     - The PTAT path's offsets add to about 1 mV sigma on dV_SG, about 3 C at 3 sigma and 125 C after trim.
     - Each DTMOST unit is its own instance. The PTAT followers exchange their replica and follower roles with SWAP, and their offsets cancel over a chopped conversion (C1).
     - benches/mc/ptat_path.sp through `make mc` (doc/records/mc_ptat_path.md): 0.18 to 0.19 mV sigma at tt, ss and ff. temp_error with ten samples in the model (R1).
   * - R3
     - high
     - Calibrating CCO_C on a second current copy leaves the copies' mismatch in every reading.
     - Calibration runs both CCOs on two I_B copies, and SWAP exchanges them halfway through each step (shatemp_steer).
     - The logic bench (`make logic`, the row logic_bench) checks in nine cases (tt, ss and ff at -40, 25 and 125 C, frequencies from the model's nominal runs) with CCO_C gains of 0.94 to 1.07 and copy ratios of 0.99 to 1.01 that SWAP rises exactly halfway through each search step and falls at its end. cco_residual in the model (`signoff sim signoff/shatemp.toml model`, ten samples at tt, ss and ff, on the tree of commit caee2c6 with the model added): 0.018 to 0.228 %, met.
   * - R4
     - high
     - Clearing the bit when N_C > N_P biases the search by a full step and two counts, 0.36 to 0.52% at ss, -40 C.
     - Centred compare (800 N_C > 801 N_P), both edges counted, calibration on I_B so both CCOs run near their nominal frequency.
     - The logic bench replays the search on its own edge counts and expects the code the controller reaches, and in 1000-cycle windows a code within one step of the frequency match. conversion_counts checks the both-edge counts at every corner. cco_residual in the model searches with the controller's compare and both-edge quantization (R3).
   * - R5
     - high
     - Uncascoded mirrors let the mirror ratio follow VDD, which alone uses the whole 1.0 C of supply_sensitivity.
     - Every PMOS copy, the trim units included, is cascoded from the line PC, and XMN2 and the followers are self-cascoded. The supply bench reads 0.006 to 0.072 C at tt, ss and ff (CI run of commit ce46389) and 0.019 to 0.080 C at the crossed corners (doc/records/crossings_startup.md).
     - supply_sensitivity at every corner. The planted fault follower_cascode_on_drain (the self-cascode of one PTAT follower gated from its own drain) fails that row, 7.8 C at tt.
   * - R6
     - high
     - V_C falls to about 0.1 V at ff, 1.32 V, 125 C, and PMOS flipped voltage followers cannot follow it.
     - NMOS-input followers on replica taps with PMOS shunts (see S2). The lowest tap is 0.097 V at ff, 125 C, and the C-side sink then has 0.1 V of V_DS.
     - conversion_counts and supply_sensitivity at ff.
   * - R7
     - medium
     - The loop gain broken at the mirror has a floor of 0.49 and can peak towards 0.69.
     - The NMOS voltage mirror and GM carry the slow poles. On the extracted core the loop bench measures 0.51 to 0.54 at tt, ss and ff, -40 to 125 C and 1.08 to 1.32 V (`make corners`, doc/records/corners.md), and 0.48 to 0.53 at the crossed corners (doc/records/crossings.md).
     - cvm_stability at every corner at -40 and 125 C.
   * - R8
     - medium
     - The loop break needs the mirror gate line, which the extracted core would hide.
     - GD and GM are pins of shatemp_core, joined in cells/shatemp.spice.
     - cvm_stability on the extracted core in signoff/shatemp.toml, and core_stability on the core alone in signoff/shatemp_core.toml.
   * - R9
     - medium
     - Large DAC units slow the CCO_C input, and small ones leave a gap at the code-32 carry.
     - Units sized for a 3 sigma DNL of 0.5 LSB, CCO_C input settling within 16 cycles, and a 16-cycle blank after CAL in the controller.
     - conversion_counts. The model prints the DAC's DNL from each weight simulated alone: 0.6 to 1.3 LSB, above the 0.5 LSB aim, because the two low weights, built from 160 um segments, are about 25 % heavy against the 40 um ones. cco_residual still holds (0.23 % worst). The planted fault dac_lsb_short_segments (weight 1 drawn with weight 4's segments) takes cco_residual to 0.44 % at tt. model_agreement is not built yet.
   * - R10
     - medium
     - The first window after CAL falls starts before the counts and the CCO_C current have settled.
     - No window is counted within 16 cycles of a CAL change or 4 cycles of a DAC or SWAP change.
     - conversion_counts, and the logic bench, which fails any count that starts within 4 cycles (plus the synchroniser's 2) of a DAC or SWAP change or within 16 of a CAL change, or that sees a change while it counts.
   * - R11
     - medium
     - The error budget summed to exactly 3.0 C and left out the change of the CCO residual between power-ups.
     - Budget rebuilt to 2.5 C with that term.
     - The model prints each term in C (budget_*): at ss and ff the front end with an ideal CCO pair gives nearly the whole error, with 1.6 to 2.9 C of curvature, 0.3 to 0.9 C of trim drift, under 0.01 C left by the CCOs after chopping, 0.04 to 0.08 C of quantization and about 0.04 C of noise.
   * - S1
     - high
     - The DAC code found at power-up cancels a threshold mismatch in the CCO mirrors at one temperature only, because the gain error from a threshold offset scales with gm/ID. A 3% mismatch found at -40 C leaves 1.2% at 125 C, 1 to 2 C.
     - The case holds (first cut: 1 mV on the fixed 368-unit device moves its current by -1.18 % at -40 C and -0.76 % at 125 C). The conversion is chopped (C2) and the input mirrors are four times larger (C13).
     - benches/mc/cco_pair.sp through `make mc` (doc/records/mc_cco_pair.md): the gain ratio moves by 0.21 to 0.25 % sigma between -40 and 125 C. The model searches at -40 C and at 125 C and holds each code over the whole sweep. With chopping the two codes give the same reading within 0.016 C in every sample.
   * - S2
     - high
     - PMOS-input followers need V_SG of at least 0.19 V at ff, 125 C and at most about 0.5 V at ss, -40 C. The CTAT converter's low end, a follower with its input at 0 V, cannot meet both.
     - NMOS-input followers, each gated from a replica diode that stands on its tap (V_A, V_C or V_T), so each output sits at its tap voltage with a PMOS shunt. With 80/4 um DTMOST units the taps span 0.097 to 0.35 V. At ss, 1.08 V, -40 C the follower stack keeps 0.28 V and its PMOS source 0.46 V.
     - conversion_counts and supply_sensitivity at ss and ff. The DC runs behind these numbers are not a bench of their own.
   * - S3
     - high
     - A core that never starts passes the startup and loop rows, because its leakage currents are steady and its loop gain is near zero.
     - The startup bench takes its final value from an operating point at full supply, fails if that point is not biased, and fails if the run ends more than 2% away from it. The loop bench fails unless I_B lies between 0.4 and 1.2 uA.
     - startup and cvm_stability at every corner.
   * - S4
     - high
     - A steering error that leaves I_P and I_C connected in calibration, or a SWAP that exchanges nothing, passes every row, because the conversion bench divides out whatever code the search reached.
     - The front bench (operating points only) checks, at -40, 25 and 125 C, that with CAL high each CCO input carries one I_B copy in both SWAP halves, within 10 % of a bench-side I_B copy (1.68 to 3.21 % at tt, ss and ff in the CI run of commit 51064d5). It then puts 20 nA on the first copy and prints the share of it that SWAP moves to the other CCO, and the share of I_P - I_C that SWAP moves in conversion (swap_exchange 0.99969 to 1.0000005 at -40 and 125 C at tt, ss and ff in the same run).
     - The front bench at every corner, judged by the project's row swap_exchange (0.8 to 1.2), which the specification does not have. The planted fault swap_exchanges_nothing (cross switches wired to the wrong CCO inputs) took swap_exchange to between -3.9e-7 and 3.9e-7 at all six runs of the faults check in the CI run of commit ffa0522, when the startup bench held the check.

First transistor cut and its revision
-------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Id
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - C1
     - high
     - The PTAT followers and their replica diodes were 10/10 um NMOS, about 0.8 mV sigma on V_A - V_C, about 3.5 C at 3 sigma after the trim.
     - Each tap has two identical NMOS (2/24 um with a 40/2 um self-cascode) that trade the replica and follower roles when SWAP toggles in conversion, so their offsets and bias copies cancel over the two halves. Static followers would need about 8000 um2 a device.
     - benches/mc/ptat_path.sp (`make mc`): whole PTAT path 0.18, 0.19 and 0.18 mV sigma at tt, ss and ff, of which the converters 0.04 to 0.05 mV. The half-window offset that the exchange removes is 1.4 mV sigma, and the chopped conversion (C2) cancels it over each window.
   * - C2
     - high
     - A power-up code cancels the CCO gain mismatch at one temperature only, about 2 C at 3 sigma at the other end.
     - Chopped conversion: with CAL low, SWAP exchanges I_P and I_C between the two CCO inputs (shatemp_steer), and the controller counts each window as a SWAP-low and a SWAP-high half and sums the counts by current. The CCO input mirrors are four times larger (C13).
     - benches/mc/cco_pair.sp (`make mc`): gain ratio before calibration 0.51 to 0.64 % sigma, a power-up code held to the other end 0.20 to 0.24 % sigma (unchopped), chopping residual 0.042 to 0.059 % sigma, at tt, ss and ff.
   * - C3
     - high
     - The trim voltage followed I_B times R_C, so at the ss codes it moved 1 to 3 mV over the range.
     - The unit current comes from the trim's own reference, (V_SG + 3.25 dV_SG)/R on rppd, two DTMOST units at a density ratio of 8 over 4 and 13 rppd units, so it cancels rppd's TC instead of following I_B. The trim is bipolar.
     - The trim bench (`signoff sim signoff/shatemp.toml trim --corner tt,ss,ff`, and `make corners` at both supplies): at codes 44 and 212 (about ±33 mV) the injected voltage moves by 0.47 to 0.48 mV at tt, 0.50 to 0.52 mV at ss, and 0.40 and 0.90 to 0.96 mV at ff over -40, 25 and 125 C at 1.08 and 1.32 V. The step is 0.37 to 0.43 mV and the span ±48 to ±54 mV. The 0.3 mV target is missed (signoff/pending, trim_drift, with its attempts).
   * - C4
     - high
     - I_B rose by 660 ppm/K at tt, because XMN2 sat at a self-cascode's 4 U_T of V_DS while XMN1 is a diode, and the kit's NMOS moves V_GS by about 20 mV per volt of V_DS.
     - XMN2's cascode is gated from a replica stack on its own DTMOST unit, which holds XMN2's drain at XMN1's drain voltage. The start-up pull-down on GD is a thick-oxide device, because the thin one leaked 18 nA from GD at ff, 125 C.
     - `make corners` (doc/records/corners.md) prints I_B at -40, 27 and 125 C: 14 to 41 ppm/K at tt, 78 to 82 ppm/K at ss and 99 to 136 ppm/K at ff. ss and ff miss the 50 ppm/K target (signoff/pending, ib_drift, with its attempts).
   * - C5
     - medium
     - The budget assumed about 500 K per unit of mu, so the cco_residual limit alone was 0.5 C.
     - Budget rebuilt on the measured reading gain; the search residual aimed at 0.15 %.
     - The model's budget terms (R11).
   * - C6
     - medium
     - shatemp_core held about a hundred devices beyond the specification's drawn core.
     - shatemp_core is now the CVM with its start-up and bias lines, the DTMOST array, R_SIL, R_P and R_C. Converters, trim and steering are schematic leaves joined in cells/shatemp.spice.
     - signoff/shatemp_core.toml (DRC, LVS, core_stability), and the planted fault dummy_on_sensing_node, which LVS catches.
   * - C7
     - medium
     - The conversion bench took about 27 CPU minutes a corner.
     - reltol 3e-3 (error_c within 0.01 C of 1e-3) and a lighter DAC. The V-I converters of C1 and the extracted core, with its dummies and 42 R_SIL bars, brought the time back up to about 21 minutes, and the bipolar trim's arrays and reference (C3) to about 27 minutes at tt, 42 at ff and 57 at ss in the CI run of commit ce46389. The bench's time-out is now 90 minutes.
     - The CI log. The 10-minute target and the 60-minute CI are missed (signoff/pending, conversion_time, with its attempts).
   * - C8
     - low
     - The sensor without its controller was written out three times.
     - benches/sensor_open.inc, used by the startup and supply benches and by scripts/fit_constants.py.
     - The benches themselves.
   * - C9
     - high
     - With SWAP toggling in conversion, a bench reading whole windows compares unlike quantities, and CCO_C's input settles with a time constant near 1 us.
     - The conversion bench saves SWAP and reads f(I_P) on FP with SWAP low and on FC with SWAP high (f(I_C) the other way), over exactly the cycles that the controller counts: from 4 cycles after each SWAP change to 2 cycles before the next, the synchroniser's lag. The controller's 6-cycle blank (4 plus the synchroniser's 2) sits inside each 32-cycle half of the 64-cycle short window. benches/cco_step.sp measures the settling that the blank must cover.
     - `make corners`: after a step from I_P to I_C at 125 C the period is 2.6 to 3.2 % short 4 us later and 0.11 to 0.13 % short 16 us later at 1.08 and 1.32 V, so chopping needs a blank of about 16 cycles.
   * - C10
     - high
     - The PTAT shunt carried the difference between the follower bias and its NB-chain sink, 0.19 to 0.29 mV referred to R_P.
     - The A-side sink is gone; an I_B/4 copy matched to the follower bias adds the bias back at IP.
     - benches/mc/ptat_path.sp, cancel_mv: 0.043, 0.051 and 0.037 mV sigma at tt, ss and ff against its 0.05 mV share. The ss figure is within the spread of a ten-sample estimate (about ±23 %), and the whole PTAT path is within its 0.2 mV.
   * - C11
     - medium
     - The unipolar trim stood at 51 mV at code 128, and I_B's TC moved the whole injection.
     - Code 128 injects nothing. Codes above 128 source units into R_C's top node, codes below source them into the CTAT output. The constants were refitted with the bipolar trim.
     - benches/mc/trim.sp (`make mc`, doc/records/mc_trim.md, ten samples): the injected voltage that brings I_C/I_P at 25 C to tt's nominal ratio is 36.4 mV at ss and -37.9 mV at ff, with 0.52 to 0.54 mV sigma from V_SG of D_T, the CTAT follower and the PTAT path. With 3 sigma that is 38.0 and -39.6 mV, inside spans of 53.9 and -48.4 mV (worst samples 50.9 and -45.4 mV). The step is 0.37 to 0.42 mV with 0.01 mV sigma, and every sample's carries are monotonic (0.05 to 1.6 LSB).
   * - C12
     - medium
     - A gain error on I_P/I_C is cancelled at 25 C only. The first cut's output mirrors gave 0.28 % sigma before R_P against R_C.
     - The shunt and the output copy trade places with SWAP, which cancels the copy's gain error. R_P (6) and R_C (25) are units of one 2/80 um rppd, interleaved with dummy ends in the drawn core. The CTAT bias copies are 16/16 um.
     - benches/mc/ratio_gain.sp: gain part (output pairs, R_C against R_P) 0.047, 0.080 and 0.040 % sigma at tt, ss and ff. The ratio at fixed taps, which adds the bias-cancel currents, is 0.18, 0.26 and 0.15 % sigma; its excess over the gain part is a constant current on I_C, an offset on V_SG that the trim removes, but the 0.15 % target is missed as stated (signoff/pending, ratio_gain).
   * - C13
     - medium
     - Chopping leaves the mean input-mirror offset times the gm/ID difference between I_P and I_C.
     - XIN and XFIX are four times larger (0.3/40 um fingers, W/L kept). The DAC uses the same finger at about its old area, because its gate slows the CCO_C input after an exchange.
     - benches/mc/cco_pair.sp: chopping residual 0.042 to 0.059 % sigma (0.21 to 0.30 C at 3 sigma with 1.7 C a percent).

Block runs of this cut
----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Id
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - S5
     - high
     - The D8 units sit at V_SG = 0.095 V at ff, 125 C. A DTMOST's drain is at VSS, so its V_SD is its V_SG, under 3 U_T there, and the D8 side loses current. dV_SG at ff, 125 C is 2.4 % below tt's shape, about -3.6 C after the one-point trim.
     - Not fixed in this cut. Raising the gates and wells of D1 and D8 0.1 V above VSS removes it (-0.48 C at ff, 125 C, doc/records/dtmost_reading_raised.md), but costs 0.1 V of the CVM's headroom at ss, 1.08 V, -40 C, where XMN2's cascode is already in triode. doc/design_failures.rst (Reading of the DTMOST array at the process corners) has the three changes run.
     - `make dtmost` (doc/records/dtmost_reading.md, dtmost_reading_raised.md); temp_error at ff in the model. Listed in signoff/pending (corner_reading).
   * - S6
     - high
     - I_B follows rsil's sheet resistance, 0.69 uA at ss and 0.95 uA at ff. V_SG of D_T moves by U_T ln(I_B), a PTAT error, and dV_SG moves too because D1 is near moderate inversion. An offset on V_SG cannot remove either: about +2.1 and -2.6 C at 125 C at tt with those currents, +3.8 C at ss and -5.5 C at ff with the MOS corner included.
     - Not fixed in this cut. No size of the array removes it: with D1 and D8 raised 0.1 V, units of 40, 80, 120 and 160 um leave +2.3 to +3.0 C and -2.0 to -3.4 C at tt with I_B at 0.69 and 0.95 uA, and the sensor's ss and ff read +3.30 and -3.23 C at best (80 um). It needs D_T biased by a current that does not follow rsil, a change of the core taken with the model.
     - `make dtmost` (doc/records/dtmost_reading.md, dtmost_reading_raised.md); temp_error at ss and ff in the model. Listed in signoff/pending (corner_reading).

Crossed corners
---------------

Each block's shortest bench ran once at six crossings of the specification's ranges: ss at -40 C and 1.32 V, ff at 125 C and 1.08 V, and ss and ff each against the other kind of resistors and capacitors (doc/records/crossings.md, doc/records/crossings_startup.md). Nothing stopped working and no row was missed. Start-up settles within 0.17 %, the loop gain is 0.48 to 0.53 with I_B at 0.69 to 0.94 uA, the supply bench reads 0.019 to 0.080 C, and the CCO_C period is within 0.12 % 16 us after a step. One case failed on the way: at ss, -40 C, 1.32 V the loop bench's operating point did not converge from a cold start once the bipolar trim was in, so every bench that holds the trim now seeds its reference's nodes. The trim drift is larger at ff with slow passives (1.17 mV) and at ss with fast passives (0.71 mV) than at the locked corners, and stands with trim_drift in signoff/pending.
