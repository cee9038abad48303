* shatemp analog top: hierarchy only
.subckt shatemp_front VDD VSS GD GM CAL SWAP TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 IPO ICO
XCORE VDD VSS GD GM PC NB A C T XA XC XT shatemp_core
XPTAT VDD VSS GM PC NB SWAPV A C XA XC IP shatemp_vi_ptat
XCTAT VDD VSS GM PC SWAPV T XT IC shatemp_vi_ctat
XTRIM VDD VSS GM PC NB XT IC TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 shatemp_trim
XSTEER VDD VSS GM PC CAL SWAP IP IC IPO ICO SWAPV shatemp_steer

* WIRE LOADS
XCGM GM VSS cparasitic c=50f
.ends shatemp_front

* CCO_P has no DAC, so its mirror takes the 400 units of CCO_C at code 32.
.subckt shatemp_osc VDD VSS IPO ICO DAC0 DAC1 DAC2 DAC3 DAC4 DAC5 FP FC
XCCOP VDD VSS IPO RSP FP shatemp_cco units=400
XCCOC VDD VSS ICO RSC FC shatemp_cco
XDACC VDD VSS ICO RSC DAC0 DAC1 DAC2 DAC3 DAC4 DAC5 shatemp_dac

* WIRE LOADS
XCFP FP VSS cparasitic c=20f
XCFC FC VSS cparasitic c=20f
.ends shatemp_osc

.subckt shatemp VDD VSS CAL SWAP DAC0 DAC1 DAC2 DAC3 DAC4 DAC5 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 FP FC
XFRONT VDD VSS GM GM CAL SWAP TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 IPO ICO shatemp_front
XOSC VDD VSS IPO ICO DAC0 DAC1 DAC2 DAC3 DAC4 DAC5 FP FC shatemp_osc
.ends shatemp
