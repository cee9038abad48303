* PTAT V-I converter: V_A - V_C forced on R_P (XA to XC) through two NMOS-input flipped voltage followers
.subckt shatemp_vi_ptat VDD VSS GM PC NB A C XA XC IP
* TAP REPLICAS
XMPA PA GM VDD VDD sg13_lv_pmos w=16u l=8u as=3p ad=3p ps=33u pd=33u ; I_B/2 into D1, keeps the 1:8 density with the C side
XMPAC GAR PC PA VDD sg13_lv_pmos w=16u l=2u as=3p ad=3p ps=33u pd=33u
XMNA GAR GAR A VSS sg13_lv_nmos w=10u l=10u as=1.9p ad=1.9p ps=21u pd=21u ; gate line at V_A + V_GS
XMPC PC2 GM VDD VDD sg13_lv_pmos w=16u l=8u as=3p ad=3p ps=33u pd=33u ; I_B/2 into D8
XMPCC GCR PC PC2 VDD sg13_lv_pmos w=16u l=2u as=3p ad=3p ps=33u pd=33u
XMNC GCR GCR C VSS sg13_lv_nmos w=10u l=10u as=1.9p ad=1.9p ps=21u pd=21u ; gate line at V_C + V_GS

* FOLLOWER A
XMFA FA GAR XA VSS sg13_lv_nmos w=10u l=10u as=1.9p ad=1.9p ps=21u pd=21u ; matched to XMNA, so XA sits at V_A
XMFAC YA GAR FA VSS sg13_lv_nmos w=80u l=2u ng=4 as=15p ad=15p ps=92u pd=92u ; self-cascode keeps YA off the follower's drain
XMPYA PYA GM VDD VDD sg13_lv_pmos w=16u l=8u as=3p ad=3p ps=33u pd=33u ; holds the follower at I_B/2
XMPYAC YA PC PYA VDD sg13_lv_pmos w=16u l=2u as=3p ad=3p ps=33u pd=33u
XMSA SA YA VDD VDD sg13_lv_pmos w=32u l=8u ng=2 as=6.1p ad=6.1p ps=36u pd=36u ; shunt, carries I_P
XMSAC XA PC SA VDD sg13_lv_pmos w=32u l=2u ng=2 as=6.1p ad=6.1p ps=36u pd=36u
XMKA XA NB VSS VSS sg13_lv_nmos w=3.2u l=8u as=1.5p ad=1.5p ps=7.4u pd=7.4u ; sinks the follower's I_B/2 again
XCYA YA VSS cap_cmim w=7u l=7u ; 75 fF, dominant pole of the follower loop

* FOLLOWER C
XMFC FC GCR XC VSS sg13_lv_nmos w=10u l=10u as=1.9p ad=1.9p ps=21u pd=21u ; matched to XMNC, so XC sits at V_C
XMFCC YC GCR FC VSS sg13_lv_nmos w=80u l=2u ng=4 as=15p ad=15p ps=92u pd=92u
XMPYC PYC GM VDD VDD sg13_lv_pmos w=16u l=8u as=3p ad=3p ps=33u pd=33u ; holds the follower at I_B/2
XMPYCC YC PC PYC VDD sg13_lv_pmos w=16u l=2u as=3p ad=3p ps=33u pd=33u
XMSC SC YC VDD VDD sg13_lv_pmos w=32u l=8u ng=2 as=6.1p ad=6.1p ps=36u pd=36u ; shunt, supplies 2.5 I_B - I_P
XMSCC XC PC SC VDD sg13_lv_pmos w=32u l=2u ng=2 as=6.1p ad=6.1p ps=36u pd=36u
XMKC XC NB VSS VSS sg13_lv_nmos w=19.2u l=8u ng=2 as=4.6p ad=4.6p ps=24u pd=24u ; 3 I_B, above I_B/2 + I_P (1.7 I_B at ff 125 C)
XCYC YC VSS cap_cmim w=7u l=7u ; 75 fF, dominant pole of the follower loop

* OUTPUT
XMOP OP YA VDD VDD sg13_lv_pmos w=32u l=8u ng=2 as=6.1p ad=6.1p ps=36u pd=36u ; copy of the shunt current I_P
XMOPC IP PC OP VDD sg13_lv_pmos w=32u l=2u ng=2 as=6.1p ad=6.1p ps=36u pd=36u ; same V_SD as the shunt, so the copy is exact
.ends shatemp_vi_ptat
