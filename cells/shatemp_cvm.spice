* Current-voltage mirror: cascoded PMOS current mirror, NMOS voltage mirror, R_SIL and start-up
.subckt shatemp_cvm VDD VSS GD GM PC A B C NB
* PMOS MIRROR
XMP1 P1 GM VDD VDD sg13_lv_pmos w=32u l=8u ng=2 as=6.1p ad=6.1p ps=36u pd=36u ; long L for matching, unit of every I_B copy
XMP1C GA PC P1 VDD sg13_lv_pmos w=32u l=2u ng=2 as=6.1p ad=6.1p ps=36u pd=36u ; cascode holds V_SD of XMP1 at 0.12 to 0.19 V, short L for little gate load on PC
XMP2 P2 GD VDD VDD sg13_lv_pmos w=32u l=8u ng=2 as=6.1p ad=6.1p ps=36u pd=36u ; diode side through its cascode
XMP2C GD PC P2 VDD sg13_lv_pmos w=32u l=2u ng=2 as=6.1p ad=6.1p ps=36u pd=36u

* NMOS VOLTAGE MIRROR
XMN1 GA GA A VSS sg13_lv_nmos w=20u l=10u ng=2 as=3.8p ad=3.8p ps=24u pd=24u ; W/L 2 keeps V_GS above 0.1 V at ff 125 C
XMN2 N2 GA B VSS sg13_lv_nmos w=20u l=10u ng=2 as=3.8p ad=3.8p ps=24u pd=24u ; forces B to A
XMN2C GD GA N2 VSS sg13_lv_nmos w=160u l=2u ng=8 as=30p ad=30p ps=176u pd=176u ; self-cascode keeps GD and so VDD off XMN2's drain

* R_SIL
XRSIL B C VSS rsil w=0.5u l=130u b=41 ; about 78 kohm, sets I_B = dV_SG / R_SIL

* BIAS LINES
XMPNB PNB GM VDD VDD sg13_lv_pmos w=16u l=8u as=3p ad=3p ps=33u pd=33u ; I_B/2 copy
XMPNBC NB PC PNB VDD sg13_lv_pmos w=16u l=2u as=3p ad=3p ps=33u pd=33u
XMNB NB NB VSS VSS sg13_lv_nmos w=3.2u l=8u as=1.5p ad=1.5p ps=7.4u pd=7.4u ; W/L 0.4 keeps V_GS near 0.15 V at ff 125 C, so the sinks copy it
XMKPC PC NB VSS VSS sg13_lv_nmos w=6.4u l=8u as=3p ad=3p ps=14u pd=14u ; I_B into the cascode bias, so PC settles within a few us when hot
XMPC PC PC VDD VDD sg13_lv_pmos w=16u l=16u as=7.7p ad=7.7p ps=33u pd=33u ; W/L 1 at I_B gives the copies 0.12 to 0.19 V of V_SD

* START-UP
XMSP1 SP1 VSS VDD VDD sg13_lv_pmos w=0.15u l=10u as=0.07p ad=0.07p ps=1.2u pd=1.2u ; weak pull-up, two in series, well above XMSD's leakage at 125 C
XMSP2 SENSE VSS SP1 VDD sg13_lv_pmos w=0.15u l=10u as=0.07p ad=0.07p ps=1.2u pd=1.2u
XMSD SENSE NB VSS VSS sg13_lv_nmos w=16u l=2u ng=2 as=3.8p ad=3.8p ps=21u pd=21u ; W/L twenty times XMNB, overrides the pull-up once I_B flows
XMSU GD SENSE VSS VSS sg13_lv_nmos w=0.3u l=1u as=0.14p ad=0.14p ps=1.5u pd=1.5u ; pulls the mirror on at power-up, small for low leakage
XMSUC PC SENSE VSS VSS sg13_lv_nmos w=0.3u l=1u as=0.14p ad=0.14p ps=1.5u pd=1.5u ; the cascode line has no current before I_B does
.ends shatemp_cvm
