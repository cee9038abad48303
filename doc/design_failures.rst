Design failures
===============

Each entry is a failure seen in simulation while the first cut was built, with its cause and the fix that is now in the cells.

Start-up branch left on
-----------------------
The first start-up branch had one 0.15/10 um PMOS pull-up against a 2/1 um NMOS detector. At tt, 27 C the detector could not win, so SENSE stayed at 0.27 V and the start-up NMOS drew current out of GD. The mirror was then unbalanced and node B sat 10 mV above node A. The detector is now ten times wider, and the pull-up is two long PMOS devices in series. SENSE is now below 7 mV at every corner and temperature.

Start-up too slow when hot
--------------------------
With four pull-up devices in series, the leakage of the detector at 125 C nearly matched the pull-up. At ss, 125 C the bias was still 3% low 20 us after the ramp. We now use two pull-up devices in series and a 2 um detector length.

Slow bias tail with the CCOs as load
------------------------------------
With the CCOs connected, I_P at tt, 125 C was still 8% high 20 us after the ramp. The cascode gate line PC was charged by I_B/2 through a 1.7/16 um diode and loaded by about twenty 4 um long cascode gates, and the diode's 0.3 V drop also left the cascodes little headroom. PC now carries I_B through a 16/16 um diode, and the cascodes are 2 um long. At 125 C the bias is within 0.2% by 10 us after the ramp at tt, ss and ff, and the copies keep 0.12 to 0.19 V of V_SD.

Core over its current budget
----------------------------
The first core drew 22 uA at tt, 1.2 V, 27 C, more than the whole sensor may. The follower bias currents, the sink reference and the CTAT follower now run at I_B/2. The calibration copies have their gates switched off outside calibration instead of dumping their current. The core now draws about 12 uA with its final cascode bias.

Trim current wrong and not tracking I_B
---------------------------------------
The first trim units were NMOS copies of a diode that sat in deep weak inversion. Code 128 gave 0.26 uA where 0.14 uA was planned, and at 125 C the diode fell into triode and the same code gave 0.44 uA, so the trim was no longer an offset. The units are now cascoded PMOS copies of I_B on GM and PC that inject into XT, and the NMOS bias line NB was rebuilt at W/L 0.4 for the same reason.

Supply sensitivity of the unprotected mirrors
---------------------------------------------
With plain long-channel PMOS copies and NMOS followers, the drain voltages followed VDD. From 1.08 to 1.32 V at tt, 25 C, I_B moved by 6% and the ratio I_P/I_C by 1.26%, which reads as about 2.5 C. Every PMOS copy is now cascoded from a bias line PC, and XMN2 and the three followers are self-cascoded. With the trim also on cascoded PMOS copies (below), the ratio now moves by less than 0.02% at tt, ss and ff.

PMOS self-cascode does not work in this kit
-------------------------------------------
A self-cascode PMOS (a wide, short device under the long one, gates joined) gave the long device only 15 to 35 mV of V_SD, because the short device has the higher threshold. The PMOS cascodes therefore have their own gate line PC, made by a diode of W/L 1 that carries I_B. NMOS self-cascodes give 90 to 130 mV and are used.

C-side sink short of current when hot
-------------------------------------
The C-side follower's sink was 1.75 I_B, but I_P reaches 1.7 I_B at ff, 125 C. The shunt then had nothing left to regulate with, and XC rose 1.5 mV above its partner. The sink is now 3 I_B.

I_B drifting with the NMOS mirror's drain voltages
--------------------------------------------------
In the first cut I_B rose from 0.742 to 0.823 uA between -40 and 125 C at tt (+660 ppm/K), although dV_SG over R_SIL is flat to 0.3 % by the kit's models. XMN1 is a diode, so its V_DS is its V_GS (0.26 V cold, 0.13 V hot), while the self-cascode held XMN2 at 85 to 150 mV. The kit's NMOS shifts V_GS by 20 to 48 mV per volt of V_DS even at L = 10 um, so V_B - V_A moved by 4.7 mV over the range. A self-cascode on both sides did not help, because the diode-connected upper device of XMN1 falls out of saturation when hot. XMN2C is now gated from a replica stack (XMP3, XMN3C, XMN3 on its own DTMOST unit D_R), which holds XMN2's drain at XMN1's drain voltage. At ss, 1.08 V, -40 C there is no headroom for that, and XMN2C runs in triode, which leaves ss at 82 ppm/K.

