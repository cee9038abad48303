* CTAT V-I converter: V_SG(D_T) on R_C through an NMOS-input flipped voltage follower, less the TRIM current
.subckt shatemp_vi_ctat VDD VSS GM PC NB T IC TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7
* TAP REPLICA
XMPT PT GM VDD VDD sg13_lv_pmos w=32u l=8u ng=2 as=6.1p ad=6.1p ps=36u pd=36u ; third I_B copy, biases D_T
XMPTC GT PC PT VDD sg13_lv_pmos w=32u l=2u ng=2 as=6.1p ad=6.1p ps=36u pd=36u
XMNT GT GT T VSS sg13_lv_nmos w=20u l=10u ng=2 as=3.8p ad=3.8p ps=24u pd=24u ; gate line at V_T + V_GS, as XMN1 of the loop

* FOLLOWER
XMFT FT GT XT VSS sg13_lv_nmos w=10u l=10u as=1.9p ad=1.9p ps=21u pd=21u ; half of XMNT at half the current, so XT sits at V_T
XMFTC YT GT FT VSS sg13_lv_nmos w=80u l=2u ng=4 as=15p ad=15p ps=92u pd=92u ; self-cascode keeps YT off the follower's drain
XMPYT PYT GM VDD VDD sg13_lv_pmos w=16u l=8u as=3p ad=3p ps=33u pd=33u ; holds the follower at I_B/2
XMPYTC YT PC PYT VDD sg13_lv_pmos w=16u l=2u as=3p ad=3p ps=33u pd=33u
XMST ST YT VDD VDD sg13_lv_pmos w=32u l=8u ng=2 as=6.1p ad=6.1p ps=36u pd=36u ; shunt, carries I_C less the trim current
XMSTC XT PC ST VDD sg13_lv_pmos w=32u l=2u ng=2 as=6.1p ad=6.1p ps=36u pd=36u
XMKT XT NB VSS VSS sg13_lv_nmos w=3.2u l=8u as=1.5p ad=1.5p ps=7.4u pd=7.4u ; sinks the follower's I_B/2 again
XCYT YT VSS cap_cmim w=7u l=7u ; 75 fF, dominant pole of the follower loop

* R_C
XRC1 XT RC1 VSS rppd w=1u l=40u b=5 ; six 10.5 kohm segments a serpentine, 36 in all, about 380 kohm
XRC2 RC1 RC2 VSS rppd w=1u l=40u b=5
XRC3 RC2 RC3 VSS rppd w=1u l=40u b=5
XRC4 RC3 RC4 VSS rppd w=1u l=40u b=5
XRC5 RC4 RC5 VSS rppd w=1u l=40u b=5
XRC6 RC5 VSS VSS rppd w=1u l=40u b=5

* TRIM UNITS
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

* OUTPUT
XMOC OC YT VDD VDD sg13_lv_pmos w=64u l=8u ng=4 as=12p ad=10p ps=72u pd=60u ; twice the shunt current, so I_C stays near I_P
XMOCC IC PC OC VDD sg13_lv_pmos w=64u l=2u ng=4 as=12p ad=10p ps=72u pd=60u
.ends shatemp_vi_ctat
