* shatemp analog top: sensing core, two CCOs and their trim DACs
.subckt shatemp VDD VSS CAL SWAP DAC0 DAC1 DAC2 DAC3 DAC4 DAC5 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 FP FC
XCORE VDD VSS GM GM CAL SWAP TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 IPO ICO shatemp_core

* CCO_P
* Its mirror has the 400 units of CCO_C at code 32 and no DAC.
XCCOP VDD VSS IPO RSP FP shatemp_cco units=400

* CCO_C
XCCOC VDD VSS ICO RSC FC shatemp_cco
XDACC VDD VSS ICO RSC DAC0 DAC1 DAC2 DAC3 DAC4 DAC5 shatemp_dac

* WIRE LOADS
XCFP FP VSS cparasitic c=20f
XCFC FC VSS cparasitic c=20f
.ends shatemp
