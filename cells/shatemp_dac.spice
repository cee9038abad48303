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
* Every weight is built from the 0.15u x 20u segment of the CCO mirror, in series
* for the low bits and in parallel for the high bits, so it tracks the fixed
* 368 units over corners. Areas are set for 0.5 LSB of 3-sigma DNL at the code-32 carry.
* The three low weights use 80 um segments, four to a 20 um segment, to save
* simulation time. Their tracking error is a few percent of at most 4 LSB.
* weight 1: 1 finger, 4 long segments in series
XW0_1 T0 G S0_1 VSS sg13_lv_nmos w=0.15u l=80u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; 48 um2 in all
XW0_2 S0_1 G S0_2 VSS sg13_lv_nmos w=0.15u l=80u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XW0_3 S0_2 G S0_3 VSS sg13_lv_nmos w=0.15u l=80u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XW0_4 S0_3 G VSS VSS sg13_lv_nmos w=0.15u l=80u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* weight 2: 1 finger, 2 long segments in series
XW1_1 T1 G S1_1 VSS sg13_lv_nmos w=0.15u l=80u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XW1_2 S1_1 G VSS VSS sg13_lv_nmos w=0.15u l=80u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* weight 4: 2 fingers, 2 long segments in series
XW2_1 T2 G S2_1 VSS sg13_lv_nmos w=0.3u l=80u ng=2 as=0.102p ad=0.057p ps=1.96u pd=1.06u
XW2_2 S2_1 G VSS VSS sg13_lv_nmos w=0.3u l=80u ng=2 as=0.102p ad=0.057p ps=1.96u pd=1.06u
* weight 8: 3 fingers, 6 in series
XW3_1 T3 G S3_1 VSS sg13_lv_nmos w=0.45u l=20u ng=3 as=0.108p ad=0.108p ps=2.04u pd=2.04u ; 54 um2 in all
XW3_2 S3_1 G S3_2 VSS sg13_lv_nmos w=0.45u l=20u ng=3 as=0.108p ad=0.108p ps=2.04u pd=2.04u
XW3_3 S3_2 G S3_3 VSS sg13_lv_nmos w=0.45u l=20u ng=3 as=0.108p ad=0.108p ps=2.04u pd=2.04u
XW3_4 S3_3 G S3_4 VSS sg13_lv_nmos w=0.45u l=20u ng=3 as=0.108p ad=0.108p ps=2.04u pd=2.04u
XW3_5 S3_4 G S3_5 VSS sg13_lv_nmos w=0.45u l=20u ng=3 as=0.108p ad=0.108p ps=2.04u pd=2.04u
XW3_6 S3_5 G VSS VSS sg13_lv_nmos w=0.45u l=20u ng=3 as=0.108p ad=0.108p ps=2.04u pd=2.04u
* weight 16: 6 fingers, 6 in series
XW4_1 T4 G S4_1 VSS sg13_lv_nmos w=0.9u l=20u ng=6 as=0.216p ad=0.171p ps=4.08u pd=3.18u ; 108 um2 in all
XW4_2 S4_1 G S4_2 VSS sg13_lv_nmos w=0.9u l=20u ng=6 as=0.216p ad=0.171p ps=4.08u pd=3.18u
XW4_3 S4_2 G S4_3 VSS sg13_lv_nmos w=0.9u l=20u ng=6 as=0.216p ad=0.171p ps=4.08u pd=3.18u
XW4_4 S4_3 G S4_4 VSS sg13_lv_nmos w=0.9u l=20u ng=6 as=0.216p ad=0.171p ps=4.08u pd=3.18u
XW4_5 S4_4 G S4_5 VSS sg13_lv_nmos w=0.9u l=20u ng=6 as=0.216p ad=0.171p ps=4.08u pd=3.18u
XW4_6 S4_5 G VSS VSS sg13_lv_nmos w=0.9u l=20u ng=6 as=0.216p ad=0.171p ps=4.08u pd=3.18u
* weight 32: 12 fingers, 6 in series
XW5_1 T5 G S5_1 VSS sg13_lv_nmos w=1.8u l=20u ng=12 as=0.387p ad=0.342p ps=7.26u pd=6.36u ; 216 um2 in all
XW5_2 S5_1 G S5_2 VSS sg13_lv_nmos w=1.8u l=20u ng=12 as=0.387p ad=0.342p ps=7.26u pd=6.36u
XW5_3 S5_2 G S5_3 VSS sg13_lv_nmos w=1.8u l=20u ng=12 as=0.387p ad=0.342p ps=7.26u pd=6.36u
XW5_4 S5_3 G S5_4 VSS sg13_lv_nmos w=1.8u l=20u ng=12 as=0.387p ad=0.342p ps=7.26u pd=6.36u
XW5_5 S5_4 G S5_5 VSS sg13_lv_nmos w=1.8u l=20u ng=12 as=0.387p ad=0.342p ps=7.26u pd=6.36u
XW5_6 S5_5 G VSS VSS sg13_lv_nmos w=1.8u l=20u ng=12 as=0.387p ad=0.342p ps=7.26u pd=6.36u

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
