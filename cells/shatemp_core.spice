* Sensing core: CVM with start-up, DTMOST array, R_SIL, R_P and R_C
.include shatemp_cvm.spice
.include shatemp_dtmost.spice
.include shatemp_res.spice

.subckt shatemp_core VDD VSS GD GM PC NB A C T XA XC XT
XCVM VDD VSS GD GM PC A B C NB TR shatemp_cvm
XDTMOST A C T TR VSS shatemp_dtmost_array
XRES XA XC XT VSS shatemp_res
.ends shatemp_core
