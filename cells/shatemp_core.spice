* Sensing core: CVM, DTMOST array, V-I converters and calibration steering
.include shatemp_dtmost.spice
.include shatemp_cvm.spice
.include shatemp_vi_ptat.spice
.include shatemp_vi_ctat.spice
.include shatemp_steer.spice
.include shatemp_logic.spice

.subckt shatemp_core VDD VSS GD GM CAL SWAP TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 IPO ICO
XCVM VDD VSS GD GM PC A B C NB shatemp_cvm
XDTMOST A C T VSS shatemp_dtmost_array
XPTAT VDD VSS GM PC NB A C IP shatemp_vi_ptat
XCTAT VDD VSS GM PC NB T IC TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 shatemp_vi_ctat
XSTEER VDD VSS GM PC CAL SWAP IP IC IPO ICO shatemp_steer
XCGM GM VSS cparasitic c=50f
.ends shatemp_core