Start-up pull-down leaking from GD when hot
-------------------------------------------
The 0.3/1 um start-up NMOS on GD drew 3.8 nA at tt, 125 C and 17.7 nA at ff, 125 C with its gate at 2 mV. That current leaves the diode side of the PMOS mirror without passing XMN2, so V_B rose above V_A by about 0.8 mV at ff, 125 C. Two stacked 0.3/2 um devices leaked less but made the start-up so weak that the bias at ss, 125 C was still 2 % low 20 us after the ramp. The pull-down is now a 4/1 um thick-oxide NMOS, which leaks nothing measurable, and the detector XMSD is four times smaller, so the start-up holds until I_B is well up (0.04 to 0.15 % at 20 us).

CCO_C input too slow with the DAC scaled with the mirror
--------------------------------------------------------
With XIN, XFIX and every DAC weight four times larger, the CCO_C input node carried about 2600 um2 of gate. After a step from I_P to I_C at ff, 125 C the period was still 11.5 % short 4 us later and 0.8 % short 16 us later. The DAC now uses the mirror's 0.3/40 um finger at about its old area (756 um2), because its DNL, not the chopping residual, sets its size. The same step now leaves 2.6 to 2.9 % after 4 us and 0.11 to 0.12 % after 16 us at tt, ss and ff.

Trim voltage following I_B
--------------------------
The first trim injected I_B copies into R_C's top node, so the injected voltage followed I_B times R_C, about +420 ppm/K by the kit's models, and code 128 already stood at 51 mV. At the codes that ss needs it moved by 1 to 3 mV over -40 to 125 C. The trim is now bipolar, and its unit current comes from its own reference: two DTMOST units at a density ratio of 8 drive R_PTAT (4 rppd units) and R_CTAT (13 units), so the current is (V_SG + 3.25 dV_SG)/R on the same resistor type as R_C. At ±33 mV the injected voltage now moves by 0.47 to 0.48 mV at tt, 0.50 to 0.52 mV at ss, and 0.40 and 0.90 to 0.96 mV at ff, against the 0.3 mV that the budget allows. A 12 to 4 ratio was worse (0.48 and 0.69 mV at tt, 0.58 and 1.29 mV at ff). What is left at tt is the reference's curvature, 0.34 mV between 25 C and the ends, which no resistor ratio removes, and the sourcing half loses headroom at ff, 125 C.

Trim decode slowing every transient bench
-----------------------------------------
With a NAND and an inverter for every bit on both sides, the bipolar trim held about 240 transistors, and a 6 us transient of the sensor without its controller took 45 % longer than with the first trim (101 s against 70 s, run side by side). The positive units now pass two series NMOS switches, one on TRIM7 and one on the bit, which need no decode, and the same run takes 90 s. An NMOS dump on the negative side's middle nodes was tried as well, but with its gate at VSS it leaks 1 to 10 nA at ff, 125 C and moved the injected voltage at code 44 by 1.4 mV, so those dumps stay PMOS.

Reading of the DTMOST array at the process corners
--------------------------------------------------
Review cases S5 and S6 come from the array alone, run from bench currents over -40 to 125 C with the one-point V_SG offset found at 25 C (`python3 scripts/dtmost_reading.py`, doc/records/dtmost_reading.md). As drawn (units of 80/4 um), the MOS part leaves +1.49 C at ss and -3.57 C at ff at 125 C, and I_B's spread with rsil (0.69 uA at ss, 0.95 uA at ff, against 0.80) leaves +2.11 and -2.56 C at tt. Together, at the sensor's own ss and ff, that is +3.83 and -5.49 C. The cause at ff is D8: its drain is at VSS, so its V_SD is its V_SG, under 3 U_T at 125 C. The cause of the rest is that V_SG of D_T moves by n U_T ln(I_B), a PTAT shift that an offset on V_SG removes at 25 C only. Three changes of the array were run with the same script (`make dtmost`, doc/records/dtmost_reading_raised.md), none of them in the drawn core yet:

