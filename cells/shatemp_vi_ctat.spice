* CTAT V-I converter: V_SG(D_T) forced on R_C (XT) through an NMOS flipped voltage follower
.subckt shatemp_vi_ctat VDD VSS GM PC SWAP T XT IC
* Built as one side of the PTAT converter: the follower pair and the output pair trade roles
* when SWAP toggles, so their offsets cancel over a conversion.

* SWAP DRIVE
XMIP SWAPB SWAP VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMIN SWAPB SWAP VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* D_T BIAS
XMJT JT GM VDD VDD sg13_lv_pmos w=24u l=8u ng=3 as=5.76p ad=5.76p ps=33.44u pd=33.44u ; 3 I_B/4 in fingers of XMPT1, with the replica's I_B/4 one I_B into D_T
XMJTC T PC JT VDD sg13_lv_pmos w=24u l=2u ng=3 as=5.76p ad=5.76p ps=33.44u pd=33.44u

* T SIDE, DEVICE 1
XMPT1 PT1 GM VDD VDD sg13_lv_pmos w=16u l=16u as=5.44p ad=5.44p ps=33.4u pd=33.4u ; I_B/4, low enough that the shunt never starves
XMPCT1 TT1 PC PT1 VDD sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMMT1 DT1 GT UT1 VSS sg13_lv_nmos w=2u l=24u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; W/L 1/12 keeps V_DS above 5 U_T at ff 125 C in both roles
XMMCT1 TT1 GT DT1 VSS sg13_lv_nmos w=40u l=2u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u ; self-cascode
XSUT1T UT1 SWAPB T VSS sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; to the tap as replica, to the output as follower, nodes a few mV apart, so no leakage
XSUT1X UT1 SWAP XT VSS sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XSGT1N TT1 SWAPB GT VSS sg13_lv_nmos w=0.65u l=0.13u as=0.221p ad=0.221p ps=1.98u pd=1.98u ; closes the replica diode, low resistance for the diode loop
XSGT1P TT1 SWAP GT VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSYT1N TT1 SWAP YT VSS sg13_lv_nmos w=0.65u l=0.13u as=0.221p ad=0.221p ps=1.98u pd=1.98u ; drives the shunt as follower
XSYT1P TT1 SWAPB YT VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* T SIDE, DEVICE 2
XMPT2 PT2 GM VDD VDD sg13_lv_pmos w=16u l=16u as=5.44p ad=5.44p ps=33.4u pd=33.4u
XMPCT2 TT2 PC PT2 VDD sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMMT2 DT2 GT UT2 VSS sg13_lv_nmos w=2u l=24u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMMCT2 TT2 GT DT2 VSS sg13_lv_nmos w=40u l=2u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u
XSUT2T UT2 SWAP T VSS sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XSUT2X UT2 SWAPB XT VSS sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XSGT2N TT2 SWAP GT VSS sg13_lv_nmos w=0.65u l=0.13u as=0.221p ad=0.221p ps=1.98u pd=1.98u
XSGT2P TT2 SWAPB GT VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSYT2N TT2 SWAPB YT VSS sg13_lv_nmos w=0.65u l=0.13u as=0.221p ad=0.221p ps=1.98u pd=1.98u
XSYT2P TT2 SWAP YT VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* SHUNT AND OUTPUT
* The shunt carries I_C less the trim and the follower's bias, which XMADD puts back.
XMST1 ST1 YT VDD VDD sg13_lv_pmos w=32u l=8u ng=2 as=10.88p ad=6.08p ps=65.36u pd=32.76u
XMST2 ST2 YT VDD VDD sg13_lv_pmos w=32u l=8u ng=2 as=10.88p ad=6.08p ps=65.36u pd=32.76u
XSS1 ST1 SWAP HS VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSO1 ST1 SWAPB HO VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSS2 ST2 SWAPB HS VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSO2 ST2 SWAP HO VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSTC XT PC HS VDD sg13_lv_pmos w=32u l=2u ng=2 as=10.88p ad=6.08p ps=65.36u pd=32.76u
XMOTC IC PC HO VDD sg13_lv_pmos w=32u l=2u ng=2 as=10.88p ad=6.08p ps=65.36u pd=32.76u
XMADD PADD GM VDD VDD sg13_lv_pmos w=16u l=16u as=5.44p ad=5.44p ps=33.4u pd=33.4u ; matches XMPT1 and XMPT2
XMADDC IC PC PADD VDD sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XCYT YT VSS cap_cmim w=7u l=7u ; 75 fF, dominant pole of the follower loop
.ends shatemp_vi_ctat
