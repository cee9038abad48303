* R_P and R_C, rppd units of one size
.subckt shatemp_res XA XC XT VSS
* R_P
XRP1 XA R1 VSS rppd w=1u l=40u ; six 10.5 kohm units, interleaved with R_C
XRP2 R1 R2 VSS rppd w=1u l=40u
XRP3 R2 R3 VSS rppd w=1u l=40u
XRP4 R3 R4 VSS rppd w=1u l=40u
XRP5 R4 R5 VSS rppd w=1u l=40u
XRP6 R5 XC VSS rppd w=1u l=40u

* R_C
XRC1 XT RC1 VSS rppd w=1u l=40u b=5 ; six 10.5 kohm segments a serpentine, 36 in all, about 380 kohm
XRC2 RC1 RC2 VSS rppd w=1u l=40u b=5
XRC3 RC2 RC3 VSS rppd w=1u l=40u b=5
XRC4 RC3 RC4 VSS rppd w=1u l=40u b=5
XRC5 RC4 RC5 VSS rppd w=1u l=40u b=5
XRC6 RC5 VSS VSS rppd w=1u l=40u b=5
.ends shatemp_res