- D1 and D8 gates and wells 0.1 V above their drains (`--raise 0.1`, 80 um units as drawn): ff at 0.80 uA goes from -3.57 to -0.48 C and ss from +1.49 to +0.96 C, but the I_B part stays (+2.33 and -2.60 C at tt), so the sensor's ss and ff read +3.30 and -3.23 C. The 0.1 V comes out of the CVM's headroom at ss, 1.08 V, -40 C, where XMN2's cascode already runs in triode (see I_B drifting, above). Best of the three.
- The same with wider units for deeper weak inversion: 120 um gives +4.42 and -3.32 C, 160 um +5.88 and -3.82 C, and 320 um +10.26 and -6.12 C. The slow corner gets worse as the density falls.
- The same with narrower units (40 um): +3.55 and -3.66 C, with the I_B part at +2.99 and -3.35 C at tt.

No size of the array removes the I_B part. It needs D_T biased by a current that does not follow rsil's sheet resistance, which changes the core and its drawing; that goes with the model, whose temp_error at ss and ff judges it, and stands in signoff/pending as corner_reading.

Trim benches' supply ramp stopping short of the supply
------------------------------------------------------
A trim point whose operating point has not settled is solved again along a supply ramp. The ramp stepped by 0.1 V, and ngspice's DC sweep ends at the last step that does not pass its end, so at 1.08 and 1.32 V those points were solved at 1.0 and 1.3 V. The logs of the corner, crossing and mismatch runs show the ramp at 35 points, among them tt at 1.08 V, where the drift at +33 mV read 0.40 mV instead of 0.47 mV. The ramp's step now divides the supply, the two trim benches share the point solver (benches/trim_point.inc), which fails a ramp that ends away from the supply, and doc/records/corners.md, crossings.md and mc_trim.md were made again.

Trim reference seeded in its cell
---------------------------------
Four benches carried the same .nodeset line for the trim reference, so the seed was moved into shatemp_trim itself, at the values for 1.2 V. The loop and trim benches gave the same figures at tt and at the six crossings, but the conversion, whose operating point is taken at 0 V supply before its ramp, then warned of a singular matrix at the reference's resistor nodes and ran much longer: 56, 47 and 70 minutes at tt, ff and ss in the CI run of commit ffa0522 against 27, 42 and 57 in that of ce46389, and at tt, side by side on one machine, 30.8 minutes with the seed in the benches and 48.5 with it in the cell (`signoff sim signoff/shatemp.toml conversion --corner tt` on clones of commits c6418a5 and ffa0522). In `make corners`, made with the seed in the cell, the conversion at tt, -40 C did not finish within its 90 minutes. The seed is back in the benches (commit 58da2d2), where the conversion's took 30.8 minutes.

Constants fit without its supply parameter
------------------------------------------
Once the trim reference's seed in benches/sensor_open.inc used {vdd}, the deck that scripts/fit_constants.py writes no longer parsed, because it set its supply as a number and had no vdd parameter. `make constants` stopped at its first temperature, and nothing ran it between that change and the chopped conversion. The deck now sets the parameter. The constants were then fitted chopped (SWAP low and high at each temperature, f(I_P) from FP low and FC high): A 842.65, B -379.27, C2 -1.07, with a worst fit residual of 0.103 C. The chopped conversion run at tt (below) read 0.210 C with the old constants and 0.090 C with these.

Conversion slower with the halves exchanged
-------------------------------------------
With SWAP toggling every 32 cycles in conversion, the converters trade their follower roles and CCO_C's input steps between I_P and I_C at each exchange, and the simulator follows every one of those transients. The conversion bench at tt took 52 CPU minutes (57 minutes of wall time beside other runs) against 31 without the exchange, ff 35 minutes and ss 56 minutes of wall time. error_c was 0.090 C, count_error 1.01 counts and idd_ua 15.0 at tt, count_error 0.62 at ff and 0.30 at ss (`signoff sim signoff/shatemp.toml conversion` on a copy of the tree of commit 0103cf5, the tt post run again with the new constants). A tstep of 50 ns in place of 5 ns did not shorten a 40 us run. The bench's time-out is raised to 150 minutes, and conversion_time in signoff/pending keeps the 10-minute target.

DAC low weights heavy
---------------------
The model simulates each DAC weight alone. The two low weights, built from 160 um segments to save simulation time, are about 25 % heavy against the weights built from 40 um fingers (1 : 2.02 : 3.19 : 6.38 : 12.8 : 25.6 at tt, -40 C), which gives 0.6 to 1.3 LSB of DNL over corners and samples against the 0.5 LSB aim. The residual after the search still holds (0.23 % worst against 0.3 %), so the weights are not changed in this cut.

