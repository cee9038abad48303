* One-point trim: a bipolar offset on V_SG, sourced into R_C's top (XT) or into the CTAT output (IC)

.subckt shatemp_trim VDD VSS GM PC NB XT IC TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7
* The unit current is (V_SG(D_A) + 3.25 (V_SG(D_A) - V_SG(D_B))) / R on rppd, a DTMOST bandgap over
* the same resistor type as R_C, so the injected voltage is flat and does not follow I_B. The
* 13 to 4 unit ratio of R_CTAT to R_PTAT sets its TC.

* REFERENCE A
XMPRA PRA GM VDD VDD sg13_lv_pmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; I_B/16 into the replica and D_A
XMPRAC GA PC PRA VDD sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMRAC GA GA RA VSS sg13_lv_nmos w=16u l=2u as=5.44p ad=5.44p ps=32.68u pd=32.68u ; wide upper half, so the lower one keeps over 4 U_T of V_DS at ff 125 C
XMRA RA GA SA VSS sg13_lv_nmos w=2u l=64u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 128 um2 for a 0.35 mV offset
XDA VSS VSS SA VSS sg13_lv_pmos w=1.25u l=4u as=0.425p ad=0.425p ps=3.18u pd=3.18u ; four times D_T's density, keeps OA above 0.2 V at ff 125 C
XMFA FA GA OA VSS sg13_lv_nmos w=2u l=64u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; same pair as the replica at the same current, so OA sits at SA
XMFAC YA GA FA VSS sg13_lv_nmos w=16u l=2u as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMPYA PYA GM VDD VDD sg13_lv_pmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPYAC YA PC PYA VDD sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XDA2 VSS VSS OA VSS sg13_lv_pmos w=1.25u l=4u as=0.425p ad=0.425p ps=3.18u pd=3.18u ; copy of D_A at the same voltage, sinks the follower's bias again
XCYA YA VSS cap_cmim w=7u l=7u
XMSA HA YA VDD VDD sg13_lv_pmos w=10.88u l=16u ng=16 as=2.271p ad=2.067p ps=18.92u pd=16.96u ; shunt and reference line of the arrays, 16 fingers of one array finger
XMSAC OA PC HA VDD sg13_lv_pmos w=10.88u l=2u ng=16 as=2.271p ad=2.067p ps=18.92u pd=16.96u

* REFERENCE B
XMPRB PRB GM VDD VDD sg13_lv_pmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPRBC GB PC PRB VDD sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMRBC GB GB RB VSS sg13_lv_nmos w=16u l=2u as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMRB RB GB SB VSS sg13_lv_nmos w=2u l=64u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XDB VSS VSS SB VSS sg13_lv_pmos w=10u l=4u ng=8 as=2.275p ad=1.9p ps=16.14u pd=13.04u ; D_A's fingers, eight of them, so V_SG(D_A) - V_SG(D_B) is PTAT
XMFB FB GB OB VSS sg13_lv_nmos w=2u l=64u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMFBC YB GB FB VSS sg13_lv_nmos w=16u l=2u as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMPYB PYB GM VDD VDD sg13_lv_pmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPYBC YB PC PYB VDD sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XDB2 VSS VSS OB VSS sg13_lv_pmos w=10u l=4u ng=8 as=2.275p ad=1.9p ps=16.14u pd=13.04u ; copy of D_B at the same voltage, sinks the follower's bias again
XCYB YB VSS cap_cmim w=18u l=18u ; 0.5 pF, dominant pole of the B loop
XMSB HB YB VDD VDD sg13_lv_pmos w=3u l=4u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; small, so YB slews in a few us; its current needs no accuracy
XMSBC OB PC HB VDD sg13_lv_pmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMKB OB NB VSS VSS sg13_lv_nmos w=2.4u l=16u as=0.816p ad=0.816p ps=5.48u pd=5.48u ; 3 I_B/16, above R_PTAT's current even in triode at ff 125 C

