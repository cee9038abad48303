* Static gates for the core's control inputs
.subckt shatemp_inv VDD VSS IN OUT
XMP OUT IN VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.2p ad=0.2p ps=1.9u pd=1.9u
XMN OUT IN VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.3u pd=1.3u
.ends shatemp_inv

.subckt shatemp_nand2 VDD VSS A B OUT
XMPA OUT A VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.2p ad=0.2p ps=1.9u pd=1.9u
XMPB OUT B VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.2p ad=0.2p ps=1.9u pd=1.9u
XMNA OUT A MID VSS sg13_lv_nmos w=0.6u l=0.13u as=0.2p ad=0.2p ps=1.9u pd=1.9u
XMNB MID B VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.2p ad=0.2p ps=1.9u pd=1.9u
.ends shatemp_nand2

.subckt shatemp_nor2 VDD VSS A B OUT
XMPA MID A VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.4p ad=0.4p ps=3.1u pd=3.1u
XMPB OUT B MID VDD sg13_lv_pmos w=1.2u l=0.13u as=0.4p ad=0.4p ps=3.1u pd=3.1u
XMNA OUT A VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.3u pd=1.3u
XMNB OUT B VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.3u pd=1.3u
.ends shatemp_nor2
