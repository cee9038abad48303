Design review
=============

The plan was reviewed before design work by reading and hand calculation, with no circuit simulation. A second reading found four more cases (S1 to S4). Each row gives the failing case, its severity, what was done about it and the test or run that covers it. Where that test is not built yet, the row says so, and the part stands in signoff/pending.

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
     - TRIM[7:0] switches binary-weighted, cascoded PMOS copies of I_B into the CTAT converter's resistor node, an offset on V_SG of about 0.4 mV a code. Code 128 is no trim.
     - The loop bench prints V_A and V_C at every corner. V_A moves +33.5 mV (ss) and -34.5 mV (ff) at -40 C, and +31.2 mV and -31.1 mV at 125 C. temp_error at ss and ff needs the model, which is not built yet, and no block run of the trim step is in CI yet.
   * - R2
     - high
     - The PTAT path's offsets add to about 1 mV sigma on dV_SG, about 3 C at 3 sigma and 125 C after trim.
     - DTMOST units are 80/4 um (0.12 mV sigma a unit). The NMOS voltage mirror (20/10 um) and the followers (10/10 um) are still above their share of the 0.2 mV budget.
     - Not built yet: `make mc` and temp_error with ten samples. Listed in signoff/pending.
   * - R3
     - high
     - Calibrating CCO_C on a second current copy leaves the copies' mismatch in every reading.
     - Calibration runs both CCOs on two I_B copies, and SWAP exchanges them halfway through each step (shatemp_steer).
     - cco_residual with samples, and the logic bench's SWAP check. Both are not built yet.
   * - R4
     - high
     - Clearing the bit when N_C > N_P biases the search by a full step and two counts, 0.36 to 0.52% at ss, -40 C.
     - Centred compare (800 N_C > 801 N_P), both edges counted, calibration on I_B so both CCOs run near their nominal frequency.
     - cco_residual and the logic bench, not built yet. conversion_counts checks the both-edge counts at every corner.
   * - R5
     - high
     - Uncascoded mirrors let the mirror ratio follow VDD, which alone uses the whole 1.0 C of supply_sensitivity.
     - Every PMOS copy, the trim units included, is cascoded from the line PC, and XMN2 and the followers are self-cascoded. The supply bench reads 0.085 C (tt), 0.112 C (ss) and 0.179 C (ff), of which the core gives 0.016, 0.012 and 0.031 C.
     - supply_sensitivity at every corner. The supply bench prints the core and CCO parts apart.
   * - R6
     - high
     - V_C falls to about 0.1 V at ff, 1.32 V, 125 C, and PMOS flipped voltage followers cannot follow it.
     - NMOS-input followers on replica taps with PMOS shunts (see S2). The lowest tap is 0.097 V at ff, 125 C, and the C-side sink then has 0.1 V of V_DS.
     - conversion_counts and supply_sensitivity at ff.
   * - R7
     - medium
     - The loop gain broken at the mirror has a floor of 0.49 and can peak towards 0.69.
     - The NMOS voltage mirror and GM carry the slow poles. The loop bench measures 0.48 to 0.54 over the three corners at -40 and 125 C.
     - cvm_stability at every corner at -40 and 125 C.
   * - R8
     - medium
     - The loop break needs the mirror gate line, which the extracted core would hide.
     - GD and GM are pins of shatemp_core, joined in cells/shatemp.spice.
     - The loop bench breaks the loop between GD and GM.
   * - R9
     - medium
     - Large DAC units slow the CCO_C input, and small ones leave a gap at the code-32 carry.
     - Units sized for a 3 sigma DNL of 0.5 LSB, CCO_C input settling within 16 cycles, and a 16-cycle blank after CAL in the controller.
     - conversion_counts. model_agreement and the model's DNL figure are not built yet.
   * - R10
     - medium
     - The first window after CAL falls starts before the counts and the CCO_C current have settled.
     - No window is counted within 16 cycles of a CAL change or 4 cycles of a DAC or SWAP change.
     - conversion_counts. The logic bench's window check is not built yet.
   * - R11
     - medium
     - The error budget summed to exactly 3.0 C and left out the change of the CCO residual between power-ups.
     - Budget rebuilt to 2.5 C with that term.
     - The model's budget terms, not built yet.
   * - S1
     - high
     - The DAC code found at power-up cancels a threshold mismatch in the CCO mirrors at one temperature only, because the gain error from a threshold offset scales with gm/ID. A 3% mismatch found at -40 C leaves 1.2% at 125 C, 1 to 2 C.
     - The case holds. A DC run of the CCO mirror at tt with 1 mV in series with the gate of the fixed 368-unit device moves its current by -1.18% at -40 C, -0.99% at 25 C and -0.76% at 125 C. The fix is not built yet. The model must search at -40 C and at 125 C, hold each code over the whole sweep and report the worst error, and the CCO mirrors are then sized for that, or the search is repeated in operation.
     - temp_error in the model, not built yet. The rule is in the model's row in signoff/pending.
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
     - The startup bench checks, at both temperatures, that with CAL high each CCO input carries one I_B copy in both SWAP halves, within 10% of a bench-side I_B copy (1.7 to 3.2% measured). A steering error fails the run. A deliberate difference between the copies that must change sides with SWAP is not built yet.
     - startup at every corner. The SWAP exchange check is listed in signoff/pending.
