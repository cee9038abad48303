CVM loop gain of the core alone, broken between GD and GM
.param vdd=1.2
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../cells/shatemp_core.spice

VDD vdd 0 {vdd}
* D1 and the D8 units take their currents from the core alone. D_T and the resistors are idle here.
XCORE vdd 0 gd gm pc nb a c t 0 0 0 shatemp_core

* I_B PROBE
* A replica of the mirror unit and its cascode reads I_B. Its gates are buffered, so it adds no load to GM or PC.
EGM gm_copy 0 gm 0 1
EPC pc_copy 0 pc 0 1
XREF ref gm_copy vdd vdd sg13_lv_pmos w=32u l=8u ng=2 as=6.1p ad=6.1p ps=36u pd=36u
XREFC iref pc_copy ref vdd sg13_lv_pmos w=32u l=2u ng=2 as=6.1p ad=6.1p ps=36u pd=36u
VREF iref 0 0

* LOOP BREAK
* The inductor carries the DC bias from GD to GM and opens the loop above a few Hz.
LBREAK gd gm 1e9
CINJ gm inj 1
VINJ inj 0 dc 0 ac 1

.control
set num_threads=1
op
let va = v(a)
let vc = v(c)
let ib_ua = 1e6*i(vref)
print va vc ib_ua
* A loop left near zero current has a gain near zero too, so no gain is measured unless I_B is up.
if (ib_ua < 0.4) | (ib_ua > 1.2)
  echo "Error: I_B is outside 0.4 to 1.2 uA, so the loop is not biased"
else
  ac dec 20 1 1e9
  let gain = mag(v(gd)/v(gm))
  meas ac gain_peak max gain
end
.endc
.end