* RESISTORS
XRCT1 OA RC1 VSS rppd w=0.5u l=400u ; R_CTAT, 13 units of about 200 kohm
XRCT2 RC1 RC2 VSS rppd w=0.5u l=400u
XRCT3 RC2 RC3 VSS rppd w=0.5u l=400u
XRCT4 RC3 RC4 VSS rppd w=0.5u l=400u
XRCT5 RC4 RC5 VSS rppd w=0.5u l=400u
XRCT6 RC5 RC6 VSS rppd w=0.5u l=400u
XRCT7 RC6 RC7 VSS rppd w=0.5u l=400u
XRCT8 RC7 RC8 VSS rppd w=0.5u l=400u
XRCT9 RC8 RC9 VSS rppd w=0.5u l=400u
XRCT10 RC9 RC10 VSS rppd w=0.5u l=400u
XRCT11 RC10 RC11 VSS rppd w=0.5u l=400u
XRCT12 RC11 RC12 VSS rppd w=0.5u l=400u
XRCT13 RC12 VSS VSS rppd w=0.5u l=400u
XRPT1 OA RP1 VSS rppd w=0.5u l=400u ; R_PTAT, 4 units
XRPT2 RP1 RP2 VSS rppd w=0.5u l=400u
XRPT3 RP2 RP3 VSS rppd w=0.5u l=400u
XRPT4 RP3 OB VSS rppd w=0.5u l=400u