Accuracy at the slow and fast corners
-------------------------------------
The model's first run with ten samples reads 0.15 to 0.83 C after the one-point trim at tt, but +6.3 to +8.0 C at ss and -9.1 to -10.4 C at ff. The CCOs leave under 0.01 C after chopping, so nearly all of it comes from the front end. The DTMOST array alone accounts for +3.8 and -5.5 C (review cases S5 and S6). The model's budget terms put 1.6 to 2.9 C in the curvature of the front end's reading and 0.3 to 0.9 C in the trim's drift. The nominal runs at each corner (`python3 -m shatemp.model --corner CORNER`, as scripts/datasheet.py runs them, on the tree of commit 436d4b9) split it at 125 C. Against 25 C, the ratio I_P/I_C rises 2.8 % more at ss than at tt and 4.3 % less at ff, which reads as about +5.7 and -8.6 C at 2.0 C a percent:

- I_P's rise follows dV_SG's shape, which is 1.3 % steeper at ss and 2.2 % flatter at ff than at tt (dV_SG/T is not constant even at tt: 204 to 195 uV/K from -40 to 125 C). At ff that is the D8 compression of S5.
- I_C's fall follows V_SG of D_T, whose slope is -0.722, -0.711 and -0.696 mV/K at ss, tt and ff, 1.6 % steeper and 2.1 % flatter than tt. The trim moves V_SG by a constant and leaves the slope, so this is a gain error on the CTAT side. V_SG's slope follows I_B (0.694, 0.802 and 0.945 uA at 25 C), which follows rsil's sheet resistance (S6).

Both halves follow I_B and the MOS corner, so the fix has to make the shapes of dV_SG and V_SG independent of I_B's spread, for instance by biasing the DTMOSTs with a current that does not follow rsil. No fix has been tried. temp_error stands in signoff/pending with these figures.

DTMOST units with fewer, wider fingers
--------------------------------------
To cut the extracted core's transistor count (every finger of a multi-finger device, dummies included, is a device of its own there), the DTMOST units were drawn with two fingers of 40 um instead of four of 20 um, at the same 80/4 um per unit and in the same common-centroid pattern. The core extracted to 87 transistors instead of 143, DRC and LVS were clean and the loop gain stayed below 0.57. In the kit's model, however, a PMOS's V_SG at a fixed current rises steeply once a finger is wider than about 20 um: at 1.2 uA and 27 C an 80/4 um unit reads 0.272 V with 5 um fingers, 0.278 V with 20 um, 0.338 V with 40 um and 0.387 V with 80 um. With 40 um fingers V_A, V_C and V_T rose by about 60 mV at every corner, I_C rose 19 % at -40 C and 32 % at 125 C, and dV_SG changed its shape by 0.4 % cold and 1.7 to 3.2 % hot. The model at tt then needed trim codes beyond the ±51 mV span, and eight of its ten samples failed (`signoff sim signoff/shatemp.toml model --corner tt` on a copy of the tree with the two-finger array). One finger of 80 um moved V_SG further and made the core 49 % larger. The array keeps its 20 um fingers, and the core's transistor count was not cut.

Conversion bench too slow for CI
--------------------------------
On this machine (8 cores, Intel Xeon at 2.0 GHz) the conversion bench of commit 8833d79 took about 100 CPU minutes a corner, and the whole CI ran past its 120-minute limit. The profile bench (doc/records/conversion_profile_before.md) ran the deck's first 40 us with ngspice's rusage at 15.7, 18.5 and 13.2 CPU seconds a simulated microsecond at tt, ss and ff, 286 to 325 accepted time points a microsecond and 3.3 to 3.7 Newton iterations a point. With the default solver, factoring took 21 to 51 % of the time, because the extracted core's coupling capacitances gave 10,000 to 29,000 fill-ins. The rest was device loading, whose time per iteration follows the count of PSP transistors almost exactly, 11 to 12 us each, dummies and static logic included (runs with the trim or the core's dummies taken out of a copy of the netlist). The changes, each with its share:

