* Steering: CAL swaps the converters' outputs for two I_B copies. SWAP exchanges what the two CCOs
* receive, the copies in calibration and I_P and I_C in conversion. SWAPV passes SWAP to the
* converters only outside calibration.
.include shatemp_logic.spice
.subckt shatemp_steer VDD VSS GM PC CAL SWAP IP IC IPO ICO SWAPV
* DECODE
XICAL VDD VSS CAL CALB shatemp_inv
XISWAP VDD VSS SWAP SWAPB shatemp_inv
XNDIRECT VDD VSS CAL SWAPB ONE_TO_P shatemp_nand2
XNCROSS VDD VSS CAL SWAP ONE_TO_C shatemp_nand2
* The converters' outputs are dumped in calibration, so their own exchange waits for conversion.
XNSWAPV VDD VSS CAL SWAPB SWAPV shatemp_nor2
XISWAPV VDD VSS SWAPV CROSSB shatemp_inv
XNDIRECTV VDD VSS CALB SWAPB DIRECTB shatemp_nand2

* CALIBRATION COPIES
* Their gates are switched off outside calibration to save 2 I_B.
XTN GB CAL GM VSS sg13_lv_nmos w=0.5u l=0.13u as=0.2p ad=0.2p ps=1.8u pd=1.8u
XTP GB CALB GM VDD sg13_lv_pmos w=0.5u l=0.13u as=0.2p ad=0.2p ps=1.8u pd=1.8u
XTOFF GB CAL VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.2p ad=0.2p ps=1.8u pd=1.8u
XMB1 PB1 GB VDD VDD sg13_lv_pmos w=32u l=8u ng=2 as=6.1p ad=6.1p ps=36u pd=36u ; I_B copy, same device as the loop mirror
XMB1C IB1 PC PB1 VDD sg13_lv_pmos w=32u l=2u ng=2 as=6.1p ad=6.1p ps=36u pd=36u
XMB2 PB2 GB VDD VDD sg13_lv_pmos w=32u l=8u ng=2 as=6.1p ad=6.1p ps=36u pd=36u
XMB2C IB2 PC PB2 VDD sg13_lv_pmos w=32u l=2u ng=2 as=6.1p ad=6.1p ps=36u pd=36u

* SWITCHES
XSP IPO DIRECTB IP VDD sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XSPX ICO CROSSB IP VDD sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XSPD DUMP CALB IP VDD sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XSC ICO DIRECTB IC VDD sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XSCX IPO CROSSB IC VDD sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XSCD DUMP CALB IC VDD sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XS1P IPO ONE_TO_P IB1 VDD sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XS1C ICO ONE_TO_C IB1 VDD sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XS2P IPO ONE_TO_C IB2 VDD sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XS2C ICO ONE_TO_P IB2 VDD sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* DUMP
XMDUMP DUMP DUMP VSS VSS sg13_lv_nmos w=4u l=2u as=0.8p ad=0.8p ps=9u pd=9u ; holds idle sources near the CCO input level

* WIRE LOADS
XCIPO IPO VSS cparasitic c=30f
XCICO ICO VSS cparasitic c=30f
.ends shatemp_steer