* START-UP
* YA carries the arrays' gates and the follower runs at I_B/16, so the loop alone takes tens of us
* to pull the shunt on. XMHPA does it while a copy of the shunt current is below a small sink.
XMHCA HSA YA VDD VDD sg13_lv_pmos w=0.68u l=16u as=0.2312p ad=0.2312p ps=2.04u pd=2.04u ; one finger of the shunt
XMHKA HSA NB VSS VSS sg13_lv_nmos w=0.3u l=64u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; about a third of the copy's current
XMHPA VSS HSA YA VDD sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* POSITIVE
* Codes above 128 source (TRIM - 128) units into XT. A finger of 0.68/16 um is eight units,
* the low bits are fingers in series, so every unit has the same narrow-width TC as the shunt.
* A single 0.68/128, /64 or /32 um device carries 1 to 8 % less than its chain, so the chains stay.
* Each unit passes two series switches, one on TRIM7 and one on its bit, so it needs no decode.
XPU0_0 PU0_0 YA VDD VDD sg13_lv_pmos w=0.68u l=16u as=0.2312p ad=0.2312p ps=2.04u pd=2.04u
XPU0_1 PU0_1 YA PU0_0 VDD sg13_lv_pmos w=0.68u l=16u as=0.2312p ad=0.2312p ps=2.04u pd=2.04u
XPU0_2 PU0_2 YA PU0_1 VDD sg13_lv_pmos w=0.68u l=16u as=0.2312p ad=0.2312p ps=2.04u pd=2.04u
XPU0_3 PU0_3 YA PU0_2 VDD sg13_lv_pmos w=0.68u l=16u as=0.2312p ad=0.2312p ps=2.04u pd=2.04u
XPU0_4 PU0_4 YA PU0_3 VDD sg13_lv_pmos w=0.68u l=16u as=0.2312p ad=0.2312p ps=2.04u pd=2.04u
XPU0_5 PU0_5 YA PU0_4 VDD sg13_lv_pmos w=0.68u l=16u as=0.2312p ad=0.2312p ps=2.04u pd=2.04u
XPU0_6 PU0_6 YA PU0_5 VDD sg13_lv_pmos w=0.68u l=16u as=0.2312p ad=0.2312p ps=2.04u pd=2.04u
XPU0_7 PU0 YA PU0_6 VDD sg13_lv_pmos w=0.68u l=16u as=0.2312p ad=0.2312p ps=2.04u pd=2.04u
XPC0 PK0 PC PU0 VDD sg13_lv_pmos w=0.68u l=2u as=0.2312p ad=0.2312p ps=2.04u pd=2.04u
XPS0 PK0 TRIM7 PM0 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPT0 PM0 TRIM0 XT VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPU1_0 PU1_0 YA VDD VDD sg13_lv_pmos w=0.68u l=16u as=0.2312p ad=0.2312p ps=2.04u pd=2.04u
XPU1_1 PU1_1 YA PU1_0 VDD sg13_lv_pmos w=0.68u l=16u as=0.2312p ad=0.2312p ps=2.04u pd=2.04u
XPU1_2 PU1_2 YA PU1_1 VDD sg13_lv_pmos w=0.68u l=16u as=0.2312p ad=0.2312p ps=2.04u pd=2.04u
XPU1_3 PU1 YA PU1_2 VDD sg13_lv_pmos w=0.68u l=16u as=0.2312p ad=0.2312p ps=2.04u pd=2.04u
XPC1 PK1 PC PU1 VDD sg13_lv_pmos w=0.68u l=2u as=0.2312p ad=0.2312p ps=2.04u pd=2.04u
XPS1 PK1 TRIM7 PM1 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPT1 PM1 TRIM1 XT VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPU2_0 PU2_0 YA VDD VDD sg13_lv_pmos w=0.68u l=16u as=0.2312p ad=0.2312p ps=2.04u pd=2.04u
XPU2_1 PU2 YA PU2_0 VDD sg13_lv_pmos w=0.68u l=16u as=0.2312p ad=0.2312p ps=2.04u pd=2.04u
XPC2 PK2 PC PU2 VDD sg13_lv_pmos w=0.68u l=2u as=0.2312p ad=0.2312p ps=2.04u pd=2.04u
XPS2 PK2 TRIM7 PM2 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPT2 PM2 TRIM2 XT VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPU3 PU3 YA VDD VDD sg13_lv_pmos w=0.68u l=16u as=0.2312p ad=0.2312p ps=2.04u pd=2.04u
XPC3 PK3 PC PU3 VDD sg13_lv_pmos w=0.68u l=2u as=0.2312p ad=0.2312p ps=2.04u pd=2.04u
XPS3 PK3 TRIM7 PM3 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPT3 PM3 TRIM3 XT VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPU4 PU4 YA VDD VDD sg13_lv_pmos w=1.36u l=16u ng=2 as=0.4624p ad=0.2584p ps=4.08u pd=2.12u
XPC4 PK4 PC PU4 VDD sg13_lv_pmos w=1.36u l=2u ng=2 as=0.4624p ad=0.2584p ps=4.08u pd=2.12u
XPS4 PK4 TRIM7 PM4 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPT4 PM4 TRIM4 XT VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPU5 PU5 YA VDD VDD sg13_lv_pmos w=2.72u l=16u ng=4 as=0.7208p ad=0.5168p ps=6.2u pd=4.24u
XPC5 PK5 PC PU5 VDD sg13_lv_pmos w=2.72u l=2u ng=4 as=0.7208p ad=0.5168p ps=6.2u pd=4.24u
XPS5 PK5 TRIM7 PM5 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPT5 PM5 TRIM5 XT VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPU6 PU6 YA VDD VDD sg13_lv_pmos w=5.44u l=16u ng=8 as=1.238p ad=1.034p ps=10.44u pd=8.48u
XPC6 PK6 PC PU6 VDD sg13_lv_pmos w=5.44u l=2u ng=8 as=1.238p ad=1.034p ps=10.44u pd=8.48u
XPS6 PK6 TRIM7 PM6 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPT6 PM6 TRIM6 XT VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* NEGATIVE
* Codes below 128 source (128 - TRIM) units into IC: the complement of TRIM[6:0] plus one unit.
* PMOS switches pass IC's 0.64 V at ss -40 C and conduct while their bit is low, so no decoder is
* needed. Bit k's unit passes XNSk and XNTk into NX, the +1 unit drains into NX, and XNS7 and XNT7
* pass NX to IC.
* An idle unit must collapse with its node at VDD. A unit running into a dump draws half the gate
* current of a collapsed one from YA, which moves every unit by up to 0.5 % at ff 125 C.
* The first off switch of an idle unit sits at V_SG = 0 and leaks about 0.2 nA at ff 125 C, so a
* dump takes that leakage and the second switch is held 0.4 V or more below its gate.
* At 125 C each p+ gate edge leaks about 0.1 nA per um of width at ff, 1 % of the trim at code 44.
* The switch widths keep that leakage within 0.1 nA of the decoder's at every code.
XNU0_0 NU0_0 YA VDD VDD sg13_lv_pmos w=0.68u l=16u as=0.2312p ad=0.2312p ps=2.04u pd=2.04u
XNU0_1 NU0_1 YA NU0_0 VDD sg13_lv_pmos w=0.68u l=16u as=0.2312p ad=0.2312p ps=2.04u pd=2.04u
XNU0_2 NU0_2 YA NU0_1 VDD sg13_lv_pmos w=0.68u l=16u as=0.2312p ad=0.2312p ps=2.04u pd=2.04u
XNU0_3 NU0_3 YA NU0_2 VDD sg13_lv_pmos w=0.68u l=16u as=0.2312p ad=0.2312p ps=2.04u pd=2.04u
XNU0_4 NU0_4 YA NU0_3 VDD sg13_lv_pmos w=0.68u l=16u as=0.2312p ad=0.2312p ps=2.04u pd=2.04u
XNU0_5 NU0_5 YA NU0_4 VDD sg13_lv_pmos w=0.68u l=16u as=0.2312p ad=0.2312p ps=2.04u pd=2.04u
XNU0_6 NU0_6 YA NU0_5 VDD sg13_lv_pmos w=0.68u l=16u as=0.2312p ad=0.2312p ps=2.04u pd=2.04u
XNU0_7 NU0 YA NU0_6 VDD sg13_lv_pmos w=0.68u l=16u as=0.2312p ad=0.2312p ps=2.04u pd=2.04u
XNC0 NK0 PC NU0 VDD sg13_lv_pmos w=0.68u l=2u as=0.2312p ad=0.2312p ps=2.04u pd=2.04u
XNS0 NM0 TRIM0 NK0 VDD sg13_lv_pmos w=0.6u l=2u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; twice the decoder's switch, for the edge of its pull-down
XNZ0 NM0 TRIM0 VSS VSS sg13_hv_nmos w=0.3u l=8u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; thick oxide, 1.1 pA off at ff 125 C, where sg13_lv_nmos leaks over 1 nA
XNT0 NX TRIM0 NM0 VDD sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; narrow, its drain sits on NX at every code below 128
XNU1_0 NU1_0 YA VDD VDD sg13_lv_pmos w=0.68u l=16u as=0.2312p ad=0.2312p ps=2.04u pd=2.04u
XNU1_1 NU1_1 YA NU1_0 VDD sg13_lv_pmos w=0.68u l=16u as=0.2312p ad=0.2312p ps=2.04u pd=2.04u
XNU1_2 NU1_2 YA NU1_1 VDD sg13_lv_pmos w=0.68u l=16u as=0.2312p ad=0.2312p ps=2.04u pd=2.04u
XNU1_3 NU1 YA NU1_2 VDD sg13_lv_pmos w=0.68u l=16u as=0.2312p ad=0.2312p ps=2.04u pd=2.04u
XNC1 NK1 PC NU1 VDD sg13_lv_pmos w=0.68u l=2u as=0.2312p ad=0.2312p ps=2.04u pd=2.04u
XNS1 NM1 TRIM1 NK1 VDD sg13_lv_pmos w=0.6u l=2u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XNZ1 NM1 TRIM1 VSS VSS sg13_hv_nmos w=0.3u l=8u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNT1 NX TRIM1 NM1 VDD sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNU2_0 NU2_0 YA VDD VDD sg13_lv_pmos w=0.68u l=16u as=0.2312p ad=0.2312p ps=2.04u pd=2.04u
XNU2_1 NU2 YA NU2_0 VDD sg13_lv_pmos w=0.68u l=16u as=0.2312p ad=0.2312p ps=2.04u pd=2.04u
XNC2 NK2 PC NU2 VDD sg13_lv_pmos w=0.68u l=2u as=0.2312p ad=0.2312p ps=2.04u pd=2.04u
XNS2 NM2 TRIM2 NK2 VDD sg13_lv_pmos w=0.6u l=2u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XNZ2 NM2 TRIM2 VSS VSS sg13_hv_nmos w=0.3u l=8u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNT2 NX TRIM2 NM2 VDD sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNU3 NU3 YA VDD VDD sg13_lv_pmos w=0.68u l=16u as=0.2312p ad=0.2312p ps=2.04u pd=2.04u
XNC3 NK3 PC NU3 VDD sg13_lv_pmos w=0.68u l=2u as=0.2312p ad=0.2312p ps=2.04u pd=2.04u
XNS3 NM3 TRIM3 NK3 VDD sg13_lv_pmos w=0.6u l=2u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XNZ3 NM3 TRIM3 VSS VSS sg13_hv_nmos w=0.3u l=8u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNT3 NX TRIM3 NM3 VDD sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNU4 NU4 YA VDD VDD sg13_lv_pmos w=1.36u l=16u ng=2 as=0.4624p ad=0.2584p ps=4.08u pd=2.12u
XNC4 NK4 PC NU4 VDD sg13_lv_pmos w=1.36u l=2u ng=2 as=0.4624p ad=0.2584p ps=4.08u pd=2.12u
XNS4 NM4 TRIM4 NK4 VDD sg13_lv_pmos w=0.6u l=2u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XNZ4 NM4 TRIM4 VSS VSS sg13_hv_nmos w=0.3u l=8u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNT4 NX TRIM4 NM4 VDD sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNU5 NU5 YA VDD VDD sg13_lv_pmos w=2.72u l=16u ng=4 as=0.7208p ad=0.5168p ps=6.2u pd=4.24u
XNC5 NK5 PC NU5 VDD sg13_lv_pmos w=2.72u l=2u ng=4 as=0.7208p ad=0.5168p ps=6.2u pd=4.24u
XNS5 NM5 TRIM5 NK5 VDD sg13_lv_pmos w=0.6u l=2u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XNZ5 NM5 TRIM5 VSS VSS sg13_hv_nmos w=0.3u l=8u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNT5 NX TRIM5 NM5 VDD sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNU6 NU6 YA VDD VDD sg13_lv_pmos w=5.44u l=16u ng=8 as=1.238p ad=1.034p ps=10.44u pd=8.48u
XNC6 NK6 PC NU6 VDD sg13_lv_pmos w=5.44u l=2u ng=8 as=1.238p ad=1.034p ps=10.44u pd=8.48u
XNS6 NM6 TRIM6 NK6 VDD sg13_lv_pmos w=1.2u l=2u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XNZ6 NM6 TRIM6 VSS VSS sg13_hv_nmos w=0.3u l=8u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNT6 NX TRIM6 NM6 VDD sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNU7_0 NU7_0 YA VDD VDD sg13_lv_pmos w=0.68u l=16u as=0.2312p ad=0.2312p ps=2.04u pd=2.04u
XNU7_1 NU7_1 YA NU7_0 VDD sg13_lv_pmos w=0.68u l=16u as=0.2312p ad=0.2312p ps=2.04u pd=2.04u
XNU7_2 NU7_2 YA NU7_1 VDD sg13_lv_pmos w=0.68u l=16u as=0.2312p ad=0.2312p ps=2.04u pd=2.04u
XNU7_3 NU7_3 YA NU7_2 VDD sg13_lv_pmos w=0.68u l=16u as=0.2312p ad=0.2312p ps=2.04u pd=2.04u
XNU7_4 NU7_4 YA NU7_3 VDD sg13_lv_pmos w=0.68u l=16u as=0.2312p ad=0.2312p ps=2.04u pd=2.04u
XNU7_5 NU7_5 YA NU7_4 VDD sg13_lv_pmos w=0.68u l=16u as=0.2312p ad=0.2312p ps=2.04u pd=2.04u
XNU7_6 NU7_6 YA NU7_5 VDD sg13_lv_pmos w=0.68u l=16u as=0.2312p ad=0.2312p ps=2.04u pd=2.04u
XNU7_7 NU7 YA NU7_6 VDD sg13_lv_pmos w=0.68u l=16u as=0.2312p ad=0.2312p ps=2.04u pd=2.04u
XNC7 NX PC NU7 VDD sg13_lv_pmos w=0.68u l=2u as=0.2312p ad=0.2312p ps=2.04u pd=2.04u
XNS7 NM7 TRIM7 NX VDD sg13_lv_pmos w=0.15u l=0.25u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; all 128 units with NX up to 80 mV above IC, narrow for NX's edges
XNZ7 NM7 TRIM7 VSS VSS sg13_hv_nmos w=0.3u l=8u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNT7 IC TRIM7 NM7 VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; only ever off at V_SG of -0.4 V or less, so short
.ends shatemp_trim
