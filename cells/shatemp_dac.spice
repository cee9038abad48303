.subckt shatemp_dac VDD VSS G RS D0 D1 D2 D3 D4 D5

* INPUT INVERTERS
* Each code bit drives one inverter and its own steering switch.
XIN0 DN0 D0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum size, leakage only
XIP0 DN0 D0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XIN1 DN1 D1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XIP1 DN1 D1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XIN2 DN2 D2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XIP2 DN2 D2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XIN3 DN3 D3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XIP3 DN3 D3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XIN4 DN4 D4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XIP4 DN4 D4 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XIN5 DN5 D5 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XIP5 DN5 D5 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* BINARY WEIGHTS
* Every weight is built from the 0.3u x 40u finger of the CCO mirror (16 LSB), in series for
* the low bits and in parallel for the high bits, so it tracks the fixed 368 units over corners.
* Areas are set for 0.5 LSB of 3-sigma DNL at the code-32 carry, not scaled with the mirror,
* because every square micron here slows the CCO_C input after a chopping exchange.
* The two low weights use 160 um segments, four to a 40 um finger, to save simulation time.
* weight 1: 1 finger, 4 long segments in series
XW0_1 T0 G S0_1 VSS sg13_lv_nmos w=0.3u l=160u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; 1 LSB, 192 um2
XW0_2 S0_1 G S0_2 VSS sg13_lv_nmos w=0.3u l=160u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XW0_3 S0_2 G S0_3 VSS sg13_lv_nmos w=0.3u l=160u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XW0_4 S0_3 G VSS VSS sg13_lv_nmos w=0.3u l=160u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* weight 2: 1 finger, 2 long segments in series
XW1_1 T1 G S1_1 VSS sg13_lv_nmos w=0.3u l=160u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; 96 um2
XW1_2 S1_1 G VSS VSS sg13_lv_nmos w=0.3u l=160u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* weight 4: 1 finger, 4 in series
XW2_1 T2 G S2_1 VSS sg13_lv_nmos w=0.3u l=40u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; 48 um2
XW2_2 S2_1 G S2_2 VSS sg13_lv_nmos w=0.3u l=40u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XW2_3 S2_2 G S2_3 VSS sg13_lv_nmos w=0.3u l=40u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XW2_4 S2_3 G VSS VSS sg13_lv_nmos w=0.3u l=40u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* weight 8: 2 fingers, 4 in series
XW3_1 T3 G S3_1 VSS sg13_lv_nmos w=0.6u l=40u ng=2 as=0.204p ad=0.204p ps=2.56u pd=2.56u ; 96 um2
XW3_2 S3_1 G S3_2 VSS sg13_lv_nmos w=0.6u l=40u ng=2 as=0.204p ad=0.204p ps=2.56u pd=2.56u
XW3_3 S3_2 G S3_3 VSS sg13_lv_nmos w=0.6u l=40u ng=2 as=0.204p ad=0.204p ps=2.56u pd=2.56u
XW3_4 S3_3 G VSS VSS sg13_lv_nmos w=0.6u l=40u ng=2 as=0.204p ad=0.204p ps=2.56u pd=2.56u
* weight 16: 3 fingers, 3 in series
XW4_1 T4 G S4_1 VSS sg13_lv_nmos w=0.9u l=40u ng=3 as=0.306p ad=0.306p ps=3.84u pd=3.84u ; 108 um2
XW4_2 S4_1 G S4_2 VSS sg13_lv_nmos w=0.9u l=40u ng=3 as=0.306p ad=0.306p ps=3.84u pd=3.84u
XW4_3 S4_2 G VSS VSS sg13_lv_nmos w=0.9u l=40u ng=3 as=0.306p ad=0.306p ps=3.84u pd=3.84u
* weight 32: 6 fingers, 3 in series
XW5_1 T5 G S5_1 VSS sg13_lv_nmos w=1.8u l=40u ng=6 as=0.612p ad=0.612p ps=7.68u pd=7.68u ; 216 um2, as before, so the CCO_C input keeps its settling
XW5_2 S5_1 G S5_2 VSS sg13_lv_nmos w=1.8u l=40u ng=6 as=0.612p ad=0.612p ps=7.68u pd=7.68u
XW5_3 S5_2 G VSS VSS sg13_lv_nmos w=1.8u l=40u ng=6 as=0.612p ad=0.612p ps=7.68u pd=7.68u

* STEERING
* An idle weight is steered to VDD instead of being opened, so its drain never
* collapses and no charge is kicked into the gate line on a code change.
XSR0 RS D0 T0 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; few mV drop at 80 nA
XSD0 VDD DN0 T0 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSR1 RS D1 T1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSD1 VDD DN1 T1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSR2 RS D2 T2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSD2 VDD DN2 T2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSR3 RS D3 T3 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSD3 VDD DN3 T3 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSR4 RS D4 T4 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSD4 VDD DN4 T4 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSR5 RS D5 T5 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSD5 VDD DN5 T5 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XWG G VSS cparasitic c=20f ; gate line across the array
XWRS RS VSS cparasitic c=10f

.ends shatemp_dac
