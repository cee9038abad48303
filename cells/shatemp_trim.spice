* Trim of the CTAT converter: TRIM[7:0] current into R_C's top node XT
.subckt shatemp_trim VDD VSS GM PC XT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7
* Cascoded PMOS copies of I_B from the loop's own lines, so the step tracks I_B over
* temperature and supply. They inject into XT, so the output falls by TRIM units.
* TRIM is static, so an idle unit is simply opened.
XMU0 UP0 GM VDD VDD sg13_lv_pmos w=0.15u l=20u as=0.072p ad=0.072p ps=1.3u pd=1.3u ; the two low bits use longer L, a few percent off, at most 0.1 LSB
XMUC0 U0 PC UP0 VDD sg13_lv_pmos w=0.15u l=2u as=0.072p ad=0.072p ps=1.3u pd=1.3u
XMS0 XT TRIM0 U0 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.3u pd=1.3u
XMU1 UP1 GM VDD VDD sg13_lv_pmos w=0.15u l=10u as=0.072p ad=0.072p ps=1.3u pd=1.3u
XMUC1 U1 PC UP1 VDD sg13_lv_pmos w=0.15u l=2u as=0.072p ad=0.072p ps=1.3u pd=1.3u
XMS1 XT TRIM1 U1 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.3u pd=1.3u
XMU2 UP2 GM VDD VDD sg13_lv_pmos w=0.19u l=8u as=0.0912p ad=0.0912p ps=1.38u pd=1.38u
XMUC2 U2 PC UP2 VDD sg13_lv_pmos w=0.19u l=2u as=0.0912p ad=0.0912p ps=1.38u pd=1.38u
XMS2 XT TRIM2 U2 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.3u pd=1.3u
XMU3 UP3 GM VDD VDD sg13_lv_pmos w=0.375u l=8u as=0.18p ad=0.18p ps=1.75u pd=1.75u
XMUC3 U3 PC UP3 VDD sg13_lv_pmos w=0.375u l=2u as=0.18p ad=0.18p ps=1.75u pd=1.75u
XMS3 XT TRIM3 U3 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.3u pd=1.3u
XMU4 UP4 GM VDD VDD sg13_lv_pmos w=0.75u l=8u as=0.36p ad=0.36p ps=2.5u pd=2.5u
XMUC4 U4 PC UP4 VDD sg13_lv_pmos w=0.75u l=2u as=0.36p ad=0.36p ps=2.5u pd=2.5u
XMS4 XT TRIM4 U4 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.3u pd=1.3u
XMU5 UP5 GM VDD VDD sg13_lv_pmos w=1.5u l=8u as=0.72p ad=0.72p ps=4u pd=4u
XMUC5 U5 PC UP5 VDD sg13_lv_pmos w=1.5u l=2u as=0.72p ad=0.72p ps=4u pd=4u
XMS5 XT TRIM5 U5 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.3u pd=1.3u
XMU6 UP6 GM VDD VDD sg13_lv_pmos w=3u l=8u as=1.44p ad=1.44p ps=7u pd=7u
XMUC6 U6 PC UP6 VDD sg13_lv_pmos w=3u l=2u as=1.44p ad=1.44p ps=7u pd=7u
XMS6 XT TRIM6 U6 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.3u pd=1.3u
XMU7 UP7 GM VDD VDD sg13_lv_pmos w=6u l=8u as=2.88p ad=2.88p ps=13u pd=13u ; W/L 0.75 against 4 for I_B, so 128 codes give 51 mV over R_C
XMUC7 U7 PC UP7 VDD sg13_lv_pmos w=6u l=2u as=2.88p ad=2.88p ps=13u pd=13u
XMS7 XT TRIM7 U7 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.3u pd=1.3u
.ends shatemp_trim
