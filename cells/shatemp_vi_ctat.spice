* CTAT V-I converter: V_SG(D_T) forced on R_C (XT) through an NMOS-input flipped voltage follower
.subckt shatemp_vi_ctat VDD VSS GM PC NB T XT IC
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

* OUTPUT
XMOC OC YT VDD VDD sg13_lv_pmos w=64u l=8u ng=4 as=12p ad=10p ps=72u pd=60u ; twice the shunt current, so I_C stays near I_P
XMOCC IC PC OC VDD sg13_lv_pmos w=64u l=2u ng=4 as=12p ad=10p ps=72u pd=60u
.ends shatemp_vi_ctat
