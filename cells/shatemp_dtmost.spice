* DTMOST unit: gate, well and drain at VSS, the source is the sensing node
.subckt shatemp_dtmost S VSS
XM1 VSS VSS S VSS sg13_lv_pmos w=80u l=4u ng=4 as=21p ad=15p ps=84u pd=42u ; W/L 20 keeps 1:8 near weak inversion, 320 um2 for 0.12 mV
.ends shatemp_dtmost

* DTMOST array: D1, D_T, the cascode replica D_R and eight D8 units, one instance each
.subckt shatemp_dtmost_array A C T TR VSS
XD1 A VSS shatemp_dtmost
XDT T VSS shatemp_dtmost
XDR TR VSS shatemp_dtmost
XD8_0 C VSS shatemp_dtmost
XD8_1 C VSS shatemp_dtmost
XD8_2 C VSS shatemp_dtmost
XD8_3 C VSS shatemp_dtmost
XD8_4 C VSS shatemp_dtmost
XD8_5 C VSS shatemp_dtmost
XD8_6 C VSS shatemp_dtmost
XD8_7 C VSS shatemp_dtmost
.ends shatemp_dtmost_array
