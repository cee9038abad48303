* shatemp analog top: sensing core, two CCOs and their trim DACs
.subckt shatemp VDD VSS CAL SWAP DAC0 DAC1 DAC2 DAC3 DAC4 DAC5 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 FP FC
XCORE VDD VSS GM GM CAL SWAP TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 IPO ICO shatemp_core

* CCO_P
* Its DAC is tied at code 32, so both oscillators carry the same mirror.
XCCOP VDD VSS IPO RSP FP shatemp_cco
XDACP VDD VSS IPO RSP VSS VSS VSS VSS VSS VDD shatemp_dac

* CCO_C
XCCOC VDD VSS ICO RSC FC shatemp_cco
XDACC VDD VSS ICO RSC DAC0 DAC1 DAC2 DAC3 DAC4 DAC5 shatemp_dac

* WIRE LOADS
XCFP FP VSS cparasitic c=20f
XCFC FC VSS cparasitic c=20f
.ends shatemp
