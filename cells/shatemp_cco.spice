.subckt shatemp_cco VDD VSS IIN RS OUT units=368

* INPUT MIRROR
XIN IIN IIN VSS VSS sg13_lv_nmos w=7.5u l=40u ng=25 as=2.55p ad=2.55p ps=32u pd=32u ; 400 units, 16 LSB a finger, 300 um2 against the offset left by chopping, W/L kept for the same gm/ID
* CCO_C takes 368 units and its DAC adds the trim code. CCO_P has no DAC and takes 400.
XFIX RS IIN VSS VSS sg13_lv_nmos w={units/16*0.3e-6} l=40u ng={units/16} as={units/16*0.102e-12} ad={units/16*0.102e-12} ps={units/16*1.28e-6} pd={units/16*1.28e-6} ; 16 units a finger, same finger as the input and the DAC segments
XWIN IIN VSS cparasitic c=15f ; gate line to the DAC
XWRS RS VSS cparasitic c=10f

* RING
* The caps and the decoupling go to VDD, so the ring and its rail follow VDD and
* only the mirror drain sees a supply step.
XDEC RS VDD cap_cmim w=20u l=20u ; holds the ring rail between edges
XRN1 N1 N5 RS VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; sets VGS near threshold at 1 uA
XRP1 N1 N5 VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; twice the NMOS for mobility
XRN2 N2 N1 RS VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRP2 N2 N1 VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRN3 N3 N2 RS VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRP3 N3 N2 VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRN4 N4 N3 RS VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRP4 N4 N3 VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRN5 N5 N4 RS VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRP5 N5 N4 VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XC1 N1 VDD cap_cmim w=11.8u l=11.8u ; about 200 fF a stage for 2 MHz at 1 uA
XC2 N2 VDD cap_cmim w=11.8u l=11.8u
XC3 N3 VDD cap_cmim w=11.8u l=11.8u
XC4 N4 VDD cap_cmim w=11.8u l=11.8u
XC5 N5 VDD cap_cmim w=11.8u l=11.8u

* RESTORER
* The ring only swings from RS to VDD, so the first stage is a PMOS against a
* mirrored sink of 32 LSB. The sink scales with IIN and caps the static current.
XSP X N5 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; outruns the sink at every corner
XSN X IIN VSS VSS sg13_lv_nmos w=0.6u l=40u ng=2 as=0.204p ad=0.204p ps=2.56u pd=2.56u ; long-channel sink, 2 units of 16 LSB
XBN1 Y X VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; long L limits crowbar on the slow fall of X
XBP1 Y X VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; long L limits crowbar on the slow fall of X
XBN2 OUT Y VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; drives 25 fF with sub-ns edges
XBP2 OUT Y VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

.ends shatemp_cco
