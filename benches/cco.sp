CCO and trim DAC block bench

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../cells/shatemp_cco.spice
.include ../cells/shatemp_dac.spice

.param vdd=1.2 iref=1u code=32

* SUPPLIES
* The reference mirror has its own supply, so idd_ua counts the CCO and the DAC only.
VDD vdd 0 {vdd}
VDDM vddm 0 {vdd}

* REFERENCE MIRROR
IREF pg 0 pwl(0 0 1u {iref})
XMPR pg pg vddm vddm sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPO iin pg vddm vddm sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XWPG pg 0 cparasitic c=10f

* TRIM CODE
VC0 c0 0 {vdd*(code-2*floor(code/2))}
VC1 c1 0 {vdd*(floor(code/2)-2*floor(code/4))}
VC2 c2 0 {vdd*(floor(code/4)-2*floor(code/8))}
VC3 c3 0 {vdd*(floor(code/8)-2*floor(code/16))}
VC4 c4 0 {vdd*(floor(code/16)-2*floor(code/32))}
VC5 c5 0 {vdd*(floor(code/32)-2*floor(code/64))}
RC0 c0 d0 1k
RC1 c1 d1 1k
RC2 c2 d2 1k
RC3 c3 d3 1k
RC4 c4 d4 1k
RC5 c5 d5 1k

* DEVICE UNDER TEST
XCCO vdd 0 iin rs out shatemp_cco
XDAC vdd 0 iin rs d0 d1 d2 d3 d4 d5 shatemp_dac
XWOUT out 0 cparasitic c=20f
XBRIDGE out 0 cparasitic c=5f ; input of the counter's adc_bridge

.option method=gear reltol=1e-4

.control
set num_threads=1
save v(out) v(vdd) i(VDD)
tran 2n 42u
meas tran vsup avg v(vdd) from=1u to=2u
let half = vsup/2
meas tran t_first when v(out)=$&half rise=1 td=14u
meas tran t_last when v(out)=$&half rise=17 td=14u
meas tran idd_avg avg i(VDD) from=$&t_first to=$&t_last
let freq_hz = 16/(t_last-t_first)
let idd_ua = -idd_avg*1e6
echo "freq_hz = $&freq_hz"
echo "idd_ua = $&idd_ua"
.endc

.end
