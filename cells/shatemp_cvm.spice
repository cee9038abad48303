* Current-voltage mirror: cascoded PMOS current mirror, NMOS voltage mirror, R_SIL and start-up
.subckt shatemp_cvm VDD VSS GD GM PC A B C NB TR
* PMOS MIRROR
XMP1 P1 GM VDD VDD sg13_lv_pmos w=32u l=8u ng=2 as=6.1p ad=6.1p ps=36u pd=36u ; long L for matching, unit of every I_B copy
XMP1C GA PC P1 VDD sg13_lv_pmos w=32u l=2u ng=2 as=6.1p ad=6.1p ps=36u pd=36u ; cascode holds V_SD of XMP1 at 0.12 to 0.19 V, short L for little gate load on PC
XMP2 P2 GD VDD VDD sg13_lv_pmos w=32u l=8u ng=2 as=6.1p ad=6.1p ps=36u pd=36u ; diode side through its cascode
XMP2C GD PC P2 VDD sg13_lv_pmos w=32u l=2u ng=2 as=6.1p ad=6.1p ps=36u pd=36u

* NMOS VOLTAGE MIRROR
XMN1 GA GA A VSS sg13_lv_nmos w=20u l=10u ng=2 as=3.8p ad=3.8p ps=24u pd=24u ; W/L 2 keeps V_GS above 0.1 V at ff 125 C
XMN2 N2 GA B VSS sg13_lv_nmos w=20u l=10u ng=2 as=3.8p ad=3.8p ps=24u pd=24u ; forces B to A
XMN2C GD VCN N2 VSS sg13_lv_nmos w=80u l=2u ng=4 as=15p ad=15p ps=88u pd=88u ; holds N2 at GA, so XMN2 sees the drain voltage of XMN1

* CASCODE BIAS
* The kit's NMOS shifts V_GS by about 20 mV per volt of V_DS even at L = 10 um, so XMN2 must see
* XMN1's drain voltage, V_GS of the diode, not a self-cascode's 4 U_T. The replica stands on its
* own DTMOST unit D_R at I_B/2, and XMN3 is 10 % narrower than half of XMN1 to offset D_R's lower tap.
XMP3 P3 GM VDD VDD sg13_lv_pmos w=16u l=8u as=3p ad=3p ps=33u pd=33u ; I_B/2
XMP3C VCN PC P3 VDD sg13_lv_pmos w=16u l=2u as=3p ad=3p ps=33u pd=33u
XMN3C VCN VCN G3 VSS sg13_lv_nmos w=40u l=2u ng=2 as=7.6p ad=7.6p ps=44u pd=44u ; half of XMN2C
XMN3 G3 G3 TR VSS sg13_lv_nmos w=9u l=10u as=1.7p ad=1.7p ps=20u pd=20u ; replica of GA above TR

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
XMSD SENSE NB VSS VSS sg13_lv_nmos w=4u l=2u as=1.4p ad=1.4p ps=8.7u pd=8.7u ; W/L five times XMNB, so the start-up holds until I_B is well up
XMSU GD SENSE VSS VSS sg13_hv_nmos w=4u l=1u as=1.4p ad=1.4p ps=8.7u pd=8.7u ; pulls the mirror on at power-up, thick oxide so it draws no current from GD when hot
XMSUC PC SENSE VSS VSS sg13_lv_nmos w=0.3u l=1u as=0.14p ad=0.14p ps=1.5u pd=1.5u ; the cascode line has no current before I_B does
.ends shatemp_cvm