- KLU in place of the default solver (4,300 fill-ins) halved the time for the same CCO periods within 2e-5.
- The bench stops 1.5 us after the first window's valid pulse, and the controller's short window settles for 2 cycles after reset instead of 32 and drops the step blank that the CAL blank already covers, 217 us of simulated time against 322.
- The trim's negative switches take the TRIM bits directly, without the inverter and NAND decoder, 125 transistors against 183.
- The thin dummy rows of the DTMOST array are one gate over each unit's footprint instead of four fingers, 85 PMOS in the extracted core against 127.

Two more were tried and not kept. DTMOST units with two 40 um fingers (above) moved V_SG. Trapezoidal integration took 20, 17 and 25 CPU minutes at tt, ss and ff against 26, 22 and 32 with gear (with the trim change, before the dummy change), but count_error at ff moved from 0.15 to 0.40 counts. ngspice also lowers the truncation tolerance trtol from 7 to 1 once the circuit holds XSPICE devices, which the bridges to the controller are; raising it again would loosen a tolerance, so it was not tried.

Later conversion windows carry the CCO_C input's settling
---------------------------------------------------------
The conversion bench of commit 8833d79 read two windows and averaged them. Read one by one (benches/conversion_post.py's functions on that run's raw files), the second window at ff reads 0.69 C below the first (146.99 against 147.68 C, TRIM at 128), at ss 0.10 C above, and at tt 0.005 C above. The difference is CCO_C on I_C in the SWAP-low half: 2224.3 kHz in the second window against 2209.7 kHz in the first at ff. In the second window that half follows SWAP's fall, which steps CCO_C from I_P (1.7 times I_C at ff, 125 C) to I_C, and its input settles with a slow tail (+3 % 4 to 8 us after the step, +0.3 % at 12 to 16 us, +0.07 % at 24 to 28 us). The 4 + 2 cycle blank covers the first part only, and a 26-cycle half averages the rest to 0.66 %. The first window's SWAP-low half follows the 18-cycle CAL blank instead, after which CCO_C is flat within 0.02 % from 12 us on. In a 1000-cycle window the same tail is about 0.025 % of a half's count, about 0.02 C.

The bench now reads the first window alone, so error_c at ss and ff moved by +0.21 and +0.41 C against the two-window figures of commit 8833d79 (the untrimmed corner shift, 22.3 C), towards the settled reading. At tt it moved by 0.01 C. The short window's later halves stand in signoff/pending as chopping_settle, because the model's agreement will be judged on this run.

NMOS mirror row past the substrate-tie distance
-----------------------------------------------
The NMOS voltage mirror row had substrate ties at its two ends only. Its middle device (B N2 B, two 10/10 um fingers) is 21 um long, so the centre of its N+ Activ lay 23.2 um from the nearest tie, past the kit's latch-up rule LU.b: at most 20 um from any part of N+ Activ outside NWell to a substrate tie. The kit's DRC deck tests LU.b per shape, flagging only N+ Activ with no part within 20 um of a tie, so the DRC that signoff runs passed the core. A substrate tie now sits on both sides of each mirror device, symmetric about the pair's centre. Measured on build/layout/shatemp_core.gds with KLayout, no part of N+ Activ outside NWell lies more than 13.4 um from a substrate tie (23.2 um before), and the core's outline is unchanged at 193.1 x 244.6 um.

Operating points lost when the extracted core was renumbered
------------------------------------------------------------
The ties added to the NMOS mirror row (above) renumbered the extracted core's devices and nets, so ngspice solves the same circuit in another order. In the CI runs of commits 7f7715d and fcd6f0e three operating points then failed. The model's front-end sweep took its -40 C point from a transient operating point that had not settled: at tt, mismatch sample 2, the trim reference's follower output sat 15.2 mV from its tap, and at ss, sample 1, 4.9 mV (against 2.1 mV once settled) with I_P 1.9 % low, which the check on jumps in the CCO input currents caught. From -35 C on both sweeps had settled. The front bench's cold start at 1.08 V, ff, -40 C with SWAP high, under the planted fault swap_exchanges_nothing, ended in "Transient op failed", so the fault was not caught. The model now runs a sweep that fails its checks once more with every node set from its -35 C point, and still fails if the sweep fails again. The front bench reaches 1.08 and 1.32 V along a supply sweep in 40 mV steps from the corner's own supply, whose operating point each SWAP state has already solved. The front bench's currents at tt, -40, 25 and 125 C are as before to the printed digits; both samples' sweeps now pass, and the planted fault reads swap_exchange 1.06e-7 at ff, -40 C.
