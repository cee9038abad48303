CCO_C input settling after a current step from I_P down to I_C
.param vdd=1.2
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

* The step is the largest one chopping gives, I_P to I_C of the typical corner at 125 C,
* so the bench is meant for 125 C (signoff sim ... --at temp=125).
VDD vdd 0 {vdd}
IC 0 inc pwl(0 0 1u 1.22u 30u 1.22u 30.01u 0.668u)
XCCOC vdd 0 inc rsc fc shatemp_cco
XDACC vdd 0 inc rsc 0 0 0 0 0 vdd shatemp_dac
XLC fc 0 cparasitic c=25f

.control
set num_threads=1
save v(fc) v(vdd)
tran 2n 75u
let half = mean(v(vdd))/2
* Period of the cycle that starts 4 and 16 us after the step, against the settled period.
meas tran t4 when v(fc)=$&half rise=1 td=34u
meas tran t4n when v(fc)=$&half rise=2 td=34u
meas tran t16 when v(fc)=$&half rise=1 td=46u
meas tran t16n when v(fc)=$&half rise=2 td=46u
meas tran tend when v(fc)=$&half rise=1 td=70u
meas tran tendn when v(fc)=$&half rise=2 td=70u
let settled = tendn - tend
let error4_pct = 100*(1 - (t4n - t4)/settled)
let error16_pct = 100*(1 - (t16n - t16)/settled)
let period_ns = 1e9*settled
print error4_pct error16_pct period_ns
.endc
.end
