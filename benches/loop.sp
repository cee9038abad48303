CVM loop gain, broken between GD and GM
.param vdd=1.2
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../cells/shatemp.spice

VDD vdd 0 {vdd}
* CAL is held high, so IPO and ICO each carry one I_B copy.
XFRONT vdd 0 gd gm vdd 0 0 0 0 0 0 0 0 vdd ipo ico shatemp_front
VMP ipo ipo_cco 0
VMC ico ico_cco 0
XOSC vdd 0 ipo_cco ico_cco 0 0 0 0 0 vdd fp fc shatemp_osc

* LOOP BREAK
* The inductor carries the DC bias from GD to GM and opens the loop above a few Hz.
LBREAK gd gm 1e9
CINJ gm inj 1
VINJ inj 0 dc 0 ac 1

* OPERATING POINT AID
* The trim reference carries a few nA, and from a cold start Newton can miss its biased state.
* At code 128 the negative units' shared node NX has no path but leakage and sits at VDD; without
* its seed the operating point at tt, -40 C fell back to a transient one.
.nodeset v(xfront.xtrim.ya)={vdd-0.4} v(xfront.xtrim.yb)={vdd-0.43} v(xfront.xtrim.hsa)={vdd} v(xfront.xtrim.nx)={vdd}

.control
op
let va = v(xfront.a)
let vc = v(xfront.c)
let ib_ua = 1e6*(i(vmp) + i(vmc))/2
print va vc ib_ua
* A loop left near zero current has a gain near zero too, so the bias is checked first.
if (ib_ua < 0.4) | (ib_ua > 1.2)
  echo "Error: I_B is away from its design value of 0.6 to 1 uA"
end
ac dec 20 1 1e9
let gain = mag(v(gd)/v(gm))
meas ac gain_peak max gain
.endc
.end
