* PTAT V-I converter: V_A - V_C forced on R_P (XA to XC) through two NMOS flipped voltage followers
.subckt shatemp_vi_ptat VDD VSS GM PC NB SWAP A C XA XC IP
* Each tap has two matched NMOS that trade the replica and follower roles when SWAP toggles, and
* the shunt and the output copy trade places too. Their offsets and the bias copies' mismatch
* reverse between the two halves of a conversion, so they cancel in the summed counts. Every bench
* that reads I_P at DC must average SWAP low and high.

* SWAP DRIVE
XMIP SWAPB SWAP VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMIN SWAPB SWAP VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* TAP BIAS
* With the replica's I_B/4, I_B/2 into each tap as the CVM expects.
XMJA JA GM VDD VDD sg13_lv_pmos w=8u l=8u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; I_B/4; copies keep fingers of at most 16 um, wider ones drift with temperature
XMJAC A PC JA VDD sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMJC JC GM VDD VDD sg13_lv_pmos w=8u l=8u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMJCC C PC JC VDD sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* A SIDE, DEVICE 1
XMPA1 PA1 GM VDD VDD sg13_lv_pmos w=8u l=8u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; I_B/4; larger copies load GM and slow the core's start-up
XMPCA1 TA1 PC PA1 VDD sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMMA1 DA1 GA UA1 VSS sg13_lv_nmos w=2u l=24u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; W/L 1/12 keeps V_DS above 5 U_T at ff 125 C in both roles
XMMCA1 TA1 GA DA1 VSS sg13_lv_nmos w=40u l=2u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u ; self-cascode
XSUA1T UA1 SWAPB A VSS sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; to the tap as replica, to the output as follower, nodes a few mV apart, so no leakage
XSUA1X UA1 SWAP XA VSS sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XSGA1N TA1 SWAPB GA VSS sg13_lv_nmos w=0.65u l=0.13u as=0.221p ad=0.221p ps=1.98u pd=1.98u ; closes the replica diode, low resistance for the diode loop
XSGA1P TA1 SWAP GA VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSYA1N TA1 SWAP YA VSS sg13_lv_nmos w=0.65u l=0.13u as=0.221p ad=0.221p ps=1.98u pd=1.98u ; drives the shunt as follower
XSYA1P TA1 SWAPB YA VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* A SIDE, DEVICE 2
XMPA2 PA2 GM VDD VDD sg13_lv_pmos w=8u l=8u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMPCA2 TA2 PC PA2 VDD sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMMA2 DA2 GA UA2 VSS sg13_lv_nmos w=2u l=24u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMMCA2 TA2 GA DA2 VSS sg13_lv_nmos w=40u l=2u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u
XSUA2T UA2 SWAP A VSS sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XSUA2X UA2 SWAPB XA VSS sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XSGA2N TA2 SWAP GA VSS sg13_lv_nmos w=0.65u l=0.13u as=0.221p ad=0.221p ps=1.98u pd=1.98u
XSGA2P TA2 SWAPB GA VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSYA2N TA2 SWAPB YA VSS sg13_lv_nmos w=0.65u l=0.13u as=0.221p ad=0.221p ps=1.98u pd=1.98u
XSYA2P TA2 SWAP YA VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* C SIDE, DEVICE 1
XMPC1 PC1 GM VDD VDD sg13_lv_pmos w=8u l=8u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMPCC1 TC1 PC PC1 VDD sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMMC1 DC1 GC UC1 VSS sg13_lv_nmos w=2u l=24u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMMCC1 TC1 GC DC1 VSS sg13_lv_nmos w=40u l=2u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u
XSUC1T UC1 SWAPB C VSS sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XSUC1X UC1 SWAP XC VSS sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XSGC1N TC1 SWAPB GC VSS sg13_lv_nmos w=0.65u l=0.13u as=0.221p ad=0.221p ps=1.98u pd=1.98u
XSGC1P TC1 SWAP GC VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSYC1N TC1 SWAP YC VSS sg13_lv_nmos w=0.65u l=0.13u as=0.221p ad=0.221p ps=1.98u pd=1.98u
XSYC1P TC1 SWAPB YC VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* C SIDE, DEVICE 2
XMPC2 PC2 GM VDD VDD sg13_lv_pmos w=8u l=8u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMPCC2 TC2 PC PC2 VDD sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMMC2 DC2 GC UC2 VSS sg13_lv_nmos w=2u l=24u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMMCC2 TC2 GC DC2 VSS sg13_lv_nmos w=40u l=2u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u
XSUC2T UC2 SWAP C VSS sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XSUC2X UC2 SWAPB XC VSS sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XSGC2N TC2 SWAP GC VSS sg13_lv_nmos w=0.65u l=0.13u as=0.221p ad=0.221p ps=1.98u pd=1.98u
XSGC2P TC2 SWAPB GC VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSYC2N TC2 SWAPB YC VSS sg13_lv_nmos w=0.65u l=0.13u as=0.221p ad=0.221p ps=1.98u pd=1.98u
XSYC2P TC2 SWAP YC VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* A SIDE SHUNT AND OUTPUT
* The shunt carries I_P less the follower's bias, which XMADD puts back at the output.
XMSA1 SA1 YA VDD VDD sg13_lv_pmos w=32u l=8u ng=2 as=10.88p ad=6.08p ps=65.36u pd=32.76u
XMSA2 SA2 YA VDD VDD sg13_lv_pmos w=32u l=8u ng=2 as=10.88p ad=6.08p ps=65.36u pd=32.76u
XSS1 SA1 SWAP HS VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSO1 SA1 SWAPB HO VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSS2 SA2 SWAPB HS VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSO2 SA2 SWAP HO VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSAC XA PC HS VDD sg13_lv_pmos w=32u l=2u ng=2 as=10.88p ad=6.08p ps=65.36u pd=32.76u
XMOAC IP PC HO VDD sg13_lv_pmos w=32u l=2u ng=2 as=10.88p ad=6.08p ps=65.36u pd=32.76u
XMADD PADD GM VDD VDD sg13_lv_pmos w=8u l=8u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; matches XMPA1 and XMPA2
XMADDC IP PC PADD VDD sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XCYA YA VSS cap_cmim w=7u l=7u ; 75 fF, dominant pole of the follower loop

* C SIDE SHUNT AND SINK
XMSC SC YC VDD VDD sg13_lv_pmos w=32u l=8u ng=2 as=10.88p ad=6.08p ps=65.36u pd=32.76u
XMSCC XC PC SC VDD sg13_lv_pmos w=32u l=2u ng=2 as=10.88p ad=6.08p ps=65.36u pd=32.76u
XMKC XC NB VSS VSS sg13_lv_nmos w=19.2u l=8u ng=2 as=6.528p ad=3.648p ps=39.76u pd=19.96u ; 3 I_B, so the C shunt keeps 1.6 I_B at ff 125 C where I_P is 1.4 I_B
XCYC YC VSS cap_cmim w=7u l=7u
.ends shatemp_vi_ptat
