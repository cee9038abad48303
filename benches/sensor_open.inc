* Sensor without its controller: front end, ammeters on the CCO inputs, both CCOs.
* The deck drives node vdd and may alter cal_on, swap_on, code and trim.
.param cal_on=0 swap_on=0 code=32 trim=128

XFRONT vdd 0 gm gm cal swap trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 ipo ico shatemp_front
VMP ipo ipo_cco 0
VMC ico ico_cco 0
XOSC vdd 0 ipo_cco ico_cco dac0 dac1 dac2 dac3 dac4 dac5 fp fc shatemp_osc
XCFP fp 0 cparasitic c=5f ; counter input
XCFC fc 0 cparasitic c=5f

* OPERATING POINT AID
* The trim reference carries a few nA, and from a cold start Newton can miss its biased state.
.nodeset v(xfront.xtrim.ya)={vdd-0.4} v(xfront.xtrim.yb)={vdd-0.43} v(xfront.xtrim.hsa)={vdd}

* CONTROL LEVELS
* Each level follows the supply node, so it ramps with it.
ECAL cal 0 vdd 0 {cal_on}
ESWAP swap 0 vdd 0 {swap_on}
EDAC0 dac0 0 vdd 0 {floor(code/1)-2*floor(code/2)}
EDAC1 dac1 0 vdd 0 {floor(code/2)-2*floor(code/4)}
EDAC2 dac2 0 vdd 0 {floor(code/4)-2*floor(code/8)}
EDAC3 dac3 0 vdd 0 {floor(code/8)-2*floor(code/16)}
EDAC4 dac4 0 vdd 0 {floor(code/16)-2*floor(code/32)}
EDAC5 dac5 0 vdd 0 {floor(code/32)-2*floor(code/64)}
ETRIM0 trim0 0 vdd 0 {floor(trim/1)-2*floor(trim/2)}
ETRIM1 trim1 0 vdd 0 {floor(trim/2)-2*floor(trim/4)}
ETRIM2 trim2 0 vdd 0 {floor(trim/4)-2*floor(trim/8)}
ETRIM3 trim3 0 vdd 0 {floor(trim/8)-2*floor(trim/16)}
ETRIM4 trim4 0 vdd 0 {floor(trim/16)-2*floor(trim/32)}
ETRIM5 trim5 0 vdd 0 {floor(trim/32)-2*floor(trim/64)}
ETRIM6 trim6 0 vdd 0 {floor(trim/64)-2*floor(trim/128)}
ETRIM7 trim7 0 vdd 0 {floor(trim/128)-2*floor(trim/256)}
