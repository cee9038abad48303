* R_P and R_C, one unbent rppd unit of 2/80 um (about 10.4 kohm) each, every unit its own instance
.subckt shatemp_res XA XC XT VSS
* R_P
XRP1 XA R1 VSS rppd w=2u l=80u ; six units, about 62 kohm
XRP2 R1 R2 VSS rppd w=2u l=80u
XRP3 R2 R3 VSS rppd w=2u l=80u
XRP4 R3 R4 VSS rppd w=2u l=80u
XRP5 R4 R5 VSS rppd w=2u l=80u
XRP6 R5 XC VSS rppd w=2u l=80u

* R_C
XRC1 XT RC1 VSS rppd w=2u l=80u ; 25 units, about 260 kohm
XRC2 RC1 RC2 VSS rppd w=2u l=80u
XRC3 RC2 RC3 VSS rppd w=2u l=80u
XRC4 RC3 RC4 VSS rppd w=2u l=80u
XRC5 RC4 RC5 VSS rppd w=2u l=80u
XRC6 RC5 RC6 VSS rppd w=2u l=80u
XRC7 RC6 RC7 VSS rppd w=2u l=80u
XRC8 RC7 RC8 VSS rppd w=2u l=80u
XRC9 RC8 RC9 VSS rppd w=2u l=80u
XRC10 RC9 RC10 VSS rppd w=2u l=80u
XRC11 RC10 RC11 VSS rppd w=2u l=80u
XRC12 RC11 RC12 VSS rppd w=2u l=80u
XRC13 RC12 RC13 VSS rppd w=2u l=80u
XRC14 RC13 RC14 VSS rppd w=2u l=80u
XRC15 RC14 RC15 VSS rppd w=2u l=80u
XRC16 RC15 RC16 VSS rppd w=2u l=80u
XRC17 RC16 RC17 VSS rppd w=2u l=80u
XRC18 RC17 RC18 VSS rppd w=2u l=80u
XRC19 RC18 RC19 VSS rppd w=2u l=80u
XRC20 RC19 RC20 VSS rppd w=2u l=80u
XRC21 RC20 RC21 VSS rppd w=2u l=80u
XRC22 RC21 RC22 VSS rppd w=2u l=80u
XRC23 RC22 RC23 VSS rppd w=2u l=80u
XRC24 RC23 RC24 VSS rppd w=2u l=80u
XRC25 RC24 VSS VSS rppd w=2u l=80u
.ends shatemp_res
